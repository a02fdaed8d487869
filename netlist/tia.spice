* tia: fully differential TIA with output-stage dynamic biasing, and its reference
* written by tilesizer size tia for Rf 5 kohm, C_PD 5 pF, I_B 40 uA, X 0.1, K 7; rewrite it rather than edit it

.subckt iref vdd vss gp vcp gn3 vb11
XMN1 gn gn vss vss sg13_hv_nmos w=138.4u l=2u ng=16 m=1
XMN2 vcp gn rs vss sg13_hv_nmos w=553.6u l=2u ng=64 m=1
XMP1 p1 gp vdd vdd sg13_hv_pmos w=9.54u l=1u ng=1 m=1
XMPC1 gn vcp p1 vdd sg13_hv_pmos w=9.54u l=1u ng=1 m=1
XMP2 gp gp vdd vdd sg13_hv_pmos w=9.54u l=1u ng=1 m=1
XMPC2 vcp vcp gp vdd sg13_hv_pmos w=9.54u l=1u ng=1 m=1
XMSP ns vb11 vdd vdd sg13_hv_pmos w=2u l=5u ng=1 m=1
XMSN ns gn vss vss sg13_hv_nmos w=276.8u l=2u ng=32 m=1
XMS vcp ns gn vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XM5r tr gp vdd vdd sg13_hv_pmos w=9.54u l=1u ng=1 m=1
XM1r gn3 gn3 tr tr sg13_hv_pmos w=7.55u l=0.6u ng=1 m=1
XM3r gn3 gn3 vss vss sg13_hv_nmos w=13.32u l=2u ng=2 m=1
XMPB vb11 gp vdd vdd sg13_hv_pmos w=9.54u l=1u ng=1 m=1
XM11r vb11 vb11 m7r vss sg13_hv_nmos w=2.14u l=0.45u ng=1 m=1
XM7r m7r m7r vss vss sg13_hv_nmos w=5.45u l=0.6u ng=1 m=1
XRS rs vss vss rppd w=1u l=17.75u
.ends iref

.subckt tia_input inp inn xa xb tail vss
XM1a xa inp tail tail sg13_hv_pmos w=226.56u l=0.6u ng=24 m=1
XM1b xb inn tail tail sg13_hv_pmos w=226.56u l=0.6u ng=24 m=1
.ends tia_input

.subckt tia_fb outp outn fbp fbn xa xb inp inn trim0 trim1 trim2 vss
XMT10a outp trim0 r1a_1 vss sg13_hv_nmos w=42.15u l=0.45u ng=5 m=1
XMT11a r1a_1 trim1 r1a_2 vss sg13_hv_nmos w=20.64u l=0.45u ng=3 m=1
XMT12a r1a_2 trim2 r1a_3 vss sg13_hv_nmos w=10.22u l=0.45u ng=2 m=1
XMTf2a rfa_2 trim2 rfa_3 vss sg13_hv_nmos w=10.22u l=0.45u ng=2 m=1
XMTf1a rfa_3 trim1 rfa_4 vss sg13_hv_nmos w=20.64u l=0.45u ng=3 m=1
XMTf0a rfa_4 trim0 inn vss sg13_hv_nmos w=42.15u l=0.45u ng=5 m=1
XMT10b outn trim0 r1b_1 vss sg13_hv_nmos w=42.15u l=0.45u ng=5 m=1
XMT11b r1b_1 trim1 r1b_2 vss sg13_hv_nmos w=20.64u l=0.45u ng=3 m=1
XMT12b r1b_2 trim2 r1b_3 vss sg13_hv_nmos w=10.22u l=0.45u ng=2 m=1
XMTf2b rfb_2 trim2 rfb_3 vss sg13_hv_nmos w=10.22u l=0.45u ng=2 m=1
XMTf1b rfb_3 trim1 rfb_4 vss sg13_hv_nmos w=20.64u l=0.45u ng=3 m=1
XMTf0b rfb_4 trim0 inp vss sg13_hv_nmos w=42.15u l=0.45u ng=5 m=1
XR10a outp r1a_1 vss rppd w=1u l=0.7u
XR11a r1a_1 r1a_2 vss rppd w=1u l=1.67u
XR12a r1a_2 r1a_3 vss rppd w=1u l=3.61u
XR13a_1 r1a_3 r1a_4 vss rppd w=1u l=7.73u
XR13a_2 r1a_4 xa vss rppd w=1u l=7.73u
XRf3a_1 fbp rfa_1 vss rppd w=1u l=7.73u
XRf3a_2 rfa_1 rfa_2 vss rppd w=1u l=7.73u
XRf2a rfa_2 rfa_3 vss rppd w=1u l=3.61u
XRf1a rfa_3 rfa_4 vss rppd w=1u l=1.67u
XRf0a rfa_4 inn vss rppd w=1u l=0.7u
XR10b outn r1b_1 vss rppd w=1u l=0.7u
XR11b r1b_1 r1b_2 vss rppd w=1u l=1.67u
XR12b r1b_2 r1b_3 vss rppd w=1u l=3.61u
XR13b_1 r1b_3 r1b_4 vss rppd w=1u l=7.73u
XR13b_2 r1b_4 xb vss rppd w=1u l=7.73u
XRf3b_1 fbn rfb_1 vss rppd w=1u l=7.73u
XRf3b_2 rfb_1 rfb_2 vss rppd w=1u l=7.73u
XRf2b rfb_2 rfb_3 vss rppd w=1u l=3.61u
XRf1b rfb_3 rfb_4 vss rppd w=1u l=1.67u
XRf0b rfb_4 inp vss rppd w=1u l=0.7u
.ends tia_fb

