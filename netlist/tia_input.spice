* tia_input: PMOS input pair of the tia, written by tilesizer layout tia
* 16 fingers of 5u by 0.5u for each device, dummies not drawn here
.subckt tia_input inp inn xa xb tail vss
XM1a xa inp tail tail sg13_hv_pmos w=80u l=0.5u ng=16 m=1
XM1b xb inn tail tail sg13_hv_pmos w=80u l=0.5u ng=16 m=1
.ends tia_input
