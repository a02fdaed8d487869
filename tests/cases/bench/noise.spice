* noise fixture: ideal tia whose only noise is that of its two feedback resistors

.subckt tia vdd vss inp inn outp outn trim0 trim1 trim2

* A differential gain of 1e6 from the inputs, times coupling, with rf (ohm) fed back
* across each half and crossed as in tia_core. A coupling of 0 leaves it deaf to the
* photocurrent.
vmid mid vss 1.6
efp fbp mid inp inn {0.5e6*coupling}
efn fbn mid inn inp {0.5e6*coupling}
rfa fbp inn {rf}
rfb fbn inp {rf}

* noiseless stage that brings Z_T of each output to 5 kohm
eoutp outp mid fbp mid {5k/rf}
eoutn outn mid fbn mid {5k/rf}

.ends tia
