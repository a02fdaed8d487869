* dc: quiescent supply current of tia, reference included, and its differential output offset

* design values, filled in by tilesizer size tia
.param cpd=5p
.param cload=0.5p

* KLU solves the extracted netlists more than twice as fast as the default solver, with
* the same results
.option klu

* trim bits, set by the search; the supply ramp, switched on for the last run
.param b0=0 b1=0 b2=1 ramp=0

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 tia
* The supply ramps up in 1 us before the supply current is read, so that a design with no
* finite operating point still gives a number. The search runs at the full supply.
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vtrim0 trim0 0 {vdd*b0}
vtrim1 trim1 0 {vdd*b1}
vtrim2 trim2 0 {vdd*b2}

* photodiode, dark
ipd inp inn dc 0
cpd inp inn {cpd}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
* @trim_search

alterparam ramp = 1
reset
* Trapezoidal integration stops with a time step too small during the ramp at ff, 85 C
* and 3.0 V, while gear reaches the same end state as a ramp ten times slower. With the
* default reltol of 1e-3, gear too stopped so at 0.60 us, where the reference turns on, in
* one mismatch sample at sf_hot (sample 38 of the run of 2026-12-24 from 06:42Z); with
* 1e-4 it ends at the same 1.328 mA as trapezoidal integration, a step limit of 20 ns or a
* ramp of 1.1 us.
option method=gear
option reltol=1e-4
* The reading ends at 5 us. At ss_cold, fs_cold, sf_hot and tt both figures read the same
* from 4 to 5 us as from 19 to 20 us, to seven digits of the supply current.
tran 10n 5u
meas tran idd avg i(vdd) from=4u to=5u
let vdiff = v(outp) - v(outn)
meas tran vod avg vdiff from=4u to=5u
* An average whose window runs past a run that stopped early reads 0, so the figures also
* take the supply at 5 us, whose measure fails then and leaves them unprinted.
meas tran vdd_end find v(vdd) at=5u
let idd_ma = -idd*1000 + 0*vdd_end
print idd_ma
let vod_mv = vod*1000 + 0*vdd_end
print vod_mv
.endc
.end
