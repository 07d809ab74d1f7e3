# icemargin control flow settings

export DESIGN_NAME = icemargin_control
export DESIGN_NICKNAME = icemargin_control
export PLATFORM = sky130hd

# Place the Yosys netlist that the macro simulates, not a second synthesis.
export SYNTH_NETLIST_FILES = $(CONTROL_NETLIST)
export SDC_FILE = $(CONTROL_FLOW_DIR)/icemargin_control.sdc
export CONTROL_SDC = $(CONTROL_FLOW_DIR)/icemargin_control.sdc

# slow and fast corners
# The slow corner lies below the macro's 1.62 V and above its 85 C, and the
# fast one at its 1.98 V edge and -40 C, as near as the kit's Liberty goes.
CONTROL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CONTROL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CONTROL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.45

# sequencing cells
export PRE_FLOORPLAN_TCL = $(CONTROL_FLOW_DIR)/dont_touch.tcl

# ports
# The block's ports meet the decoder, column and sense blocks inside the macro,
# not pads, so they get no port buffers. The stock buffer_ports picked
# clkdlybuf4s15_1, whose delay on RA and WD would have put them behind WLEN.
export DONT_BUFFER_PORTS = 1

# repair
# Repair hold to zero slack, not beyond. The inputs keep only about 0.1 ns of
# hold slack at the slow corner, so a 0.1 ns margin still put delay cells on them.
export HOLD_SLACK_MARGIN = 0
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1

# clock
# The clock gets no tree, so the CLK port drives all 18 register clock pins as
# one net. A tree's insertion delay at the slow corner exceeded the 0.5 ns input
# hold, and the tree and the delay cells that it forced on the inputs switched
# every cycle.
export PRE_CTS_TCL = $(CONTROL_FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(CONTROL_FLOW_DIR)/post_cts.tcl

# routing
export OR_SEED = 7
export NUM_CORES = 2
