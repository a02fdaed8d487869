* dc fixture: ideal tia that draws its supply current through one resistor

.subckt tia vdd vss inp inn outp outn trim0 trim1 trim2

rsupply vdd vss {rsupply}

* the photodiode sees two resistors only
rinp inp vss 1k
rinn inn vss 1k

* outputs about half the supply with outp vos (V) above outn, fed from vss so that they
* draw nothing from vdd
bp outp vss v = v(vdd)/2 + {vos}/2
bn outn vss v = v(vdd)/2 - {vos}/2

.ends tia
