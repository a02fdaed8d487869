* tia_fb: Rf and R1 of both halves and their trim switches, the feedback network of tia_core
* written by tilesizer size tia for Rf 5 kohm, C_PD 5 pF, I_B 40 uA, X 0.1, K 7; rewrite it rather than edit it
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
