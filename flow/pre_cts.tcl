# icemargin control clock tree opening

# Free the SEL register for the clock tree builder, which must connect its CLK
# pin to a tree buffer, and for the hold buffer on A[0] ahead of its D pin.
# post_cts.tcl marks it again once the repair is done.
unset_dont_touch [get_cells u_sel]
