* deliberate test case: xa and xb exactly at their 60 fF allowance (xb sums to 6.000000000000001e-14 in floating point), inp at 100 fF and g8a at 20 fF, so the check passes
.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11
Rw0 xa xa__1 12.5
Cw0 xa vss 2e-14
Cw1 xa__1 outp__2 2.5e-14
Cw2 vss__label11xt3 xa__1 1.5e-14
Cw3 inp 0 5e-14
Cw4 inp__3 fbn 3e-14
Cw5 inp__4 trim0__label8xt0 2e-14
Cw6 g8a vss 1e-14
Cw7 g8a__1 g8b 5e-15
Cw8 inn vss 1e-15
Cw9 xb vss 1e-15
Cw12 xb__1 vss 1e-15
Cw13 xb__2 0 5.8e-14
Cw10 outn vss 1e-15
Cw11 g8b vss 1e-15
.ends tia_core
