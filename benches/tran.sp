* tran: recovery of tia after a 300 uA, 50 ns photocurrent pulse

* design values, filled in by tilesizer size tia
.param cpd=5p
.param cload=0.5p

* KLU solves the extracted netlists more than twice as fast as the default solver, with
* the same results
.option klu

* trim bits, set by the search
.param b0=0 b1=0 b2=1

xdut vdd 0 inp inn outp outn trim0 trim1 trim2 tia
vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*b0}
vtrim1 trim1 0 {vdd*b1}
vtrim2 trim2 0 {vdd*b2}

* photodiode: the current leaves inp and enters inn. The pulse is 50 ns wide between the
* 50% points of its 1 ns edges, so its falling edge crosses 50% at 100.5 ns.
.param ipulse=300u
ipd inp inn dc 0 pulse(0 {ipulse} 50n 1n 1n 49n)
cpd inp inn {cpd}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
* @trim_search

tran 0.05n 500n 0 0.1n
* quiescent voltages just before the pulse, and a band of 10% of each
meas tran vq_p find v(outp) at=49n
meas tran vq_n find v(outn) at=49n
let outside_p = abs(v(outp) - vq_p) - 0.1*vq_p
let outside_n = abs(v(outn) - vq_n) - 0.1*vq_n
meas tran last_p when outside_p=0 cross=last
meas tran last_n when outside_n=0 cross=last
meas tran end_p find outside_p at=500n
meas tran end_n find outside_n at=500n
* The end measures fail when the run stops early, and the figure then stays unprinted
let still_out = max(end_p, end_n)
let settled = max(last_p, last_n) + 0*still_out
* an output still outside its band at the end gives the run's length as a lower bound
if still_out > 0
  let settled = 500n
end
let recovery_ns = (settled - 100.5n)/1n
print recovery_ns
set wr_singlescale
set wr_vecnames
wrdata tran_outputs v(outp) v(outn)
.endc
.end
