* qst: quaternary CMOS Schmitt trigger core (IHP SG13G2 hv devices) (CDL for LVS)
.SUBCKT qst_schmitt in out hi lo
MP1 ps in hi hi sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MP2 out in ps hi sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MP3 lo out ps hi sg13_hv_pmos W=8u L=0.4u ng=2 m=1
MN1 out in ns lo sg13_hv_nmos W=2u L=0.45u ng=1 m=1
MN2 ns in lo lo sg13_hv_nmos W=2u L=0.45u ng=1 m=1
MN3 hi out ns lo sg13_hv_nmos W=2u L=0.45u ng=1 m=1
.ENDS qst_schmitt
.SUBCKT qst_inv_span1 a y hi lo
MP y a hi hi sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MN y a lo lo sg13_hv_nmos W=1u L=0.45u ng=1 m=1
.ENDS qst_inv_span1
.SUBCKT qst_inv_span2 a y hi lo
MP y a hi hi sg13_hv_pmos W=4u L=0.4u ng=1 m=1
MN y a lo lo sg13_hv_nmos W=2u L=0.45u ng=1 m=1
.ENDS qst_inv_span2
.SUBCKT qst_inv_logic a y hi lo
MP y a hi hi sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MN y a lo lo sg13_hv_nmos W=1u L=0.45u ng=1 m=1
.ENDS qst_inv_logic
.SUBCKT qst_shift_n a ab q qb src top
MNA qb a src src sg13_hv_nmos W=4u L=0.45u ng=1 m=1
MNB q ab src src sg13_hv_nmos W=4u L=0.45u ng=1 m=1
MPA q qb top top sg13_hv_pmos W=0.3u L=0.4u ng=1 m=1
MPB qb q top top sg13_hv_pmos W=0.3u L=0.4u ng=1 m=1
.ENDS qst_shift_n
.SUBCKT qst_shift_p1 a ab q qb src bot
MPA q a src src sg13_hv_pmos W=10u L=0.4u ng=2 m=1
MPB qb ab src src sg13_hv_pmos W=10u L=0.4u ng=2 m=1
MNA q qb bot bot sg13_hv_nmos W=0.3u L=1.5u ng=1 m=1
MNB qb q bot bot sg13_hv_nmos W=0.3u L=1.5u ng=1 m=1
.ENDS qst_shift_p1
.SUBCKT qst_shift_p2 a ab q qb src bot
MPA q a src src sg13_hv_pmos W=4u L=0.4u ng=1 m=1
MPB qb ab src src sg13_hv_pmos W=4u L=0.4u ng=1 m=1
MNA q qb bot bot sg13_hv_nmos W=0.3u L=0.6u ng=1 m=1
MNB qb q bot bot sg13_hv_nmos W=0.3u L=0.6u ng=1 m=1
.ENDS qst_shift_p2
.SUBCKT qst_nand2 a b y vdd3 vss
MPA y a vdd3 vdd3 sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MPB y b vdd3 vdd3 sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MNA y a nm vss sg13_hv_nmos W=2u L=0.45u ng=1 m=1
MNB nm b vss vss sg13_hv_nmos W=2u L=0.45u ng=1 m=1
.ENDS qst_nand2
.SUBCKT qst_nor2 a b y vdd3 vss
MPA pm a vdd3 vdd3 sg13_hv_pmos W=4u L=0.4u ng=1 m=1
MPB y b pm vdd3 sg13_hv_pmos W=4u L=0.4u ng=1 m=1
MNA y a vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MNB y b vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
.ENDS qst_nor2
.SUBCKT qst vin vout vdd3 vdd2 vdd1 vss
XC1 vin x1 vdd3 vdd2 qst_schmitt
XI1A x1 x1b vdd3 vdd2 qst_inv_span1
XI1B x1b x1c vdd3 vdd2 qst_inv_span2
XC2 vin x2 vdd2 vdd1 qst_schmitt
XI2A x2 x2b vdd2 vdd1 qst_inv_span1
XI2B x2b x2c vdd2 vdd1 qst_inv_span2
XC3 vin x3 vdd1 vss qst_schmitt
XI3A x3 x3b vdd1 vss qst_inv_span1
XI3B x3b x3c vdd1 vss qst_inv_span2
XL1A x1c x1b u1 u1b vdd3 vdd1 qst_shift_p1
XL1B u1b u1 t1 t1b vdd3 vss qst_shift_p2
XL2A x2b x2c u2 u2b vdd1 vdd3 qst_shift_n
XL2B u2b u2 t2 t2b vdd3 vss qst_shift_p2
XL3 x3b x3c t3 t3b vss vdd3 qst_shift_n
XG3 t3b g3 vdd3 vss qst_inv_logic
XG2 t3 t2b g2 vdd3 vss qst_nand2
XG1 t2b t1 g1 vdd3 vss qst_nor2
XG0 t1b g0 vdd3 vss qst_inv_logic
MSW3 vout g3 vdd3 vdd3 sg13_hv_pmos W=6u L=0.4u ng=2 m=1
MSW2 vout g2 vdd2 vdd3 sg13_hv_pmos W=6u L=0.4u ng=2 m=1
MSW1 vout g1 vdd1 vss sg13_hv_nmos W=3u L=0.45u ng=1 m=1
MSW0 vout g0 vss vss sg13_hv_nmos W=3u L=0.45u ng=1 m=1
.ENDS qst
