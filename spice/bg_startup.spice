.subckt bg_startup VDD VSS PG NB PDI

* WEAK PULL-UP
XMU KICK PDI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.4 uA, kicks below a fifth of the core current

* CORE CURRENT SENSE
XMNK KICK NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.99 l=4 ad=1.157 as=1.157 pd=8.56 ps=8.56 $ copy of the 2 uA sink bias, outruns the pull-up
XMNP KICK PDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds KICK low in power-down

* PG SINK
* The kick is degenerated, so it sinks 17 to 24 uA over the corners in place of 60 to 114 uA.
* A stronger kick overshoots PG before the sense through NB can stop it.
XMNS PG KICK KS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ kick current from PG
XRK_1 KS K1 VSS sky130_fd_pr__res_high_po w=1 l=35.87 $ one of three folded segments, 35.3 kohm at tt in all as one of l 110, a weaker kick slows the ramp at ss_cold
XRK_2 K1 K2 VSS sky130_fd_pr__res_high_po w=1 l=35.87
XRK_3 K2 VSS VSS sky130_fd_pr__res_high_po w=1 l=35.87

.ends bg_startup
