* deliberate test case: xa at 50 fF and xb at 40 fF, so the worst net is xa
.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11
Cw0 xa vss 5e-14
Cw1 xb vss 4e-14
Cw2 inp vss 1e-15
Cw3 inn vss 1e-15
Cw4 outp vss 1e-15
Cw5 outn vss 1e-15
Cw6 g8a vss 1e-15
Cw7 g8b vss 1e-15
.ends tia_core
