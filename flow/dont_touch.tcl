# icemargin control sequencing cells

# Keep the WLEN delay chain, the sequencing gates and the SEL register as the
# RTL places them, with their nets unbuffered, because the access sequence's
# separations are measured on exactly these cells.
set sequencing_cells {
  u_wlen_delay_a u_wlen_delay_b
  u_read_tap u_wlen u_wren u_pch_n u_read u_sleep_n
  u_sel u_sel_drive u_sel_n_drive
}
set sequencing_nets {
  access_q access_mid access_delayed
  read_tap WLEN WREN PCH_N READ SLEEP_N sel_q sel_q_n SEL SEL_N
}

# mark them
foreach name $sequencing_cells {
  set instance [get_cells $name]
  if { [llength $instance] != 1 } {
    error "sequencing cell $name is not in the netlist"
  }
  set_dont_touch $instance
}
foreach name $sequencing_nets {
  set net [get_nets $name]
  if { [llength $net] != 1 } {
    error "sequencing net $name is not in the netlist"
  }
  set_dont_touch $net
}
puts "dont_touch on [llength $sequencing_cells] cells and [llength $sequencing_nets] nets"
