* startup: reference current of tia 20 us after a supply ramp of tramp, over its DC operating value

* design values, filled in by tilesizer size tia
.param cpd=5p
.param cload=0.5p

* KLU solves the extracted netlists more than twice as fast as the default solver, with
* the same results
.option klu

* the supply ramp, switched on after the operating point
.param ramp=0
.csparam tramp_s={tramp}

* trim code 4, the levels taken from the supply
xdut vdd 0 inp inn outp outn 0 0 vdd tia
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})

* photodiode, dark
ipd inp inn dc 0
cpd inp inn {cpd}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* The reference also has a zero-current solution, so the operating point is steered to the
* running one. The hints are coarse and are released once the solution is near.
.nodeset v(xdut.xiref.gn)=0.5 v(xdut.gp)={vdd-1}

.control
set num_threads=1

* While the supply is low, or the reference is off, the amplifier carries nanoamperes and
* some of its nodes float. With ngspice's defaults the transient stopped with a time step
* too small at node x, just as the reference came on, at some corners and ramps, and the
* initial point of the zero state did not converge. Gear with tolerances scaled to those
* currents and 1 pS from every node to ground ran at all 72 corner crossings. The shunt
* moves the reference current by a few parts per million. reset drops the options, so they
* are set again after it.
option method=gear reltol=1e-5 chgtol=1e-16 abstol=1e-14 rshunt=1e12

* the reference current as the voltage across R_s, at the full supply
op
let vrs = v(xdut.xiref.rs)
set vrs_dc = "$&vrs"

alterparam ramp = 1
reset
option method=gear reltol=1e-5 chgtol=1e-16 abstol=1e-14 rshunt=1e12
* The time step is at most tramp/200, which matters during the ramp, and the run goes one
* step past the reading, so that rounding cannot put it outside.
let tstep = tramp_s/200
let tread = tramp_s + 20u
let tstop = tread + tstep
set tstep = "$&tstep"
set tread = "$&tread"
set tstop = "$&tstop"
tran $tstep $tstop 0 $tstep
meas tran vrs_end find v(xdut.xiref.rs) at=$tread
let iref_ratio = vrs_end/$vrs_dc
print iref_ratio

let iref_norm = v(xdut.xiref.rs)/$vrs_dc
set wr_singlescale
set wr_vecnames
wrdata startup_wave v(vdd) iref_norm
.endc
.end
