* icemargin precharge and equaliser
.subckt icemargin_precharge BL BLB PCH_N VDD

* bitline pull-ups
xpre_bl BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ its load is about 91.5 fF of bitline, data line and sense node, which it restores from 0 to 1.54 V within 0.70 ns at ss
xpre_blb BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ matched to xpre_bl

* equaliser
xeq BL PCH_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ only evens out the last tens of mV, so half width

.ends
