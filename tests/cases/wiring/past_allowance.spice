* deliberate test case: xa at 60.1 fF and g8b at 20.1 fF, each just past its allowance, so the check fails naming both
.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11
Rw0 xa xa__1 12.5
Cw0 xa vss 2e-14
Cw1 xa__1 outp__2 2.51e-14
Cw2 vss__label11xt3 xa__1 1.5e-14
Cw3 g8b vss 1e-14
Cw4 g8b__1 vdd 1.01e-14
Cw5 inp vss 1e-15
Cw6 inn vss 1e-15
Cw7 xb vss 1e-15
Cw8 outn vss 1e-15
Cw9 g8a vss 1e-15
.ends tia_core
