.subckt bg_curv VM VSS PG NB VRT PDI

* PTAT UNIT
XMPP DP PG VM VM sky130_fd_pr__pfet_01v8_lvt w=48.65 l=8 ad=14.11 as=14.11 pd=97.88 ps=97.88 $ I1/16, density of the leg mains
XMNP DP DP EP EP sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 0.2 uA, body on source
XQP VSS VSS EP sky130_fd_pr__pnp_05v5_W3p40L3p40 $ carries I1/16 and the branch current

* CTAT CURRENT
XMN1 DX DP SX SX sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to MNp, puts SX near EP
XRX SX VSS VSS sky130_fd_pr__res_high_po w=0.35 l=900 $ 0.9 Mohm, VbeP / RX is 0.7 uA at 27 C
XMP1 DX DX VM VM sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L 4 keeps DX 0.13 V above SX at ss, low R, cold

* CTAT UNIT
* Four copies put QC at about 16 times the density of QP, so the offsets of the followers stay
* small beside VbeC - VbeP, and MN2 still conducts at 125 C.
XMP2A XC DX VM VM sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ equal to XMP1
XMP2B XC DX VM VM sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2C XC DX VM VM sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2D XC DX VM VM sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58

* The cascodes hold the copies' drains at a fixed depth below VM. Without them the copies' current,
* and so Ic, follows VM, and the rejection at 10 kHz falls to 39 dB at ss, low R and C, cold, 1.62 V.
XMC2A DC PC XC VM sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short, little gate on PC
XMC2B DC PC XC VM sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2C DC PC XC VM sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2D DC PC XC VM sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNC DC DC EC EC sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ weak inversion at 3.2 uA, body on source
XQC VSS VSS EC sky130_fd_pr__pnp_05v5_W3p40L3p40 $ matched to XQP

* CASCODE BIAS
XMPB PC PC VM VM sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.17 V across the copies at ss, low R, cold
XMNB PC NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA, an eighth of the sink bias

* BRANCH CURRENT
XMN2 VRT DC X X sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near the density of MNc at 0.4 to 0.5 uA, so X sits near EC
XRC X EP VSS sky130_fd_pr__res_high_po w=1 l=200 $ 65 kohm, sets the factor of the VT ln(T/T0) term at VR

* POWER-DOWN
XMDP DP PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MNp, MN1 off
XMDC DC PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MNc, MN2 off

.ends bg_curv
