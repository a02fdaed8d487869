* loop: phase margin of the differential feedback loop of tia_core, from a Tian probe at each feedback pin

* design values, filled in by tilesizer size tia
.param cpd=5p
.param cload=0.5p

* KLU solves the extracted netlists more than twice as fast as the default solver, with
* the same results
.option klu

* trim bits, set by the search; the load switched by the last run
.param b0=0 b1=0 b2=1 loaded=1
* probe sources: voltage injection in the first run, current injection in the second
.param vinj=0 iinj=0

xcore vdd 0 inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11 tia_core
xiref vdd 0 gp vcp gn3 vb11 iref
vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*b0}
vtrim1 trim1 0 {vdd*b1}
vtrim2 trim2 0 {vdd*b2}

* photodiode: the current leaves inp and enters inn
ipd inp inn dc 0
cpd inp inn {cpd}
cloadp outp 0 {cload*loaded}
cloadn outn 0 {cload*loaded}

* Tian probes between each output and its feedback pin, driven in antiphase:
* v(fb) = v(out) + v(probe), and the current source feeds the output node
vprobep fbp outp dc 0 ac {vinj}
vproben fbn outn dc 0 ac {-vinj}
iprobep 0 outp dc 0 ac {iinj}
iproben 0 outn dc 0 ac {-iinj}

.control
set num_threads=1
* @trim_search

* the loaded outputs first, then none; each margin is printed under pm_deg and under the
* name of its load
foreach load 1 0
  alterparam loaded = $load
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  ac dec 40 10k 3g
  set vplot = "$curplot"
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  ac dec 40 10k 3g
  let ia = i(vprobep)
  let va = {$vplot}.v(outp)
  let vb = {$vplot}.v(fbp)
* Middlebrook: T_v from the voltages either side of the probe, T_i from the currents
  let tv = -va/vb
  let ti = (1 + ia)/(-ia)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac t0_db find tdb at=10k
  meas ac f_unity when tdb=0 fall=1
  meas ac ph_unity find tph when tdb=0 fall=1
  let pm_deg = 180 + ph_unity
  print pm_deg
  echo "pm_deg_load$load = $&pm_deg"
  let fu_mhz = f_unity/1e6
  echo "fu_mhz_load$load = $&fu_mhz"
end
.endc
.end
