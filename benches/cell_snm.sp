* icemargin cell read butterfly

* read condition
vdd vdd 0 {vdd}
vbl bl_drive 0 {vdd}
rbl bl_drive bl 100
vblb blb_drive 0 {vdd}
rblb blb_drive blb 100
vwl wl_drive 0 {vdd}
rwl wl_drive wl 100

* cell under test
xdut bl blb wl vdd 0 0 icemargin_cell

* forcing sources on the storage nodes
* The forcing resistors reach the nodes inside the one instance, so both curves see the same mismatch draw.
vforce_q force_q 0 0
rforce_q force_q xdut.q 1e-3
vforce_qb force_qb 0 0
rforce_qb force_qb xdut.qb 1e12

.csparam sweep_top={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep q, read qb
dc vforce_q 0 $&sweep_top 0.002
wrdata butterfly_force_q.txt v(xdut.q) v(xdut.qb)

* open q, sweep qb, read q
alter rforce_q 1e12
alter rforce_qb 1e-3
dc vforce_qb 0 $&sweep_top 0.002
wrdata butterfly_force_qb.txt v(xdut.q) v(xdut.qb)
.endc

.end
