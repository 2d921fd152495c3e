.subckt bg_amp VM VSS D2 S PG_AMP PG PDI

* GAIN STAGE
XMNC Y D2 S S sky130_fd_pr__nfet_01v8_lvt w=40.34 l=4 ad=11.7 as=11.7 pd=81.26 ps=81.26 $ density of MNa at 1 uA, holds D2 level with D1
XMPC Y PG VM VM sky130_fd_pr__pfet_01v8_lvt w=129.72 l=8 ad=37.62 as=37.62 pd=260 ps=260 $ 1 uA load, a quarter of XMP1

* COMPENSATION
XCC CM D2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, core crossover near 170 kHz at tt
XRZ Y CM VSS sky130_fd_pr__res_high_po w=1 l=800 $ 260 kohm, its zero near 190 kHz offsets the PG pole

* FOLLOWER
XMNF PG_AMP Y F VSS sky130_fd_pr__nfet_01v8 w=3.97 l=1 ad=1.151 as=1.151 pd=8.52 ps=8.52 $ gm/ID 17 at 4 uA, sinks the MP0 current
XRF F VSS VSS sky130_fd_pr__res_high_po w=1 l=250 $ 82 kohm, keeps MNc saturated at ff_cold_highr

* POWER-DOWN
XMDY Y PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the follower off

* WIRE LOADS
CWY Y VSS 10f
.ends bg_amp
