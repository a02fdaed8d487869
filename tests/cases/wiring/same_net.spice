* deliberate test case: 50 fF between two pieces of xa, twice, adds nothing, so xa stays at its 10 fF to ground
.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11
Rw0 xa xa__1 12.5
Rw1 xa__1 xa__label3xt0 3.2
Cw0 xa vss 1e-14
Cw1 xa xa__1 5e-14
Cw2 xa__label3xt0 xa__2 5e-14
Cw3 vss vss__label11xt0 5e-14
Cw4 inp vss 1e-15
Cw5 inn vss 1e-15
Cw6 xb vss 1e-15
Cw7 outp vss 1e-15
Cw8 outn vss 1e-15
Cw9 g8a vss 1e-15
Cw10 g8b vss 1e-15
.ends tia_core
