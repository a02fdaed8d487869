* tia_input: PMOS input pair of the tia, written by tilesizer layout tia
* 24 fingers of 9.44u by 0.6u for each device, dummies not drawn here
.subckt tia_input inp inn xa xb tail vss
XM1a xa inp tail tail sg13_hv_pmos w=226.56u l=0.6u ng=24 m=1
XM1b xb inn tail tail sg13_hv_pmos w=226.56u l=0.6u ng=24 m=1
.ends tia_input
