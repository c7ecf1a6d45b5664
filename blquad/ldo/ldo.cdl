* ldo: capless source/sink LDOs, reference and enable of blquad (IHP SG13G2 hv devices) (CDL for LVS)
.SUBCKT ldo_2v0 out fb vref en enb pgn vdd33 vss
MSB rb enb vdd33 vdd33 sg13_hv_pmos W=1u L=0.45u ng=1 m=1
RRB rb nb vss rppd w=0.5u l=390u b=0 m=1
MMB0 nb nb vss vss sg13_hv_nmos W=6u L=4u ng=1 m=1
MMB1 pb nb vss vss sg13_hv_nmos W=2u L=4u ng=1 m=1
MMBP pb pb vdd33 vdd33 sg13_hv_pmos W=2u L=2u ng=1 m=1
CCKN en nb cap_cmim w=9u l=16u m=1
MMKP enk en vdd33 vdd33 sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MMKN enk en vss vss sg13_hv_nmos W=2u L=0.45u ng=1 m=1
CCKP pb enk cap_cmim w=8u l=8u m=1
CCKC en ncas cap_cmim w=6u l=6u m=1
MMT tail pb vdd33 vdd33 sg13_hv_pmos W=22u L=2u ng=5 m=1
MM1 f1 fb tail vdd33 sg13_hv_pmos W=40u L=1u ng=8 m=1
MM2 f2 vref tail vdd33 sg13_hv_pmos W=40u L=1u ng=8 m=1
MMF1 f1 nb vss vss sg13_hv_nmos W=14u L=4u ng=4 m=1
MMF2 f2 nb vss vss sg13_hv_nmos W=14u L=4u ng=4 m=1
MMC1 d1 ncas f1 vss sg13_hv_nmos W=4u L=2u ng=1 m=1
MMC2 gn ncas f2 vss sg13_hv_nmos W=4u L=2u ng=1 m=1
MMP3 d1 d1 vdd33 vdd33 sg13_hv_pmos W=8u L=2u ng=2 m=1
MMP4 gp d1 vdd33 vdd33 sg13_hv_pmos W=8u L=2u ng=2 m=1
MMCS ncas pb vdd33 vdd33 sg13_hv_pmos W=2u L=2u ng=1 m=1
MMCB ncas ncas xcas vss sg13_hv_nmos W=2u L=2u ng=1 m=1
RRCB xcas vss vss rppd w=0.5u l=115u b=0 m=1
MMD1 f1 f1 vss vss sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MMX1 gn f1 vss vss sg13_hv_nmos W=6u L=0.45u ng=2 m=1
MMX3 gp f1 vss vss sg13_hv_nmos W=20u L=0.45u ng=4 m=1
MMD2 f2 f2 vss vss sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MMX2 xp f2 vss vss sg13_hv_nmos W=3u L=0.45u ng=1 m=1
MMXD xp xp vdd33 vdd33 sg13_hv_pmos W=4u L=1u ng=1 m=1
MMXP gp xp vdd33 vdd33 sg13_hv_pmos W=4u L=1u ng=1 m=1
MMS1 pgn f1 vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MMS2 pgn f2 vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MMPG pgn pb vdd33 vdd33 sg13_hv_pmos W=2u L=2u ng=1 m=1
MMAP gn vbp gp gp sg13_hv_pmos W=10.4u L=1u ng=4 m=1
MMAN gp vbn gn vss sg13_hv_nmos W=5.2u L=1u ng=2 m=1
MMRP1 r1 r1 vdd33 vdd33 sg13_hv_pmos W=15u L=0.4u ng=3 m=1
MMRP2 vbp vbp r1 r1 sg13_hv_pmos W=8u L=1u ng=2 m=1
MMRPS vbp nb vss vss sg13_hv_nmos W=1u L=4u ng=1 m=1
MMRNS vbn pb vdd33 vdd33 sg13_hv_pmos W=1u L=2u ng=1 m=1
MMRN2 vbn vbn r2 vss sg13_hv_nmos W=4u L=1u ng=1 m=1
MMRN1 r2 r2 vss vss sg13_hv_nmos W=4u L=0.45u ng=1 m=1
MSH vp enb vdd33 vdd33 sg13_hv_pmos W=300u L=0.4u ng=30 m=1
MMPP out gp vp vp sg13_hv_pmos W=600u L=0.4u ng=60 m=1
MMNP out gn vss vss sg13_hv_nmos W=160u L=0.45u ng=16 m=1
CCCP out zp cap_cmim w=40u l=25.6u m=1
RRZP zp gp vss rppd w=2u l=4u b=0 m=1
CCCN out zn cap_cmim w=40u l=25.6u m=1
RRZN zn gn vss rppd w=2u l=4u b=0 m=1
MSNB nb enb vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MSPB pb en vdd33 vdd33 sg13_hv_pmos W=1u L=0.45u ng=1 m=1
RRDG en eng vss rppd w=0.5u l=60u b=0 m=1
CCDG eng vss cap_cmim w=8u l=8u m=1
MSGP gp eng vdd33 vdd33 sg13_hv_pmos W=5u L=0.4u ng=1 m=1
MSGN gn enb vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MSOUT out enb vss vss sg13_hv_nmos W=2u L=0.45u ng=1 m=1
MSF1 f1 enb vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MSF2 f2 enb vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MDCM vss out vss vss sg13_hv_nmos W=140u L=10u ng=28 m=1
CDC0 out vss cap_cmim w=45u l=53u m=1
.ENDS ldo_2v0
.SUBCKT ldo_1v0 out fb vref en enb pgn vdd33 vss
MSB rb enb vdd33 vdd33 sg13_hv_pmos W=1u L=0.45u ng=1 m=1
RRB rb nb vss rppd w=0.5u l=390u b=0 m=1
MMB0 nb nb vss vss sg13_hv_nmos W=6u L=4u ng=1 m=1
MMB1 pb nb vss vss sg13_hv_nmos W=2u L=4u ng=1 m=1
MMBP pb pb vdd33 vdd33 sg13_hv_pmos W=2u L=2u ng=1 m=1
CCKN en nb cap_cmim w=9u l=16u m=1
MMKP enk en vdd33 vdd33 sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MMKN enk en vss vss sg13_hv_nmos W=2u L=0.45u ng=1 m=1
CCKP pb enk cap_cmim w=8u l=8u m=1
CCKC en ncas cap_cmim w=6u l=6u m=1
MMT tail pb vdd33 vdd33 sg13_hv_pmos W=22u L=2u ng=5 m=1
MM1 f1 fb tail vdd33 sg13_hv_pmos W=40u L=1u ng=8 m=1
MM2 f2 vref tail vdd33 sg13_hv_pmos W=40u L=1u ng=8 m=1
MMF1 f1 nb vss vss sg13_hv_nmos W=14u L=4u ng=4 m=1
MMF2 f2 nb vss vss sg13_hv_nmos W=14u L=4u ng=4 m=1
MMC1 d1 ncas f1 vss sg13_hv_nmos W=4u L=2u ng=1 m=1
MMC2 gn ncas f2 vss sg13_hv_nmos W=4u L=2u ng=1 m=1
MMP3 d1 d1 vdd33 vdd33 sg13_hv_pmos W=8u L=2u ng=2 m=1
MMP4 gp d1 vdd33 vdd33 sg13_hv_pmos W=8u L=2u ng=2 m=1
MMCS ncas pb vdd33 vdd33 sg13_hv_pmos W=2u L=2u ng=1 m=1
MMCB ncas ncas xcas vss sg13_hv_nmos W=2u L=2u ng=1 m=1
RRCB xcas vss vss rppd w=0.5u l=115u b=0 m=1
MMD1 f1 f1 vss vss sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MMX1 gn f1 vss vss sg13_hv_nmos W=6u L=0.45u ng=2 m=1
MMX3 gp f1 vss vss sg13_hv_nmos W=20u L=0.45u ng=4 m=1
MMD2 f2 f2 vss vss sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MMX2 xp f2 vss vss sg13_hv_nmos W=3u L=0.45u ng=1 m=1
MMXD xp xp vdd33 vdd33 sg13_hv_pmos W=4u L=1u ng=1 m=1
MMXP gp xp vdd33 vdd33 sg13_hv_pmos W=4u L=1u ng=1 m=1
MMS1 pgn f1 vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MMS2 pgn f2 vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MMPG pgn pb vdd33 vdd33 sg13_hv_pmos W=2u L=2u ng=1 m=1
MMAP gn vbp gp gp sg13_hv_pmos W=10.4u L=1u ng=4 m=1
MMAN gp vbn gn vss sg13_hv_nmos W=5.2u L=1u ng=2 m=1
MMRP1 r1 r1 vdd33 vdd33 sg13_hv_pmos W=15u L=0.4u ng=3 m=1
MMRP2 vbp vbp r1 r1 sg13_hv_pmos W=8u L=1u ng=2 m=1
MMRPS vbp nb vss vss sg13_hv_nmos W=1u L=4u ng=1 m=1
MMRNS vbn pb vdd33 vdd33 sg13_hv_pmos W=1u L=2u ng=1 m=1
MMRN2 vbn vbn r2 vss sg13_hv_nmos W=4u L=1u ng=1 m=1
MMRN1 r2 r2 vss vss sg13_hv_nmos W=4u L=0.45u ng=1 m=1
MSH vp enb vdd33 vdd33 sg13_hv_pmos W=300u L=0.4u ng=30 m=1
MMPP out gp vp vp sg13_hv_pmos W=600u L=0.4u ng=60 m=1
MMNP out gn vss vss sg13_hv_nmos W=160u L=0.45u ng=16 m=1
CCCP out zp cap_cmim w=40u l=25.6u m=1
RRZP zp gp vss rppd w=2u l=4u b=0 m=1
CCCN out zn cap_cmim w=40u l=25.6u m=1
RRZN zn gn vss rppd w=2u l=4u b=0 m=1
MSNB nb enb vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MSPB pb en vdd33 vdd33 sg13_hv_pmos W=1u L=0.45u ng=1 m=1
RRDG en eng vss rppd w=0.5u l=60u b=0 m=1
CCDG eng vss cap_cmim w=8u l=8u m=1
MSGP gp eng vdd33 vdd33 sg13_hv_pmos W=5u L=0.4u ng=1 m=1
MSGN gn enb vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MSOUT out enb vss vss sg13_hv_nmos W=2u L=0.45u ng=1 m=1
MSF1 f1 enb vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MSF2 f2 enb vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MDCM vss out vss vss sg13_hv_nmos W=140u L=10u ng=28 m=1
CDC0 out vss cap_cmim w=45u l=53u m=1
.ENDS ldo_1v0
.SUBCKT ldo_ref vref2 vref1 enb vdd3 vss
MST rt enb vdd3 vdd3 sg13_hv_pmos W=10u L=0.4u ng=2 m=1
RR3 rt vref2 vss rppd w=0.5u l=128u b=0 m=1
RR2 vref2 vref1 vss rppd w=0.5u l=128u b=0 m=1
RR1 vref1 vss vss rppd w=0.5u l=128u b=0 m=1
.ENDS ldo_ref
.SUBCKT ldo_en en en_i enb pgn vdd3q vout vdd33 vdd3 vss
MP1 enb en vdd33 vdd33 sg13_hv_pmos W=6u L=0.4u ng=2 m=1
MN1 enb en vss vss sg13_hv_nmos W=3u L=0.45u ng=1 m=1
MP2 en_i enb vdd33 vdd33 sg13_hv_pmos W=4u L=0.4u ng=1 m=1
MN2 en_i enb vss vss sg13_hv_nmos W=2u L=0.45u ng=1 m=1
MCPG vss pgn vss vss sg13_hv_nmos W=5u L=6u ng=1 m=1
MMRS pgn enb vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MP4 hg pgn vdd33 vdd33 sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MN4 hg pgn vss vss sg13_hv_nmos W=0.5u L=2u ng=1 m=1
MMLB pl enb vdd33 vdd33 sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MMLA pgn hg pl vdd33 sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MSQ vdd3q hg vdd3 vdd3 sg13_hv_pmos W=40u L=0.4u ng=8 m=1
MNQ vdd3q hg vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MNO vout enb vss vss sg13_hv_nmos W=2u L=0.45u ng=1 m=1
.ENDS ldo_en
