# icemargin control constraints

current_design icemargin_control

# clock
create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty 0.1 [all_clocks]
if { [info exists ::clock_propagated] && $::clock_propagated } {
  set_propagated_clock [all_clocks]
}

# Derate every cell and wire by 5%, late paths up and early paths down.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# bench drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# registered inputs
# The readwrite bench changes A, D, WE and EN 0.5 ns after an edge, and the
# checkerboards half a cycle ahead of the next one, so they arrive between
# 0.5 ns and 10 ns after the launching edge.
set registered_inputs [get_ports {A[*] D[*] WE EN SLEEP}]
set_input_delay -max 10.0 -clock clk $registered_inputs
set_input_delay -min 0.5 -clock clk $registered_inputs

# reset
# RST_N asserts asynchronously and its release passes the two-stage
# synchroniser, whose first stage may go metastable by design.
set_false_path -from [get_ports RST_N]

# self-timed returns
# TAP, LAST and RWL come back from the replica chain and the dummy row with no
# relation to CLK. They clear the access register and gate WLEN and PCH_N, and
# their ordering is held by the separations that the macro benches measure on
# transistors at every corner.
set_false_path -from [get_ports {TAP LAST RWL}]

# write enable into the access clear
# TAP and LAST are low at every edge, so the clear mux holds its output while
# we_q changes after the edge. Without this the hold repair put a delay cell on
# the clear at the fast corner's removal check, and stretched every access.
set_false_path -through [get_nets we_q] \
  -to [get_pins -of_objects [get_nets access_clear_n] -filter "direction == input"]

# analog outputs
# Every output drives the decoder, the column mux, the write drivers, the
# precharge or the sense amplifiers, never a register. Their timing against one
# another is the access sequence, measured on transistors by the macro benches,
# so no output delay is stated. The loads are rough sums of the gate widths that
# each output drives in the schematic, at about 2 fF a micron, with the
# schematic's wire estimates, so that the resizer sees the blocks' slews.
set_false_path -to [all_outputs]
set_load 0.020 [get_ports {RA[*]}]
set_load 0.010 [get_ports {WD[*]}]
set_load 0.060 [get_ports {SEL SEL_N}]
set_load 0.040 [get_ports WLEN]
set_load 0.010 [get_ports READ]
set_load 0.150 [get_ports SLEEP_N]
set_load 0.100 [get_ports WREN]
set_load 0.070 [get_ports PCH_N]
