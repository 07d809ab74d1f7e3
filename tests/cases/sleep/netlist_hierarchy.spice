* schematic array, cut to its head
.subckt icemargin_array BL0 BL1 RWL RBL VDD VSSA VSS
xcell_r0_c0 BL0 BLB0 WL0 VDD VSSA VSS icemargin_cell
.ends
