* the same columns with the larger couplings moved: BLB0 is now the worst at 35%
* BL0 10% to BL1, BLB0 35% to BLB1, BLB1 17.5% to BLB0, BL1 20% to RBL, RBL 20% to BL1
.subckt icemargin_array BL0 BL1 BLB0 BLB1 RBL VDD VSS
C1 BL0 BLB0 4f
C2 BL0 BLB1 0.5f
C3 BL0 BL1 1f
C4 BL0 VSS 4.5f
C5 BLB0 BLB1 3.5f
C6 BLB0 VSS 2.5f
C7 BLB1 BL1 1.5f
C8 BLB1 VSS 14.5f
C9 RBL BL1 2f
C10 BL1 VSS 5.5f
C11 RBL VSS 8f
.ends icemargin_array
