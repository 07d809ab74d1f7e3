* Extracted inverter for the kit cell tests, ports in Magic's order

.subckt sky130_fd_sc_hd__inv_1 Y A VPWR VGND
+ VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VGND 0.09986f
C1 Y A 0
C2 A VNB 0.13301f
.ends
