v {xschem version=3.4.7 file_version=1.2
* tia: fully differential TIA with output-stage dynamic biasing, and its reference
* written by tilesizer size tia from the port table for Rf 5 kohm, C_PD 5 pF, I_B 40 uA, X 0.1, K 7; rewrite it rather than edit it
}
G {}
K {type=subcircuit
format="@name @pinlist tia"
spice_sym_def="* tia: .include netlist/tia.spice of tilesizer"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 140 -60 120 -60 {}
L 4 140 -20 120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in sim_pinnumber=3}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in sim_pinnumber=4}
B 5 137.5 -62.5 142.5 -57.5 {name=outp dir=out sim_pinnumber=5}
B 5 137.5 -22.5 142.5 -17.5 {name=outn dir=out sim_pinnumber=6}
B 5 -142.5 17.5 -137.5 22.5 {name=trim0 dir=in sim_pinnumber=7}
B 5 -142.5 37.5 -137.5 42.5 {name=trim1 dir=in sim_pinnumber=8}
B 5 -142.5 57.5 -137.5 62.5 {name=trim2 dir=in sim_pinnumber=9}
T {vdd} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 84 0 0 0.2 0.2 {hcenter=true}
T {inp} -115 -66 0 0 0.2 0.2 {}
T {inn} -115 -26 0 0 0.2 0.2 {}
T {outp} 115 -66 0 1 0.2 0.2 {}
T {outn} 115 -26 0 1 0.2 0.2 {}
T {trim0} -115 14 0 0 0.2 0.2 {}
T {trim1} -115 34 0 0 0.2 0.2 {}
T {trim2} -115 54 0 0 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -120 0 0 0.2 0.2 {}
