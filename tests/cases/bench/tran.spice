* tran fixture: ideal tia whose outputs follow the photocurrent through a lag of their own

.subckt tia vdd vss inp inn outp outn trim0 trim1 trim2

* photocurrent sense, v(sense) = -i_pd
vsense inp inn dc 0
rbias inp vss 1k
hsense sense vss vsense 1

* a lag of tau_p and one of tau_n (s), 1 kohm each
rlagp sense lagp 1k
clagp lagp vss {tau_p/1k}
rlagn sense lagn 1k
clagn lagn vss {tau_n/1k}

* outputs resting at vq_p and vq_n (V), outp falling by k_p and outn rising by k_n (ohm)
vrestp restp vss {vq_p}
vrestn restn vss {vq_n}
ep outp restp lagp vss {k_p}
en outn restn lagn vss {-k_n}

.ends tia
