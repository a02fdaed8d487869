* startup_zero fixture: ideal tia whose reference current rises from zero with its gate lines

.subckt tia vdd vss inp inn outp outn trim0 trim1 trim2

* amplifier, a resistor on every pin
rinp inp vss 1k
rinn inn vss 1k
routp outp vss 1k
routn outn vss 1k

xiref vdd vss gp vcp iref

.ends tia

* At rest gn sits at 0.5 V and gp 1 V below the supply, and rs at 10 mV. From the zero
* state gn rises with tau_gn (s) and gp falls with tau_gp (s). The share lead of the
* current flows without gn, and the current rises by overshoot times the error of gp.
.subckt iref vdd vss gp vcp
vgn gnrest vss 0.5
rgn gnrest gn 1k
cgn gn vss {tau_gn/1k}
bgp gprest vss v = v(vdd) - 1
rgp gprest gp 1k
cgp gp vss {tau_gp/1k}
rvcp vcp vss 1k

brs rs vss v = 0.01*({lead} + (1 - {lead})*v(gn)/0.5)*(1 + {overshoot}*(v(gp) - v(vdd) + 1))
rrs rs vss 1k
.ends iref
