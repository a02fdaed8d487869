* deliberate test case: g8b appears only on a device line and no capacitor touches it, so the check fails naming g8b
.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11
X0 m10a g8b__label5xt0 vdd vdd sg13_hv_pmos w=3.25u l=0.4u
Cw0 xa vss 1e-15
Cw1 xb vss 1e-15
Cw2 inp vss 1e-15
Cw3 inn vss 1e-15
Cw4 outp vss 1e-15
Cw5 outn vss 1e-15
Cw6 g8a vss 1e-15
.ends tia_core
