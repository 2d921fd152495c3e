.subckt top VDD VSS
XA VDD VSS block
.ends top

.subckt block VDD VSS
XM1 VDD VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
