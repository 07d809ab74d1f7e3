* an array with no cells
.subckt icemargin_array BL0 VDD VSSA VSS
.ends
