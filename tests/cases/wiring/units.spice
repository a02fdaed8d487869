* deliberate test case: values as signoff writes them (farads with an exponent) and in the SPICE scale forms, 10 fF on each net in all
.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11
Cw0 xa vss 9.5709e-15
Cw1 xa__label3xt0 trim0 4.291e-16
Cw2 xb vss 1e-14
Cw3 inp vss 10f
Cw4 inn vss 0.01p
Cw5 outp vss 10fF
Cw6 outn vss 1E-14
Cw7 g8a vss 0.00001n
Cw8 g8b vss
+ 5e-15
Cw9 g8b__1 0 5f
.ends tia_core
