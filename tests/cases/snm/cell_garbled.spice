* icemargin 6T bit cell, with a device line cut short
.subckt icemargin_cell BL BLB WL VDD VSS
xpg_left BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.0567 pd=1.38 ps=0.69
xpg_right BLB WL qb
xpd_left_a q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69
.ends icemargin_cell
