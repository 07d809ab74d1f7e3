* icemargin array standby leakage

* supplies
* The array and the precharge have separate supplies. The precharged bitlines leak through the
* access devices into every stored 0, and that current enters from the precharge supply, so the
* array's standby current is the sum of the two.
vdd_array vdd_array 0 {vdd}
vdd_periph vdd_periph 0 {vdd}

* wordlines and RWL held low through about a wordline driver's pull-down
vwl_off wl_off 0 0
rwl0 wl_off wl0 1k
rwl1 wl_off wl1 1k
rwl2 wl_off wl2 1k
rwl3 wl_off wl3 1k
rwl4 wl_off wl4 1k
rwl5 wl_off wl5 1k
rwl6 wl_off wl6 1k
rwl7 wl_off wl7 1k
rwl8 wl_off wl8 1k
rwl9 wl_off wl9 1k
rwl10 wl_off wl10 1k
rwl11 wl_off wl11 1k
rwl12 wl_off wl12 1k
rwl13 wl_off wl13 1k
rwl14 wl_off wl14 1k
rwl15 wl_off wl15 1k
rrwl wl_off rwl 1k

* precharge on
vpch pch_drive 0 0
rpch pch_drive pch_n 1k

* bitline and RBL precharge
xprecharge_c0 bl0 blb0 pch_n vdd_periph icemargin_precharge
xprecharge_c1 bl1 blb1 pch_n vdd_periph icemargin_precharge
xprecharge_c2 bl2 blb2 pch_n vdd_periph icemargin_precharge
xprecharge_c3 bl3 blb3 pch_n vdd_periph icemargin_precharge
xprecharge_c4 bl4 blb4 pch_n vdd_periph icemargin_precharge
xprecharge_c5 bl5 blb5 pch_n vdd_periph icemargin_precharge
xprecharge_c6 bl6 blb6 pch_n vdd_periph icemargin_precharge
xprecharge_c7 bl7 blb7 pch_n vdd_periph icemargin_precharge
xprecharge_c8 bl8 blb8 pch_n vdd_periph icemargin_precharge
xprecharge_c9 bl9 blb9 pch_n vdd_periph icemargin_precharge
xprecharge_c10 bl10 blb10 pch_n vdd_periph icemargin_precharge
xprecharge_c11 bl11 blb11 pch_n vdd_periph icemargin_precharge
xprecharge_c12 bl12 blb12 pch_n vdd_periph icemargin_precharge
xprecharge_c13 bl13 blb13 pch_n vdd_periph icemargin_precharge
xprecharge_c14 bl14 blb14 pch_n vdd_periph icemargin_precharge
xprecharge_c15 bl15 blb15 pch_n vdd_periph icemargin_precharge
xpre_rbl rbl pch_n vdd_periph vdd_periph sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ the replica block's RBL precharge

* array under test, its extracted netlist from signoff
xdut bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rbl vdd_array 0 0 icemargin_array

