.subckt top VDD VSS OUT
XA VDD VSS OUT block
XCORE OUT VSS core
.ends top

.subckt block VDD VSS OUT
XM1 OUT G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt w = 2 l = 1 $ spaces around the equals sign
+ ad=0.58 as=0.58
XR1 OUT G VSS sky130_fd_pr__res_high_po w=0.35 l=10
Cwire OUT VSS 5f
.ends block

* extracted core
.subckt core VA VSS
X0 VA N VSS sky130_fd_pr__res_high_po_1p41 l=10.47
X1 VSS VSS N sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends core
