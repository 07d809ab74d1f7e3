* control netlist excerpt, typed in: two flip-flops, a buffer and a wire
.subckt icemargin_control CLK RST_N SLEEP VDD VSS
x19 CLK net RST_N VSS VSS VDD VDD reset_sync_0 sky130_fd_sc_hd__dfrtp_1
x21 CLK net16 RST_N VSS VSS VDD VDD sleep_q sky130_fd_sc_hd__dfrtp_1
xhold17 SLEEP VSS VSS VDD VDD net16 sky130_fd_sc_hd__dlygate4sd3_1
cwire_sleep_q sleep_q VSS 3.5f
.ends
