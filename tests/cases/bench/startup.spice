* startup fixture: ideal tia whose reference follows the supply through a lag of its own

.subckt tia vdd vss inp inn outp outn trim0 trim1 trim2

* amplifier, a resistor on every pin
rinp inp vss 1k
rinn inn vss 1k
routp outp vss 1k
routn outn vss 1k

xiref vdd vss gp vcp iref

.ends tia

* At rest rs sits at 10 mV a volt of supply. After a change of the supply it trails by the
* error of a lag of tau_ref (s) where direction is -1, and leads by that error where it is 1.
.subckt iref vdd vss gp vcp
rlag vdd lag 1k
clag lag vss {tau_ref/1k}
brs rs vss v = 0.01*(v(vdd) + {direction}*(v(vdd) - v(lag)))
rrs rs vss 1k

* gate lines
rgn gn vss 1k
rgp gp vss 1k
rvcp vcp vss 1k
.ends iref
