* icemargin footer slice
.subckt icemargin_footer VSSA SLEEP_N VSS

* switch, on while awake
xswitch_a VSSA SLEEP_N VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.35 as=1.35 pd=10.54 ps=10.54 $ a column's share of 160 um, 6.7 ohm for the array at ss_1v62_85, so 2 mA of read current drops 13 mV
xswitch_b VSSA SLEEP_N VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.35 as=1.35 pd=10.54 ps=10.54 $ second finger; minimum length leaks least at the bias, 0.9 pA a micron at 0.4 V, ff, 85 C

* retention clamp
* The clamp's n-well is its own, tied to VSSA, so it has no body effect and the slice needs no VDD.
xclamp VSS VSS VSSA VSSA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ conducts below threshold and, with the switch's off current, holds VSSA near 0.4 V while the cells' leakage into it falls a hundredfold from ff, 85 C to tt, 25 C

.ends
