* bitlines without the replica bitline
.subckt icemargin_array BL0 BL1 BLB0 BLB1 VDD VSS
C1 BL0 BLB0 4f
C2 BL0 BLB1 1f
C3 BLB0 BLB1 2f
C4 BL1 BLB1 1f
C5 BL1 VSS 9f
.ends icemargin_array
