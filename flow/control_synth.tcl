# icemargin control synthesis

yosys -import

# abc can hang on a long temporary path
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# output folder, build/control unless CONTROL_BUILD_DIR names another
if { [info exists ::env(CONTROL_BUILD_DIR)] && $::env(CONTROL_BUILD_DIR) ne "" } {
    set out_dir $::env(CONTROL_BUILD_DIR)
} else {
    set out_dir build/control
}
file mkdir $out_dir

# read the kit cells and the RTL
read_liberty -lib $liberty
read_slang rtl/icemargin_control.sv --top icemargin_control
hierarchy -check -top icemargin_control

# map onto sky130_fd_sc_hd
synth -top icemargin_control -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty

# Tie constants to a conb_1, because the placer and router take a bare constant
# net for a power net.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# check and write
check -assert
stat -liberty $liberty
write_json $out_dir/icemargin_control.json
write_verilog -noattr $out_dir/icemargin_control_synth.v
