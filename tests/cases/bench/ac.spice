* ac fixture: ideal tia with a flat Z_T on each output and two real poles

.subckt tia vdd vss inp inn outp outn trim0 trim1 trim2

* photocurrent sense, v(sense) = -i_pd
vsense inp inn dc 0
rbias inp vss 1k
hsense sense vss vsense 1

* poles at pole1 and pole2 (Hz), two RC sections of 1 kohm with a buffer between them
r1 sense lag1 1k
c1 lag1 vss {1/(6.283185307179586*1k*pole1)}
ebuffer drive vss lag1 vss 1
r2 drive lag2 1k
c2 lag2 vss {1/(6.283185307179586*1k*pole2)}

* outputs about 1.6 V, outp falling by zt_p and outn rising by zt_n (ohm)
vmid mid vss 1.6
ep outp mid lag2 vss {zt_p}
en outn mid lag2 vss {-zt_n}

.ends tia
