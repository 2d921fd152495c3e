.subckt bg_sense VM VSS D1 D2 VA VB S PDI PG NB

* SENSE PAIR
XMNA D1 D1 VA VA sky130_fd_pr__nfet_01v8_lvt w=161.38 l=4 ad=46.8 as=46.8 pd=323.3 ps=323.3 $ gm/ID 24 at 4 uA, weak inversion keeps D1 low at ss_cold, 650 um2 for the spread
XMNB D2 D1 VB VB sky130_fd_pr__nfet_01v8_lvt w=166.22 l=4 ad=48.2 as=48.2 pd=333 ps=333 $ density of MNa at the leg 2 current

* COPY OF VA
XMNR VM D1 S S sky130_fd_pr__nfet_01v8_lvt w=40.34 l=4 ad=11.7 as=11.7 pd=81.26 ps=81.26 $ density of MNa at 1 uA, so S copies VA
XMPS NB PG VM VM sky130_fd_pr__pfet_01v8_lvt w=389.16 l=8 ad=112.9 as=112.9 pd=779.3 ps=779.3 $ 2 uA sink bias leg, half of XMP1
XMND NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.99 l=4 ad=1.157 as=1.157 pd=8.56 ps=8.56 $ gm/ID 14, sink master
XMNS S NB VSS VSS sky130_fd_pr__nfet_01v8 w=5.99 l=4 ad=1.737 as=1.737 pd=12.6 ps=12.6 $ MNr 1 uA plus MNc 2 uA

* D2 CLAMP
* Without it D2 winds up to VM after an overshoot, and the core undershoots by 12 % at ff_cold_highr.
XMK D2 D2 D1 D1 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ body on D1, off within 0.3 V of balance

* POWER-DOWN
XMDA VA PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drains the charge of Q1
XMDB VB PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drains the charge of Q2

.ends bg_sense