.subckt tia_core vdd vss inp inn outp outn fbp fbn trim0 trim1 trim2 gp vcp gn3 vb11
Xinput inp inn xa xb tail vss tia_input
Xfb outp outn fbp fbn xa xb inp inn trim0 trim1 trim2 vss tia_fb
XM5 tail gp vdd vdd sg13_hv_pmos w=572.4u l=1u ng=60 m=1
XM3a xa gn3 vss vss sg13_hv_nmos w=399.6u l=2u ng=40 m=1
XM7a outp xa vss vss sg13_hv_nmos w=72.6u l=0.6u ng=20 m=1
XM6a m6a gp vdd vdd sg13_hv_pmos w=38.16u l=1u ng=4 m=1
XM6ca outp vcp m6a vdd sg13_hv_pmos w=38.16u l=1u ng=4 m=1
XM9a d9a xa vss vss sg13_hv_nmos w=7.26u l=0.6u ng=2 m=1
XM11a g8a vb11 d9a vss sg13_hv_nmos w=2.85u l=0.45u ng=1 m=1
XM8a g8a g8a vdd vdd sg13_hv_pmos w=11.48u l=0.4u ng=2 m=1
XM10a m10a g8b vdd vdd sg13_hv_pmos w=80.36u l=0.4u ng=14 m=1
XM12a outp vcp m10a vdd sg13_hv_pmos w=7.24u l=0.4u ng=1 m=1
XD1a xa xa outp vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XDfa inn inn fbp vss sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XM3b xb gn3 vss vss sg13_hv_nmos w=399.6u l=2u ng=40 m=1
XM7b outn xb vss vss sg13_hv_nmos w=72.6u l=0.6u ng=20 m=1
XM6b m6b gp vdd vdd sg13_hv_pmos w=38.16u l=1u ng=4 m=1
XM6cb outn vcp m6b vdd sg13_hv_pmos w=38.16u l=1u ng=4 m=1
XM9b d9b xb vss vss sg13_hv_nmos w=7.26u l=0.6u ng=2 m=1
XM11b g8b vb11 d9b vss sg13_hv_nmos w=2.85u l=0.45u ng=1 m=1
XM8b g8b g8b vdd vdd sg13_hv_pmos w=11.48u l=0.4u ng=2 m=1
XM10b m10b g8a vdd vdd sg13_hv_pmos w=80.36u l=0.4u ng=14 m=1
XM12b outn vcp m10b vdd sg13_hv_pmos w=7.24u l=0.4u ng=1 m=1
XD1b outn outn xb vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XDfb fbn fbn inp vss sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XCfa xa outp cap_cmim w=12.25u l=12.25u
XCfb xb outn cap_cmim w=12.25u l=12.25u
.ends tia_core

.subckt tia vdd vss inp inn outp outn trim0 trim1 trim2
Xcore vdd vss inp inn outp outn outp outn trim0 trim1 trim2 gp vcp gn3 vb11 tia_core
Xiref vdd vss gp vcp gn3 vb11 iref
.ends tia
