* flat extracted array, cut to its head
.subckt icemargin_array BL0 BL1
+ RWL RBL VDD VSSA VSS
xcell_r0_c0_pg xcell_r0_c0_q WL0 BL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
