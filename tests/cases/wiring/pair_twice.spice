* deliberate test case: 30 fF from xa to xb counts twice and puts both over 60 fF, while 30 fF from outp to the quiet fbp counts once
.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11
Cw0 xa__label3xt0 xb 3e-14
Cw1 xa vss 1e-15
Cw2 xb vss 1e-15
Cw3 outp fbp 3e-14
Cw4 outp vss 1e-15
Cw5 inn__2 inp 2e-15
Cw6 outn vss 1e-15
Cw7 g8a vss 1e-15
Cw8 g8b vss 1e-15
.ends tia_core
