* ac: transimpedance of each output and differential bandwidth of tia, photodiode across the inputs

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

* photodiode: the current leaves inp and enters inn
ipd inp inn dc 0 ac 1
cpd inp inn {cpd}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
* @trim_search

ac dec 40 10k 1g
meas ac zt_p find vm(outp) at=100k
meas ac zt_n find vm(outn) at=100k
let vdiff = v(outp) - v(outn)
let gain_db = db(vdiff)
meas ac low_db find gain_db at=100k
let edge = low_db - 3
meas ac bw when gain_db=$&edge fall=1
let zt_kohm = zt_p/1000
print zt_kohm
let zt_kohm = zt_n/1000
print zt_kohm
let bw_mhz = bw/1e6
print bw_mhz

* the differential response over the photocurrent, for the datasheet and the peaking check
let zt_mag = mag(vdiff)
let zt_phase_deg = 180/pi*cph(vdiff)
set wr_singlescale
set wr_vecnames
wrdata ac_response zt_mag zt_phase_deg
.endc
.end