* checkerboard, (row + column) mod 2 in q
* A symmetric cell left to the operating point sits at its trip point and draws crowbar current, so every
* storage node starts on a rail.
.ic v(xdut.xcell_r0_c0_q)=0 v(xdut.xcell_r0_c0_qb)={vdd} v(xdut.xcell_r0_c1_q)={vdd} v(xdut.xcell_r0_c1_qb)=0 v(xdut.xcell_r0_c2_q)=0 v(xdut.xcell_r0_c2_qb)={vdd} v(xdut.xcell_r0_c3_q)={vdd} v(xdut.xcell_r0_c3_qb)=0 v(xdut.xcell_r0_c4_q)=0 v(xdut.xcell_r0_c4_qb)={vdd} v(xdut.xcell_r0_c5_q)={vdd} v(xdut.xcell_r0_c5_qb)=0 v(xdut.xcell_r0_c6_q)=0 v(xdut.xcell_r0_c6_qb)={vdd} v(xdut.xcell_r0_c7_q)={vdd} v(xdut.xcell_r0_c7_qb)=0
+ v(xdut.xcell_r0_c8_q)=0 v(xdut.xcell_r0_c8_qb)={vdd} v(xdut.xcell_r0_c9_q)={vdd} v(xdut.xcell_r0_c9_qb)=0 v(xdut.xcell_r0_c10_q)=0 v(xdut.xcell_r0_c10_qb)={vdd} v(xdut.xcell_r0_c11_q)={vdd} v(xdut.xcell_r0_c11_qb)=0 v(xdut.xcell_r0_c12_q)=0 v(xdut.xcell_r0_c12_qb)={vdd} v(xdut.xcell_r0_c13_q)={vdd} v(xdut.xcell_r0_c13_qb)=0 v(xdut.xcell_r0_c14_q)=0 v(xdut.xcell_r0_c14_qb)={vdd} v(xdut.xcell_r0_c15_q)={vdd} v(xdut.xcell_r0_c15_qb)=0
.ic v(xdut.xcell_r1_c0_q)={vdd} v(xdut.xcell_r1_c0_qb)=0 v(xdut.xcell_r1_c1_q)=0 v(xdut.xcell_r1_c1_qb)={vdd} v(xdut.xcell_r1_c2_q)={vdd} v(xdut.xcell_r1_c2_qb)=0 v(xdut.xcell_r1_c3_q)=0 v(xdut.xcell_r1_c3_qb)={vdd} v(xdut.xcell_r1_c4_q)={vdd} v(xdut.xcell_r1_c4_qb)=0 v(xdut.xcell_r1_c5_q)=0 v(xdut.xcell_r1_c5_qb)={vdd} v(xdut.xcell_r1_c6_q)={vdd} v(xdut.xcell_r1_c6_qb)=0 v(xdut.xcell_r1_c7_q)=0 v(xdut.xcell_r1_c7_qb)={vdd}
+ v(xdut.xcell_r1_c8_q)={vdd} v(xdut.xcell_r1_c8_qb)=0 v(xdut.xcell_r1_c9_q)=0 v(xdut.xcell_r1_c9_qb)={vdd} v(xdut.xcell_r1_c10_q)={vdd} v(xdut.xcell_r1_c10_qb)=0 v(xdut.xcell_r1_c11_q)=0 v(xdut.xcell_r1_c11_qb)={vdd} v(xdut.xcell_r1_c12_q)={vdd} v(xdut.xcell_r1_c12_qb)=0 v(xdut.xcell_r1_c13_q)=0 v(xdut.xcell_r1_c13_qb)={vdd} v(xdut.xcell_r1_c14_q)={vdd} v(xdut.xcell_r1_c14_qb)=0 v(xdut.xcell_r1_c15_q)=0 v(xdut.xcell_r1_c15_qb)={vdd}
.ic v(xdut.xcell_r2_c0_q)=0 v(xdut.xcell_r2_c0_qb)={vdd} v(xdut.xcell_r2_c1_q)={vdd} v(xdut.xcell_r2_c1_qb)=0 v(xdut.xcell_r2_c2_q)=0 v(xdut.xcell_r2_c2_qb)={vdd} v(xdut.xcell_r2_c3_q)={vdd} v(xdut.xcell_r2_c3_qb)=0 v(xdut.xcell_r2_c4_q)=0 v(xdut.xcell_r2_c4_qb)={vdd} v(xdut.xcell_r2_c5_q)={vdd} v(xdut.xcell_r2_c5_qb)=0 v(xdut.xcell_r2_c6_q)=0 v(xdut.xcell_r2_c6_qb)={vdd} v(xdut.xcell_r2_c7_q)={vdd} v(xdut.xcell_r2_c7_qb)=0
+ v(xdut.xcell_r2_c8_q)=0 v(xdut.xcell_r2_c8_qb)={vdd} v(xdut.xcell_r2_c9_q)={vdd} v(xdut.xcell_r2_c9_qb)=0 v(xdut.xcell_r2_c10_q)=0 v(xdut.xcell_r2_c10_qb)={vdd} v(xdut.xcell_r2_c11_q)={vdd} v(xdut.xcell_r2_c11_qb)=0 v(xdut.xcell_r2_c12_q)=0 v(xdut.xcell_r2_c12_qb)={vdd} v(xdut.xcell_r2_c13_q)={vdd} v(xdut.xcell_r2_c13_qb)=0 v(xdut.xcell_r2_c14_q)=0 v(xdut.xcell_r2_c14_qb)={vdd} v(xdut.xcell_r2_c15_q)={vdd} v(xdut.xcell_r2_c15_qb)=0
.ic v(xdut.xcell_r3_c0_q)={vdd} v(xdut.xcell_r3_c0_qb)=0 v(xdut.xcell_r3_c1_q)=0 v(xdut.xcell_r3_c1_qb)={vdd} v(xdut.xcell_r3_c2_q)={vdd} v(xdut.xcell_r3_c2_qb)=0 v(xdut.xcell_r3_c3_q)=0 v(xdut.xcell_r3_c3_qb)={vdd} v(xdut.xcell_r3_c4_q)={vdd} v(xdut.xcell_r3_c4_qb)=0 v(xdut.xcell_r3_c5_q)=0 v(xdut.xcell_r3_c5_qb)={vdd} v(xdut.xcell_r3_c6_q)={vdd} v(xdut.xcell_r3_c6_qb)=0 v(xdut.xcell_r3_c7_q)=0 v(xdut.xcell_r3_c7_qb)={vdd}
+ v(xdut.xcell_r3_c8_q)={vdd} v(xdut.xcell_r3_c8_qb)=0 v(xdut.xcell_r3_c9_q)=0 v(xdut.xcell_r3_c9_qb)={vdd} v(xdut.xcell_r3_c10_q)={vdd} v(xdut.xcell_r3_c10_qb)=0 v(xdut.xcell_r3_c11_q)=0 v(xdut.xcell_r3_c11_qb)={vdd} v(xdut.xcell_r3_c12_q)={vdd} v(xdut.xcell_r3_c12_qb)=0 v(xdut.xcell_r3_c13_q)=0 v(xdut.xcell_r3_c13_qb)={vdd} v(xdut.xcell_r3_c14_q)={vdd} v(xdut.xcell_r3_c14_qb)=0 v(xdut.xcell_r3_c15_q)=0 v(xdut.xcell_r3_c15_qb)={vdd}
.ic v(xdut.xcell_r4_c0_q)=0 v(xdut.xcell_r4_c0_qb)={vdd} v(xdut.xcell_r4_c1_q)={vdd} v(xdut.xcell_r4_c1_qb)=0 v(xdut.xcell_r4_c2_q)=0 v(xdut.xcell_r4_c2_qb)={vdd} v(xdut.xcell_r4_c3_q)={vdd} v(xdut.xcell_r4_c3_qb)=0 v(xdut.xcell_r4_c4_q)=0 v(xdut.xcell_r4_c4_qb)={vdd} v(xdut.xcell_r4_c5_q)={vdd} v(xdut.xcell_r4_c5_qb)=0 v(xdut.xcell_r4_c6_q)=0 v(xdut.xcell_r4_c6_qb)={vdd} v(xdut.xcell_r4_c7_q)={vdd} v(xdut.xcell_r4_c7_qb)=0
+ v(xdut.xcell_r4_c8_q)=0 v(xdut.xcell_r4_c8_qb)={vdd} v(xdut.xcell_r4_c9_q)={vdd} v(xdut.xcell_r4_c9_qb)=0 v(xdut.xcell_r4_c10_q)=0 v(xdut.xcell_r4_c10_qb)={vdd} v(xdut.xcell_r4_c11_q)={vdd} v(xdut.xcell_r4_c11_qb)=0 v(xdut.xcell_r4_c12_q)=0 v(xdut.xcell_r4_c12_qb)={vdd} v(xdut.xcell_r4_c13_q)={vdd} v(xdut.xcell_r4_c13_qb)=0 v(xdut.xcell_r4_c14_q)=0 v(xdut.xcell_r4_c14_qb)={vdd} v(xdut.xcell_r4_c15_q)={vdd} v(xdut.xcell_r4_c15_qb)=0
.ic v(xdut.xcell_r5_c0_q)={vdd} v(xdut.xcell_r5_c0_qb)=0 v(xdut.xcell_r5_c1_q)=0 v(xdut.xcell_r5_c1_qb)={vdd} v(xdut.xcell_r5_c2_q)={vdd} v(xdut.xcell_r5_c2_qb)=0 v(xdut.xcell_r5_c3_q)=0 v(xdut.xcell_r5_c3_qb)={vdd} v(xdut.xcell_r5_c4_q)={vdd} v(xdut.xcell_r5_c4_qb)=0 v(xdut.xcell_r5_c5_q)=0 v(xdut.xcell_r5_c5_qb)={vdd} v(xdut.xcell_r5_c6_q)={vdd} v(xdut.xcell_r5_c6_qb)=0 v(xdut.xcell_r5_c7_q)=0 v(xdut.xcell_r5_c7_qb)={vdd}
+ v(xdut.xcell_r5_c8_q)={vdd} v(xdut.xcell_r5_c8_qb)=0 v(xdut.xcell_r5_c9_q)=0 v(xdut.xcell_r5_c9_qb)={vdd} v(xdut.xcell_r5_c10_q)={vdd} v(xdut.xcell_r5_c10_qb)=0 v(xdut.xcell_r5_c11_q)=0 v(xdut.xcell_r5_c11_qb)={vdd} v(xdut.xcell_r5_c12_q)={vdd} v(xdut.xcell_r5_c12_qb)=0 v(xdut.xcell_r5_c13_q)=0 v(xdut.xcell_r5_c13_qb)={vdd} v(xdut.xcell_r5_c14_q)={vdd} v(xdut.xcell_r5_c14_qb)=0 v(xdut.xcell_r5_c15_q)=0 v(xdut.xcell_r5_c15_qb)={vdd}
.ic v(xdut.xcell_r6_c0_q)=0 v(xdut.xcell_r6_c0_qb)={vdd} v(xdut.xcell_r6_c1_q)={vdd} v(xdut.xcell_r6_c1_qb)=0 v(xdut.xcell_r6_c2_q)=0 v(xdut.xcell_r6_c2_qb)={vdd} v(xdut.xcell_r6_c3_q)={vdd} v(xdut.xcell_r6_c3_qb)=0 v(xdut.xcell_r6_c4_q)=0 v(xdut.xcell_r6_c4_qb)={vdd} v(xdut.xcell_r6_c5_q)={vdd} v(xdut.xcell_r6_c5_qb)=0 v(xdut.xcell_r6_c6_q)=0 v(xdut.xcell_r6_c6_qb)={vdd} v(xdut.xcell_r6_c7_q)={vdd} v(xdut.xcell_r6_c7_qb)=0
+ v(xdut.xcell_r6_c8_q)=0 v(xdut.xcell_r6_c8_qb)={vdd} v(xdut.xcell_r6_c9_q)={vdd} v(xdut.xcell_r6_c9_qb)=0 v(xdut.xcell_r6_c10_q)=0 v(xdut.xcell_r6_c10_qb)={vdd} v(xdut.xcell_r6_c11_q)={vdd} v(xdut.xcell_r6_c11_qb)=0 v(xdut.xcell_r6_c12_q)=0 v(xdut.xcell_r6_c12_qb)={vdd} v(xdut.xcell_r6_c13_q)={vdd} v(xdut.xcell_r6_c13_qb)=0 v(xdut.xcell_r6_c14_q)=0 v(xdut.xcell_r6_c14_qb)={vdd} v(xdut.xcell_r6_c15_q)={vdd} v(xdut.xcell_r6_c15_qb)=0
.ic v(xdut.xcell_r7_c0_q)={vdd} v(xdut.xcell_r7_c0_qb)=0 v(xdut.xcell_r7_c1_q)=0 v(xdut.xcell_r7_c1_qb)={vdd} v(xdut.xcell_r7_c2_q)={vdd} v(xdut.xcell_r7_c2_qb)=0 v(xdut.xcell_r7_c3_q)=0 v(xdut.xcell_r7_c3_qb)={vdd} v(xdut.xcell_r7_c4_q)={vdd} v(xdut.xcell_r7_c4_qb)=0 v(xdut.xcell_r7_c5_q)=0 v(xdut.xcell_r7_c5_qb)={vdd} v(xdut.xcell_r7_c6_q)={vdd} v(xdut.xcell_r7_c6_qb)=0 v(xdut.xcell_r7_c7_q)=0 v(xdut.xcell_r7_c7_qb)={vdd}
+ v(xdut.xcell_r7_c8_q)={vdd} v(xdut.xcell_r7_c8_qb)=0 v(xdut.xcell_r7_c9_q)=0 v(xdut.xcell_r7_c9_qb)={vdd} v(xdut.xcell_r7_c10_q)={vdd} v(xdut.xcell_r7_c10_qb)=0 v(xdut.xcell_r7_c11_q)=0 v(xdut.xcell_r7_c11_qb)={vdd} v(xdut.xcell_r7_c12_q)={vdd} v(xdut.xcell_r7_c12_qb)=0 v(xdut.xcell_r7_c13_q)=0 v(xdut.xcell_r7_c13_qb)={vdd} v(xdut.xcell_r7_c14_q)={vdd} v(xdut.xcell_r7_c14_qb)=0 v(xdut.xcell_r7_c15_q)=0 v(xdut.xcell_r7_c15_qb)={vdd}
.ic v(xdut.xcell_r8_c0_q)=0 v(xdut.xcell_r8_c0_qb)={vdd} v(xdut.xcell_r8_c1_q)={vdd} v(xdut.xcell_r8_c1_qb)=0 v(xdut.xcell_r8_c2_q)=0 v(xdut.xcell_r8_c2_qb)={vdd} v(xdut.xcell_r8_c3_q)={vdd} v(xdut.xcell_r8_c3_qb)=0 v(xdut.xcell_r8_c4_q)=0 v(xdut.xcell_r8_c4_qb)={vdd} v(xdut.xcell_r8_c5_q)={vdd} v(xdut.xcell_r8_c5_qb)=0 v(xdut.xcell_r8_c6_q)=0 v(xdut.xcell_r8_c6_qb)={vdd} v(xdut.xcell_r8_c7_q)={vdd} v(xdut.xcell_r8_c7_qb)=0
+ v(xdut.xcell_r8_c8_q)=0 v(xdut.xcell_r8_c8_qb)={vdd} v(xdut.xcell_r8_c9_q)={vdd} v(xdut.xcell_r8_c9_qb)=0 v(xdut.xcell_r8_c10_q)=0 v(xdut.xcell_r8_c10_qb)={vdd} v(xdut.xcell_r8_c11_q)={vdd} v(xdut.xcell_r8_c11_qb)=0 v(xdut.xcell_r8_c12_q)=0 v(xdut.xcell_r8_c12_qb)={vdd} v(xdut.xcell_r8_c13_q)={vdd} v(xdut.xcell_r8_c13_qb)=0 v(xdut.xcell_r8_c14_q)=0 v(xdut.xcell_r8_c14_qb)={vdd} v(xdut.xcell_r8_c15_q)={vdd} v(xdut.xcell_r8_c15_qb)=0
.ic v(xdut.xcell_r9_c0_q)={vdd} v(xdut.xcell_r9_c0_qb)=0 v(xdut.xcell_r9_c1_q)=0 v(xdut.xcell_r9_c1_qb)={vdd} v(xdut.xcell_r9_c2_q)={vdd} v(xdut.xcell_r9_c2_qb)=0 v(xdut.xcell_r9_c3_q)=0 v(xdut.xcell_r9_c3_qb)={vdd} v(xdut.xcell_r9_c4_q)={vdd} v(xdut.xcell_r9_c4_qb)=0 v(xdut.xcell_r9_c5_q)=0 v(xdut.xcell_r9_c5_qb)={vdd} v(xdut.xcell_r9_c6_q)={vdd} v(xdut.xcell_r9_c6_qb)=0 v(xdut.xcell_r9_c7_q)=0 v(xdut.xcell_r9_c7_qb)={vdd}
+ v(xdut.xcell_r9_c8_q)={vdd} v(xdut.xcell_r9_c8_qb)=0 v(xdut.xcell_r9_c9_q)=0 v(xdut.xcell_r9_c9_qb)={vdd} v(xdut.xcell_r9_c10_q)={vdd} v(xdut.xcell_r9_c10_qb)=0 v(xdut.xcell_r9_c11_q)=0 v(xdut.xcell_r9_c11_qb)={vdd} v(xdut.xcell_r9_c12_q)={vdd} v(xdut.xcell_r9_c12_qb)=0 v(xdut.xcell_r9_c13_q)=0 v(xdut.xcell_r9_c13_qb)={vdd} v(xdut.xcell_r9_c14_q)={vdd} v(xdut.xcell_r9_c14_qb)=0 v(xdut.xcell_r9_c15_q)=0 v(xdut.xcell_r9_c15_qb)={vdd}
.ic v(xdut.xcell_r10_c0_q)=0 v(xdut.xcell_r10_c0_qb)={vdd} v(xdut.xcell_r10_c1_q)={vdd} v(xdut.xcell_r10_c1_qb)=0 v(xdut.xcell_r10_c2_q)=0 v(xdut.xcell_r10_c2_qb)={vdd} v(xdut.xcell_r10_c3_q)={vdd} v(xdut.xcell_r10_c3_qb)=0 v(xdut.xcell_r10_c4_q)=0 v(xdut.xcell_r10_c4_qb)={vdd} v(xdut.xcell_r10_c5_q)={vdd} v(xdut.xcell_r10_c5_qb)=0 v(xdut.xcell_r10_c6_q)=0 v(xdut.xcell_r10_c6_qb)={vdd} v(xdut.xcell_r10_c7_q)={vdd} v(xdut.xcell_r10_c7_qb)=0
+ v(xdut.xcell_r10_c8_q)=0 v(xdut.xcell_r10_c8_qb)={vdd} v(xdut.xcell_r10_c9_q)={vdd} v(xdut.xcell_r10_c9_qb)=0 v(xdut.xcell_r10_c10_q)=0 v(xdut.xcell_r10_c10_qb)={vdd} v(xdut.xcell_r10_c11_q)={vdd} v(xdut.xcell_r10_c11_qb)=0 v(xdut.xcell_r10_c12_q)=0 v(xdut.xcell_r10_c12_qb)={vdd} v(xdut.xcell_r10_c13_q)={vdd} v(xdut.xcell_r10_c13_qb)=0 v(xdut.xcell_r10_c14_q)=0 v(xdut.xcell_r10_c14_qb)={vdd} v(xdut.xcell_r10_c15_q)={vdd} v(xdut.xcell_r10_c15_qb)=0
.ic v(xdut.xcell_r11_c0_q)={vdd} v(xdut.xcell_r11_c0_qb)=0 v(xdut.xcell_r11_c1_q)=0 v(xdut.xcell_r11_c1_qb)={vdd} v(xdut.xcell_r11_c2_q)={vdd} v(xdut.xcell_r11_c2_qb)=0 v(xdut.xcell_r11_c3_q)=0 v(xdut.xcell_r11_c3_qb)={vdd} v(xdut.xcell_r11_c4_q)={vdd} v(xdut.xcell_r11_c4_qb)=0 v(xdut.xcell_r11_c5_q)=0 v(xdut.xcell_r11_c5_qb)={vdd} v(xdut.xcell_r11_c6_q)={vdd} v(xdut.xcell_r11_c6_qb)=0 v(xdut.xcell_r11_c7_q)=0 v(xdut.xcell_r11_c7_qb)={vdd}
+ v(xdut.xcell_r11_c8_q)={vdd} v(xdut.xcell_r11_c8_qb)=0 v(xdut.xcell_r11_c9_q)=0 v(xdut.xcell_r11_c9_qb)={vdd} v(xdut.xcell_r11_c10_q)={vdd} v(xdut.xcell_r11_c10_qb)=0 v(xdut.xcell_r11_c11_q)=0 v(xdut.xcell_r11_c11_qb)={vdd} v(xdut.xcell_r11_c12_q)={vdd} v(xdut.xcell_r11_c12_qb)=0 v(xdut.xcell_r11_c13_q)=0 v(xdut.xcell_r11_c13_qb)={vdd} v(xdut.xcell_r11_c14_q)={vdd} v(xdut.xcell_r11_c14_qb)=0 v(xdut.xcell_r11_c15_q)=0 v(xdut.xcell_r11_c15_qb)={vdd}
.ic v(xdut.xcell_r12_c0_q)=0 v(xdut.xcell_r12_c0_qb)={vdd} v(xdut.xcell_r12_c1_q)={vdd} v(xdut.xcell_r12_c1_qb)=0 v(xdut.xcell_r12_c2_q)=0 v(xdut.xcell_r12_c2_qb)={vdd} v(xdut.xcell_r12_c3_q)={vdd} v(xdut.xcell_r12_c3_qb)=0 v(xdut.xcell_r12_c4_q)=0 v(xdut.xcell_r12_c4_qb)={vdd} v(xdut.xcell_r12_c5_q)={vdd} v(xdut.xcell_r12_c5_qb)=0 v(xdut.xcell_r12_c6_q)=0 v(xdut.xcell_r12_c6_qb)={vdd} v(xdut.xcell_r12_c7_q)={vdd} v(xdut.xcell_r12_c7_qb)=0
+ v(xdut.xcell_r12_c8_q)=0 v(xdut.xcell_r12_c8_qb)={vdd} v(xdut.xcell_r12_c9_q)={vdd} v(xdut.xcell_r12_c9_qb)=0 v(xdut.xcell_r12_c10_q)=0 v(xdut.xcell_r12_c10_qb)={vdd} v(xdut.xcell_r12_c11_q)={vdd} v(xdut.xcell_r12_c11_qb)=0 v(xdut.xcell_r12_c12_q)=0 v(xdut.xcell_r12_c12_qb)={vdd} v(xdut.xcell_r12_c13_q)={vdd} v(xdut.xcell_r12_c13_qb)=0 v(xdut.xcell_r12_c14_q)=0 v(xdut.xcell_r12_c14_qb)={vdd} v(xdut.xcell_r12_c15_q)={vdd} v(xdut.xcell_r12_c15_qb)=0
.ic v(xdut.xcell_r13_c0_q)={vdd} v(xdut.xcell_r13_c0_qb)=0 v(xdut.xcell_r13_c1_q)=0 v(xdut.xcell_r13_c1_qb)={vdd} v(xdut.xcell_r13_c2_q)={vdd} v(xdut.xcell_r13_c2_qb)=0 v(xdut.xcell_r13_c3_q)=0 v(xdut.xcell_r13_c3_qb)={vdd} v(xdut.xcell_r13_c4_q)={vdd} v(xdut.xcell_r13_c4_qb)=0 v(xdut.xcell_r13_c5_q)=0 v(xdut.xcell_r13_c5_qb)={vdd} v(xdut.xcell_r13_c6_q)={vdd} v(xdut.xcell_r13_c6_qb)=0 v(xdut.xcell_r13_c7_q)=0 v(xdut.xcell_r13_c7_qb)={vdd}
+ v(xdut.xcell_r13_c8_q)={vdd} v(xdut.xcell_r13_c8_qb)=0 v(xdut.xcell_r13_c9_q)=0 v(xdut.xcell_r13_c9_qb)={vdd} v(xdut.xcell_r13_c10_q)={vdd} v(xdut.xcell_r13_c10_qb)=0 v(xdut.xcell_r13_c11_q)=0 v(xdut.xcell_r13_c11_qb)={vdd} v(xdut.xcell_r13_c12_q)={vdd} v(xdut.xcell_r13_c12_qb)=0 v(xdut.xcell_r13_c13_q)=0 v(xdut.xcell_r13_c13_qb)={vdd} v(xdut.xcell_r13_c14_q)={vdd} v(xdut.xcell_r13_c14_qb)=0 v(xdut.xcell_r13_c15_q)=0 v(xdut.xcell_r13_c15_qb)={vdd}
.ic v(xdut.xcell_r14_c0_q)=0 v(xdut.xcell_r14_c0_qb)={vdd} v(xdut.xcell_r14_c1_q)={vdd} v(xdut.xcell_r14_c1_qb)=0 v(xdut.xcell_r14_c2_q)=0 v(xdut.xcell_r14_c2_qb)={vdd} v(xdut.xcell_r14_c3_q)={vdd} v(xdut.xcell_r14_c3_qb)=0 v(xdut.xcell_r14_c4_q)=0 v(xdut.xcell_r14_c4_qb)={vdd} v(xdut.xcell_r14_c5_q)={vdd} v(xdut.xcell_r14_c5_qb)=0 v(xdut.xcell_r14_c6_q)=0 v(xdut.xcell_r14_c6_qb)={vdd} v(xdut.xcell_r14_c7_q)={vdd} v(xdut.xcell_r14_c7_qb)=0
+ v(xdut.xcell_r14_c8_q)=0 v(xdut.xcell_r14_c8_qb)={vdd} v(xdut.xcell_r14_c9_q)={vdd} v(xdut.xcell_r14_c9_qb)=0 v(xdut.xcell_r14_c10_q)=0 v(xdut.xcell_r14_c10_qb)={vdd} v(xdut.xcell_r14_c11_q)={vdd} v(xdut.xcell_r14_c11_qb)=0 v(xdut.xcell_r14_c12_q)=0 v(xdut.xcell_r14_c12_qb)={vdd} v(xdut.xcell_r14_c13_q)={vdd} v(xdut.xcell_r14_c13_qb)=0 v(xdut.xcell_r14_c14_q)=0 v(xdut.xcell_r14_c14_qb)={vdd} v(xdut.xcell_r14_c15_q)={vdd} v(xdut.xcell_r14_c15_qb)=0
.ic v(xdut.xcell_r15_c0_q)={vdd} v(xdut.xcell_r15_c0_qb)=0 v(xdut.xcell_r15_c1_q)=0 v(xdut.xcell_r15_c1_qb)={vdd} v(xdut.xcell_r15_c2_q)={vdd} v(xdut.xcell_r15_c2_qb)=0 v(xdut.xcell_r15_c3_q)=0 v(xdut.xcell_r15_c3_qb)={vdd} v(xdut.xcell_r15_c4_q)={vdd} v(xdut.xcell_r15_c4_qb)=0 v(xdut.xcell_r15_c5_q)=0 v(xdut.xcell_r15_c5_qb)={vdd} v(xdut.xcell_r15_c6_q)={vdd} v(xdut.xcell_r15_c6_qb)=0 v(xdut.xcell_r15_c7_q)=0 v(xdut.xcell_r15_c7_qb)={vdd}
+ v(xdut.xcell_r15_c8_q)={vdd} v(xdut.xcell_r15_c8_qb)=0 v(xdut.xcell_r15_c9_q)=0 v(xdut.xcell_r15_c9_qb)={vdd} v(xdut.xcell_r15_c10_q)={vdd} v(xdut.xcell_r15_c10_qb)=0 v(xdut.xcell_r15_c11_q)=0 v(xdut.xcell_r15_c11_qb)={vdd} v(xdut.xcell_r15_c12_q)={vdd} v(xdut.xcell_r15_c12_qb)=0 v(xdut.xcell_r15_c13_q)=0 v(xdut.xcell_r15_c13_qb)={vdd} v(xdut.xcell_r15_c14_q)={vdd} v(xdut.xcell_r15_c14_qb)=0 v(xdut.xcell_r15_c15_q)=0 v(xdut.xcell_r15_c15_qb)={vdd}

