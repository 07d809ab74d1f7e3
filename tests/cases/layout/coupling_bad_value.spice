* a capacitor value that is not a number
.subckt icemargin_array BL0 BL1 BLB0 BLB1 RBL VDD VSS
C1 BL0 BLB0 4f
C2 BL0 BLB1 1.5q
C3 BL1 RBL 3f
C4 BLB0 BLB1 2f
C5 RBL VSS 17f
.ends icemargin_array
