* deliberate test case: a capacitor whose value has no readable unit (2.5x), so the check fails on line 4
.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11
Cw0 xa vss 1e-15
Cw1 xb vss 2.5x
Cw2 inp vss 1e-15
Cw3 inn vss 1e-15
Cw4 outp vss 1e-15
Cw5 outn vss 1e-15
Cw6 g8a vss 1e-15
Cw7 g8b vss 1e-15
.ends tia_core