* dummy row, stored 1 as its bitline pins hold it
.ic v(xdut.xdummy_c0_q)={vdd} v(xdut.xdummy_c0_qb)=0 v(xdut.xdummy_c1_q)={vdd} v(xdut.xdummy_c1_qb)=0 v(xdut.xdummy_c2_q)={vdd} v(xdut.xdummy_c2_qb)=0 v(xdut.xdummy_c3_q)={vdd} v(xdut.xdummy_c3_qb)=0 v(xdut.xdummy_c4_q)={vdd} v(xdut.xdummy_c4_qb)=0 v(xdut.xdummy_c5_q)={vdd} v(xdut.xdummy_c5_qb)=0 v(xdut.xdummy_c6_q)={vdd} v(xdut.xdummy_c6_qb)=0 v(xdut.xdummy_c7_q)={vdd} v(xdut.xdummy_c7_qb)=0
+ v(xdut.xdummy_c8_q)={vdd} v(xdut.xdummy_c8_qb)=0 v(xdut.xdummy_c9_q)={vdd} v(xdut.xdummy_c9_qb)=0 v(xdut.xdummy_c10_q)={vdd} v(xdut.xdummy_c10_qb)=0 v(xdut.xdummy_c11_q)={vdd} v(xdut.xdummy_c11_qb)=0 v(xdut.xdummy_c12_q)={vdd} v(xdut.xdummy_c12_qb)=0 v(xdut.xdummy_c13_q)={vdd} v(xdut.xdummy_c13_qb)=0 v(xdut.xdummy_c14_q)={vdd} v(xdut.xdummy_c14_qb)=0 v(xdut.xdummy_c15_q)={vdd} v(xdut.xdummy_c15_qb)=0

