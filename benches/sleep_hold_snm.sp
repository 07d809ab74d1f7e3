* icemargin hold SNM in sleep

* supplies
vdd vdd 0 {vdd}
vpch pch_n 0 {vdd}
vsleep_n sleep_n 0 0

* one column slice of the array in sleep, wordlines at VSS
* A slice holds a column's 16 cells, one dummy-row cell and one replica bit, which is 1/16 of the
* array's 288 cells, with one footer slice, so it sets the same VSSA as the whole array.
* At -40 C only tens of femtoamps reach VSSA and the solved bias depends on its starting guess.
* From 0.4 V it lands at 685 mV at fs_1v62_m40 against 412 mV for the whole array, on the side that costs hold SNM.
xdut vdd vdd 0 vdd vssa_dut 0 icemargin_cell
xcell_r1 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r2 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r3 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r4 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r5 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r6 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r7 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r8 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r9 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r10 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r11 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r12 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r13 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r14 bl blb 0 vdd vssa 0 icemargin_cell
xcell_r15 bl blb 0 vdd vssa 0 icemargin_cell
xdummy vdd 0 0 vdd vssa 0 icemargin_cell
xreplica rbl vdd 0 vdd vssa 0 icemargin_cell
vreplica_tie vdd xreplica.qb 0
xprecharge bl blb pch_n vdd icemargin_precharge
vrbl rbl 0 {vdd}
xfooter vssa sleep_n 0 icemargin_footer

* stored states, alternating down the column; the replica bit holds 0 against its tied qb
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}
.nodeset v(xcell_r1.q)={vdd} v(xcell_r1.qb)=0 v(xcell_r2.q)=0 v(xcell_r2.qb)={vdd} v(xcell_r3.q)={vdd} v(xcell_r3.qb)=0
.nodeset v(xcell_r4.q)=0 v(xcell_r4.qb)={vdd} v(xcell_r5.q)={vdd} v(xcell_r5.qb)=0 v(xcell_r6.q)=0 v(xcell_r6.qb)={vdd}
.nodeset v(xcell_r7.q)={vdd} v(xcell_r7.qb)=0 v(xcell_r8.q)=0 v(xcell_r8.qb)={vdd} v(xcell_r9.q)={vdd} v(xcell_r9.qb)=0
.nodeset v(xcell_r10.q)=0 v(xcell_r10.qb)={vdd} v(xcell_r11.q)={vdd} v(xcell_r11.qb)=0 v(xcell_r12.q)=0 v(xcell_r12.qb)={vdd}
.nodeset v(xcell_r13.q)={vdd} v(xcell_r13.qb)=0 v(xcell_r14.q)=0 v(xcell_r14.qb)={vdd} v(xcell_r15.q)={vdd} v(xcell_r15.qb)=0
.nodeset v(xdummy.q)={vdd} v(xdummy.qb)=0 v(xreplica.q)=0 v(bl)={vdd} v(blb)={vdd} v(vssa)=0.4

* The cell under test shares VSSA with the slice while the bias is solved, and is then moved onto a
* source held at that bias. Forcing a storage node through mid-rail draws microamps into VSSA, which
* the sleeping footer would answer with a false rise.
rshare vssa_dut vssa 1e-3
vhold hold 0 0
rhold hold vssa_dut 1e18

* forcing sources on the storage nodes, open while the bias is solved
vforce_q force_q 0 0
rforce_q force_q xdut.q 1e18
vforce_qb force_qb 0 0
rforce_qb force_qb xdut.qb 1e18

* Default gmin puts about 2 pA across every junction at 1.98 V, as much as a cell device's own leakage.
.options gmin=1e-15 abstol=1e-14

.csparam sweep_top={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* solve the slice in sleep
op
let bias = v(vssa)
let bias_mv = 1e3 * bias
echo vssa_mv = $&bias_mv
alter vhold dc = $&bias
alter rhold 1e-3
alter rshare 1e18

* The butterfly draws microamps, so the default floors serve it and converge faster.
option gmin=1e-12 abstol=1e-12

* sweep q, read qb
alter rforce_q 1e-3
alter rforce_qb 1e12
dc vforce_q 0 $&sweep_top 0.01
wrdata butterfly_force_q.txt v(xdut.q) v(xdut.qb)

* open q, sweep qb, read q
alter rforce_q 1e12
alter rforce_qb 1e-3
dc vforce_qb 0 $&sweep_top 0.01
wrdata butterfly_force_qb.txt v(xdut.q) v(xdut.qb)
.endc

.end
