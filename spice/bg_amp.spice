.subckt bg_amp VM VSS D2 S PG_AMP PG PDI

* GAIN STAGE
XMNC Y D2 S S sky130_fd_pr__nfet_01v8_lvt w=80.69 l=4 ad=23.4 as=23.4 pd=162.2 ps=162.2 $ density of MNa at 2 uA, holds D2 level with D1
* Y slews at the load current over Cc, so a core that wakes at a fraction of its current is slow to leave it.
XMPC Y PG VM VM sky130_fd_pr__pfet_01v8_lvt w=389.16 l=8 ad=112.9 as=112.9 pd=779.3 ps=779.3 $ 2 uA load, half of XMP1

* COMPENSATION
XCC CM D2 sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ 1.6 pF, core crossover near 300 kHz at tt
XRZ Y CM VSS sky130_fd_pr__res_high_po w=1 l=1600 $ 520 kohm, its zero near 190 kHz offsets the PG pole

* FOLLOWER
XMNF PG_AMP Y F VSS sky130_fd_pr__nfet_01v8 w=3.97 l=1 ad=1.151 as=1.151 pd=8.52 ps=8.52 $ gm/ID 17 at 4 uA, sinks the MP0 current
XRF F VSS VSS sky130_fd_pr__res_high_po w=1 l=250 $ 82 kohm, keeps MNc saturated at ff_cold_highr

* POWER-DOWN
XMDY Y PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the follower off

.ends bg_amp