* replica bits, stored 0 against their qb tied to VDD
.ic v(xdut.xreplica_r0_q)=0 v(xdut.xreplica_r1_q)=0 v(xdut.xreplica_r2_q)=0 v(xdut.xreplica_r3_q)=0 v(xdut.xreplica_r4_q)=0 v(xdut.xreplica_r5_q)=0 v(xdut.xreplica_r6_q)=0 v(xdut.xreplica_r7_q)=0 v(xdut.xreplica_r8_q)=0 v(xdut.xreplica_r9_q)=0 v(xdut.xreplica_r10_q)=0 v(xdut.xreplica_r11_q)=0 v(xdut.xreplica_r12_q)=0 v(xdut.xreplica_r13_q)=0 v(xdut.xreplica_r14_q)=0 v(xdut.xreplica_r15_q)=0

.csparam rail={vdd}

* solver floors
* Lower gmin and abstol as the sleep decks do, because the default gmin puts about 2 pA across
* each junction at 1.98 V, as much as a cell device's true leakage at ff and 85 C.
.options gmin=1e-15 abstol=1e-14

.control
set num_threads=1
tran 1n 200n 0 1n

* average array current over the second half
let array_current = 1
meas tran array_current avg i(vdd_array) from=100n to=200n
if array_current >= 0
  echo no array supply current was measured
  quit 1
end

* every cell still on its stored rail
let misplaced = 0
let last = length(time) - 1
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let stored = ($row + $col) - 2 * floor(($row + $col) / 2)
    let level = v(xdut.xcell_r{$row}_c{$col}_q)[last] / $&rail
    if (stored = 1 & level < 0.8) | (stored = 0 & level > 0.2)
      echo cell r$row c$col has left its stored level
      let misplaced = misplaced + 1
    end
  end
end
if misplaced > 0
  quit 1
end

let array_idd = -1e9 * array_current
echo array_idd_na = $&array_idd

* bitline leakage through the access devices, drawn from the precharge supply
let periph_current = 1
meas tran periph_current avg i(vdd_periph) from=100n to=200n
if periph_current >= 0
  echo no precharge supply current was measured
  quit 1
end
let bitline_idd = -1e9 * periph_current
echo bitline_idd_na = $&bitline_idd

* whole standby current of the array
let idd = array_idd + bitline_idd
echo idd_na = $&idd
.endc

.end
