.subckt bg_pdctl VDD VSS PD PDI PDB

* FIRST INVERTER
XM1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 keeps leakage under 0.1 nA at ff_hot
XM2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 for leakage

* SECOND INVERTER
XM3 PDI PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the buffer header gate, about 0.5 pF
XM4 PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 for leakage

.ends bg_pdctl
