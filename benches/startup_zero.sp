* startup_zero: reference current of tia 20 us after a start from the zero-current state, supply up

* design values, filled in by tilesizer size tia
.param cpd=5p
.param cload=0.5p

* KLU solves the extracted netlists more than twice as fast as the default solver, with
* the same results
.option klu

* trim code 4, the levels taken from the supply
xdut vdd 0 inp inn outp outn 0 0 vdd tia
vdd vdd 0 {vdd}

* photodiode, dark
ipd inp inn dc 0
cpd inp inn {cpd}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* The operating point is steered to the running state, the start of the transient to the
* zero-current one. The transient holds both gate lines of the reference off while it
* finds its initial point, and releases them at t = 0. Without uic, so that every piece of
* an extracted gate line starts there. The cascode gate line is held off too, because with
* only the other two the initial point did not converge at fs_cold and ngspice fell back
* to a transient that ended in the running state.
.nodeset v(xdut.xiref.gn)=0.5 v(xdut.gp)={vdd-1}
.ic v(xdut.xiref.gn)=0 v(xdut.gp)={vdd} v(xdut.vcp)={vdd}

.control
set num_threads=1

* tolerances and shunt as in the startup bench, for the same nanoampere currents
option method=gear reltol=1e-5 chgtol=1e-16 abstol=1e-14 rshunt=1e12

* the reference current as the voltage across R_s
op
let vrs = v(xdut.xiref.rs)
set vrs_dc = "$&vrs"

reset
option method=gear reltol=1e-5 chgtol=1e-16 abstol=1e-14 rshunt=1e12
tran 10n 20u 0 10n
let iref_norm = v(xdut.xiref.rs)/$vrs_dc
meas tran iref_start find iref_norm at=0
meas tran vrs_end find v(xdut.xiref.rs) at=20u
let iref_ratio = vrs_end/$vrs_dc

* a run that did not start from the zero state has no figure
if abs(iref_start) < 0.01
  print iref_ratio
else
  echo "startup_zero: the reference carried $&iref_start of its current at t = 0, so the run did not start from the zero state"
end

set wr_singlescale
set wr_vecnames
wrdata startup_zero_wave v(vdd) iref_norm
.endc
.end
