v {xschem version=3.4.7 file_version=1.2
* A deliberate test case: a small bench around one instance of tia.sym, netlisted by
* tests/symbol.rs and simulated there with netlist/tia.spice. Trim code 5 (trim0 and trim2
* high) and 10 uA into inp.
}
G {}
K {}
V {}
S {}
E {}
C {tia.sym} 0 0 0 0 {name=x1}
C {devices/gnd.sym} 0 120 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 0 -120 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -140 -60 0 0 {name=p2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -140 20 0 0 {name=p4 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -140 40 0 0 {name=p5 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} -140 60 0 0 {name=p6 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 140 -60 0 1 {name=p7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 140 -20 0 1 {name=p8 sig_type=std_logic lab=outn}
C {devices/vsource.sym} 400 0 0 0 {name=Vdd value=3.3 savecurrent=false}
C {devices/lab_pin.sym} 400 -30 0 1 {name=p9 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 400 30 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 500 0 0 0 {name=Vtrim0 value=3.3 savecurrent=false}
C {devices/lab_pin.sym} 500 -30 0 1 {name=p11 sig_type=std_logic lab=trim0}
C {devices/gnd.sym} 500 30 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 600 0 0 0 {name=Vtrim1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 600 -30 0 1 {name=p13 sig_type=std_logic lab=trim1}
C {devices/gnd.sym} 600 30 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 700 0 0 0 {name=Vtrim2 value=3.3 savecurrent=false}
C {devices/lab_pin.sym} 700 -30 0 1 {name=p15 sig_type=std_logic lab=trim2}
C {devices/gnd.sym} 700 30 0 0 {name=l16 lab=0}
C {devices/isource.sym} 800 0 0 0 {name=Ipd value=10u}
C {devices/lab_pin.sym} 800 -30 0 1 {name=p17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 800 30 0 1 {name=p18 sig_type=std_logic lab=inp}
C {devices/capa.sym} 900 0 0 0 {name=Cloadp value=0.5p m=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=p19 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 900 30 0 0 {name=l20 lab=0}
C {devices/capa.sym} 1000 0 0 0 {name=Cloadn value=0.5p m=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=p21 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 1000 30 0 0 {name=l22 lab=0}
