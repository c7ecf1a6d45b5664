* qst: quaternary CMOS Schmitt trigger core (IHP SG13G2 hv devices) (CDL for LVS)
.SUBCKT qst_schmitt in out hi lo ps
MP1 ps in hi hi sg13_hv_pmos W=7u L=0.4u ng=2 m=1
MP2 out in ps hi sg13_hv_pmos W=4u L=0.4u ng=1 m=1
MP3 lo out ps hi sg13_hv_pmos W=9.8u L=0.4u ng=2 m=1
MN1 out in ns lo sg13_hv_nmos W=6u L=0.45u ng=2 m=1
MN2 ns in lo lo sg13_hv_nmos W=12u L=0.45u ng=3 m=1
MN3 hi out ns lo sg13_hv_nmos W=12.24u L=0.45u ng=3 m=1
.ENDS qst_schmitt
.SUBCKT qst_inv_span1 a y hi lo
MP y a hi hi sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MN y a lo lo sg13_hv_nmos W=4u L=0.45u ng=1 m=1
.ENDS qst_inv_span1
.SUBCKT qst_inv_span2 a y hi lo
MP y a hi hi sg13_hv_pmos W=4u L=0.4u ng=1 m=1
MN y a lo lo sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
.ENDS qst_inv_span2
.SUBCKT qst_inv_logic a y hi lo
MP y a hi hi sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MN y a lo lo sg13_hv_nmos W=1u L=0.45u ng=1 m=1
.ENDS qst_inv_logic
.SUBCKT qst_shift_n a ab q qb src top
MNA qb a src src sg13_hv_nmos W=6u L=0.45u ng=2 m=1
MNB q ab src src sg13_hv_nmos W=6u L=0.45u ng=2 m=1
MPA q qb top top sg13_hv_pmos W=0.3u L=0.5u ng=1 m=1
MPB qb q top top sg13_hv_pmos W=0.3u L=0.5u ng=1 m=1
.ENDS qst_shift_n
.SUBCKT qst_shift_n2 a ab q qb src top
MNA qb a src src sg13_hv_nmos W=4u L=0.45u ng=1 m=1
MNB q ab src src sg13_hv_nmos W=4u L=0.45u ng=1 m=1
MPA q qb top top sg13_hv_pmos W=0.3u L=0.4u ng=1 m=1
MPB qb q top top sg13_hv_pmos W=0.3u L=0.4u ng=1 m=1
.ENDS qst_shift_n2
.SUBCKT qst_shift_p1 a ab q qb src bot
MPA q a src src sg13_hv_pmos W=16u L=0.4u ng=4 m=1
MPB qb ab src src sg13_hv_pmos W=16u L=0.4u ng=4 m=1
MNA q qb bot bot sg13_hv_nmos W=0.3u L=2u ng=1 m=1
MNB qb q bot bot sg13_hv_nmos W=0.3u L=4u ng=1 m=1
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
XC1 vin x1 vdd3 vdd2 p1 qst_schmitt
XC2 vin x2 vdd2 vdd1 p2 qst_schmitt
XC3 vin x3 vdd1 vss p3 qst_schmitt
XI1A p1 x1b vdd3 vdd2 qst_inv_span1
XI2A x2 x2b vdd2 vdd1 qst_inv_span2
XI3A x3 x3b vdd1 vss qst_inv_span2
XL1 x1 x1b t1 t1b vdd3 vss qst_shift_p1
XL2A x2b p2 u2 u2b vdd1 vdd3 qst_shift_n2
XL2B u2b u2 t2 t2b vdd3 vss qst_shift_p2
XL3 x3b p3 t3 t3b vss vdd3 qst_shift_n
XG3A t3 t3n vdd3 vss qst_inv_logic
XG3 t3n g3 vdd3 vss qst_inv_logic
XG2A t2 t2n vdd3 vss qst_inv_logic
XG2 g3 t2n g2 vdd3 vss qst_nand2
XG1A t1 t1n vdd3 vss qst_inv_logic
XG0 t1n g0 vdd3 vss qst_inv_logic
XG1 t2n g0 g1 vdd3 vss qst_nor2
MSW3 vout g3 vdd3 vdd3 sg13_hv_pmos W=6u L=0.4u ng=2 m=1
MSW2 vout g2 vdd2 vdd3 sg13_hv_pmos W=6u L=0.4u ng=2 m=1
MSW1 vout g1 vdd1 vss sg13_hv_nmos W=3u L=0.45u ng=1 m=1
MSW0 vout g0 vss vss sg13_hv_nmos W=3u L=0.45u ng=1 m=1
.ENDS qst
