* startup fixture without rs: ideal tia whose reference carries its current in another net

.subckt tia vdd vss inp inn outp outn trim0 trim1 trim2

* amplifier, a resistor on every pin
rinp inp vss 1k
rinn inn vss 1k
routp outp vss 1k
routn outn vss 1k

xiref vdd vss gp vcp iref

.ends tia

* 10 mV a volt of supply, as in the startup fixture, across a net named source
.subckt iref vdd vss gp vcp
bsource source vss v = 0.01*v(vdd)
rsource source vss 1k

* gate lines
rgn gn vss 1k
rgp gp vss 1k
rvcp vcp vss 1k
.ends iref
