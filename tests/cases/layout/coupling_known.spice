* two mirrored columns and RBL, every bitline 10 fF but RBL 20 fF
* BL0 10% to BLB1, BLB0 20% to BLB1, BLB1 20% to BLB0, BL1 30% to RBL, RBL 15% to BL1
.subckt decoy BL0 BLB1
C1 BL0 BLB1 100f
.ends decoy
.subckt icemargin_array BL0 BL1 BLB0 BLB1 RBL VDD VSS
C1 BL0 BLB0 4f
C2 BL0 BLB1 1e-15
C3 BL1 BL0 0.5f
C4 BL0 VSS 4.5fF
C5 BLB1 BLB0 1f
C6 BLB0 BLB1 1.0e-15
C7 BLB0 VSS 4f
C8 BLB1 BL1 1.5f
C9 VSS BLB1 5.5f
C10 BL1 RBL 0.003p
C11 BL1 VSS 5f
C12 RBL VSS 17f
X1 BL0 WL0 q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends icemargin_array
