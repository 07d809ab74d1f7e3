* icemargin cell write trip

* supplies and wordline
vdd vdd 0 {vdd}
vwl wl_drive 0 {vdd}
rwl wl_drive wl 100

* bitline ramps
* Each bitline falls at 0.9 V/us while the other is held at VDD, so the cell flips quasi-statically and
* the bitline voltage at the flip is the trip point. BL writes q to 0 first, then BLB writes it back to 1.
vbl bl_drive 0 pwl(0 {vdd} 100n {vdd} '100n+vdd/0.9e6' 0 2.2u 0 2.4u {vdd})
rbl bl_drive bl 100
vblb blb_drive 0 pwl(0 {vdd} 2.6u {vdd} '2.6u+vdd/0.9e6' 0 4.7u 0)
rblb blb_drive blb 100

* cell under test
xdut bl blb wl vdd 0 0 icemargin_cell
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.csparam half={vdd/2}

.control
set num_threads=1
tran 1n 4.7u 0 1n

* trip points
let trip_bl = -1
let trip_blb = -1
meas tran trip_bl find v(bl) when v(xdut.qb)=$&half rise=1 from=100n to=2.2u
meas tran trip_blb find v(blb) when v(xdut.q)=$&half rise=1 from=2.6u to=4.7u

* stop without a figure if either side never flipped
if trip_bl < 0
  echo cell did not flip from BL
  quit 1
end
if trip_blb < 0
  echo cell did not flip from BLB
  quit 1
end

* report the weaker side
let write_margin = 1000*trip_bl
if trip_blb < trip_bl
  let write_margin = 1000*trip_blb
end
echo write_margin_mv = $&write_margin
.endc

.end
