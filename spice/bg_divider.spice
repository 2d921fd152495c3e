.subckt bg_divider VREF FB VSS

* UPPER ARM
XRT VREF FB VSS sky130_fd_pr__res_high_po w=0.35 l=215 $ one unit of 200 kohm, gain 15/14

* LOWER ARM
XRB_1 FB NB1 VSS sky130_fd_pr__res_high_po w=0.35 l=215 $ fourteen units, 3 Mohm and 0.4 uA in all
XRB_2 NB1 NB2 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_3 NB2 NB3 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_4 NB3 NB4 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_5 NB4 NB5 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_6 NB5 NB6 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_7 NB6 NB7 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_8 NB7 NB8 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_9 NB8 NB9 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_10 NB9 NB10 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_11 NB10 NB11 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_12 NB11 NB12 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_13 NB12 NB13 VSS sky130_fd_pr__res_high_po w=0.35 l=215
XRB_14 NB13 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215

* FEED-FORWARD
* The upper arm and the buffer's input make a pole near the buffer's crossover, which this cap cancels.
XCF VREF FB sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, zero at 0.8 MHz

.ends bg_divider
