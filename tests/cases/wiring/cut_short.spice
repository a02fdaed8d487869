* deliberate test case: a netlist cut short before its .ends, so the check fails
.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11
Cw0 xa vss 1e-15
Cw1 xb vss 1e-15
Cw2 inp vss 1e-15
Cw3 inn vss 1e-15
Cw4 outp vss 1e-15
Cw5 outn vss 1e-15
Cw6 g8a vss 1e-15
