* an inverter's wiring, with no bitline nets
.subckt icemargin_array A Y VDD VSS
C1 A VSS 1.2f
C2 Y VSS 2.4f
C3 A Y 0.3f
.ends icemargin_array
