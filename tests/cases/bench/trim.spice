* trim fixture: ideal tia whose Z_T steps linearly with the trim code

.subckt tia vdd vss inp inn outp outn trim0 trim1 trim2

* photocurrent sense, v(sense) = -i_pd
vsense inp inn dc 0
rbias inp vss 1k
hsense sense vss vsense 1

* one pole at 30 MHz, so that the ac bench finds a bandwidth
rpole sense lag 1k
cpole lag vss {1/(6.283185307179586*1k*30e6)}

* Trim code from the bits. Each bit is read against 1 V and not against vdd, because
* the dc bench ramps vdd from 0 while the bits stay at the full supply.
bcode code vss v = u(v(trim0) - 1) + 2*u(v(trim1) - 1) + 4*u(v(trim2) - 1)

* Outputs about 1.6 V, outp falling and outn rising with the photocurrent. The mean Z_T
* is zt_base + zt_step*code, split as (1 + skew) on outp and (1 - skew) on outn. At rest
* outp sits 1 mV a code above outn, so that the dc bench shows which code it ran with.
bp outp vss v = 1.6 + 0.5m*v(code) + (1 + {skew})*({zt_base} + {zt_step}*v(code))*v(lag)
bn outn vss v = 1.6 - 0.5m*v(code) - (1 - {skew})*({zt_base} + {zt_step}*v(code))*v(lag)

.ends tia
