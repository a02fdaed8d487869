* loop fixture: tia_core as two ideal differential transconductance stages, and iref as loads

* The stages pass no common mode, so a probe in antiphase sees the loop gain
* T(s) = gm1*Z1(s) * gm2*Z2(s) * rx/(rfb + rx), with Z1 = r1 || c1 and
* Z2 = r2 || (rfb + rx) || (c2 + cload), and a probe in phase sees none.
.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11

* the photodiode sees two resistors only
rinp inp vss 1k
rinn inn vss 1k

* feedback dividers
rfbp fbp xp {rfb}
rxp xp vss {rx}
rfbn fbn xn {rfb}
rxn xn vss {rx}

* first stage, not inverting
g1p vss stagep xp xn {gm1/2}
g1n vss stagen xn xp {gm1/2}
r1p stagep vss {r1}
r1n stagen vss {r1}
c1p stagep vss {c1}
c1n stagen vss {c1}

* second stage, inverting
g2p outp vss stagep stagen {gm2/2}
g2n outn vss stagen stagep {gm2/2}
r2p outp vss {r2}
r2n outn vss {r2}
c2p outp vss {c2}
c2n outn vss {c2}

.ends tia_core

.subckt iref vdd vss gp vcp gn3 vb11
rgp gp vss 1k
rvcp vcp vss 1k
rgn3 gn3 vss 1k
rvb11 vb11 vss 1k
.ends iref
