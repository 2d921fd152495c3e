.subckt bg_buffer VDD VSS INP INN OUT IB PD PDB

* INPUT PAIR
XM1 G2 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=53.88 l=1.41 ad=15.63 as=15.63 pd=108.3 ps=108.3 $ gm/ID 24 at 2 uA, VDS 0.31 V at ss_cold, 76 um2 for the offset
XM2 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=53.88 l=1.41 ad=15.63 as=15.63 pd=108.3 ps=108.3 $ matched to XM1

* MIRROR LOAD
* The lvt threshold mismatch is about three times the nfet's, so the load runs at low gm/ID on 36 um2.
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.02 l=3 ad=3.486 as=3.486 pd=24.62 ps=24.62 $ gm/ID 11, VSG 0.78 V at ss_cold
XM4 G2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.02 l=3 ad=3.486 as=3.486 pd=24.62 ps=24.62 $ matched to XM3

* OUTPUT STAGE
XM5 OUT G2 SRC VDD sky130_fd_pr__pfet_01v8_lvt w=39.77 l=1 ad=11.53 as=11.53 pd=80.12 ps=80.12 $ 20 uA at the load's current per square, no systematic offset
* The lvt output device leaks about 6 nA per um at ff_hot with its gate on VDD, so this header opens its source in power-down.
XM6 SRC PD VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 370 ohm at ss_cold

* BIAS MIRROR
XM7 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ 1 uA unit, gm/ID 17, VDSsat 0.09 V
XM8A TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ tail, four units
XM8B TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XM8C TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XM8D TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XM9A OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ output sink, eight units
XM9B OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XM9C OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XM9D OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XM9E OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XM9F OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XM9G OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
XM9H OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=2 ad=0.5858 as=0.5858 pd=4.62 ps=4.62

* COMPENSATION
XR1 G2 COMP VSS sky130_fd_pr__res_high_po w=0.35 l=26 $ 27 kohm, zero near the 6 MHz crossover at tt
XC1 COMP OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.17 pF, 4.7 MHz crossover at ff_hot

* POWER-DOWN SWITCHES
XM10 G2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output gate to VDD
XM11 IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias off
XM12 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges 5 pF in about 0.2 us

.ends bg_buffer
