* two replica access devices on RWL and RBL, one on a bitline, one replica bit held off
.subckt icemargin_array BL0 BLB0 WL0 RWL RBL VDD VSS
X0 RBL RWL xreplica_r0_q VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 xreplica_r1_q RWL RBL VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 RBL VSS xreplica_r2_q VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 BL0 WL0 xcell_r0_c0_q VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 RBL VSS 1f
.ends
