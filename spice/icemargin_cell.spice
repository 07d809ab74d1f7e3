* icemargin 6T bit cell
.subckt icemargin_cell BL BLB WL VDD VSSA VSS

* access devices
xpg_left BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.0567 pd=1.38 ps=0.69 $ minimum width, drain alone on the bitline
xpg_right BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.0567 pd=1.38 ps=0.69 $ minimum width, drain alone on the bitline

* pull-down fingers, left
xpd_left_a q qb VSSA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69 $ ratio 2 against the access device with its twin
xpd_left_b q qb VSSA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69 $ second finger, drawn as its own device

* pull-down fingers, right
xpd_right_a qb q VSSA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69 $ ratio 2 against the access device with its twin
xpd_right_b qb q VSSA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.0567 pd=0.69 ps=0.69 $ second finger, drawn as its own device

* pull-ups
xpu_left q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0567 as=0.0567 pd=0.69 ps=0.69 $ long and narrow so the bitline wins a write
xpu_right qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0567 as=0.0567 pd=0.69 ps=0.69 $ long and narrow so the bitline wins a write

.ends icemargin_cell
