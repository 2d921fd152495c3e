.subckt bg_mirror VDD VSS VM PG D1 D2 VR IB PDB PDI NB

* HEADER
XMH VM PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ hvt, 16 mV drop at ff_hot_low

* MASTER AND LEGS
XMP0 PG PG VM VM sky130_fd_pr__pfet_01v8_lvt w=778.32 l=8 ad=225.7 as=225.7 pd=1557 ps=1557 $ gm/ID 18 at 4 uA, 6230 um2 each for the spread
XMP1 X1 PG VM VM sky130_fd_pr__pfet_01v8_lvt w=778.32 l=8 ad=225.7 as=225.7 pd=1557 ps=1557 $ leg 1, 4 uA
XMP2 X2 PG VM VM sky130_fd_pr__pfet_01v8_lvt w=801.67 l=8 ad=232.5 as=232.5 pd=1604 ps=1604 $ leg 2, 3 % wider than leg 1, returns the pnp base-current difference
XMP3 X3 PG VM VM sky130_fd_pr__pfet_01v8_lvt w=778.32 l=8 ad=225.7 as=225.7 pd=1557 ps=1557 $ leg 3, 4 uA into R4 and Q3
XMP4 IB PG VM VM sky130_fd_pr__pfet_01v8_lvt w=194.58 l=8 ad=56.43 as=56.43 pd=390 ps=390 $ leg 4, 1 uA buffer bias

* CASCODES
XMC1 D1 PC X1 X1 sky130_fd_pr__pfet_01v8_lvt w=129.72 l=2 ad=37.62 as=37.62 pd=260 ps=260 $ short, keeps the X1 pole above the core crossover
XMC2 D2 PC X2 X2 sky130_fd_pr__pfet_01v8_lvt w=133.61 l=2 ad=38.75 as=38.75 pd=267.8 ps=267.8 $ leg 1 ratio
XMC3 VR PC X3 X3 sky130_fd_pr__pfet_01v8_lvt w=518.88 l=8 ad=150.5 as=150.5 pd=1038 ps=1038 $ L 8, leg 3 turns its current ripple into VR ripple

* CASCODE BIAS
XMPB PC PC VM VM sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L 5 at 2 uA, 0.2 V across the mains at ff_hot_low
XMNB PC NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.99 l=4 ad=1.157 as=1.157 pd=8.56 ps=8.56 $ 2 uA copy of the sink bias

* PC RELEASE
* A supply ramp lifts PC with VM through about 30 pF of cascode gate, which shuts the legs.
* XMPZ pulls PC down until XMPQ conducts again.
XMPQ Q PC VM VM sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of XMPB
XMNQ Q NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA, an eighth of the sink
XMPZ VSS Q PC PC sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt in its own well, a regular pfet has 1.1 V of Vth at ss_cold

* POWER-DOWN
XMPD PG PDB VM VM sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls PG to VM, not VDD, so MP0 has no reverse path
* Once VM has fallen XMPD is off, and PG would be coupled below VSS through its gate area.
XMNPG PG PDI VM VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds PG on VM near 0 V
XMRD VR PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drains the charge of Q3
XMNPC PC PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascodes on at release

.ends bg_mirror
