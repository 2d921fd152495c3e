.subckt bg_core VA VB VR VSS
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit
XQ2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR3_1 VB E2 VSS sky130_fd_pr__res_high_po w=1 l=7.11
XR4_1 VR VA VSS sky130_fd_pr__res_high_po w=1 l=7.11 $ one segment of R4
CWA VA VSS 20f
.ends bg_core
