* icemargin replica timing
.subckt icemargin_replica RBL PCH_N TRIM0 TRIM1 TRIM2 TAP LAST VDD VSS

* replica bitline precharge
xpre_rbl RBL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ same device as a bitline pull-up, so RBL recovers like a bitline

* detector
* Every PMOS that is off with the supply across it while idle is pfet_01v8_hvt. A minimum-length
* pfet_01v8 leaks about 52 nA a micron there at ff, 1.98 V and 85 C, and pfet_01v8_hvt about 66 pA.
xdet_p fire RBL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58 $ strong pull-up puts the trip well above VDD/2
xdet_n fire RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 1
xs1a_p s1m fire VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ long channel sets the stage delay, which is one code step
xs1a_n s1m fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs1b_p tap1 s1m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06 $ drives the next stage and one mux input
xs1b_n tap1 s1m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 2
xs2a_p s2m tap1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs2a_n s2m tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs2b_p tap2 s2m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
xs2b_n tap2 s2m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 3
xs3a_p s3m tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs3a_n s3m tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs3b_p tap3 s3m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
xs3b_n tap3 s3m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 4
xs4a_p s4m tap3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs4a_n s4m tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs4b_p tap4 s4m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
xs4b_n tap4 s4m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 5
xs5a_p s5m tap4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs5a_n s5m tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs5b_p tap5 s5m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
xs5b_n tap5 s5m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 6
xs6a_p s6m tap5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs6a_n s6m tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs6b_p tap6 s6m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
xs6b_n tap6 s6m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 7
xs7a_p s7m tap6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs7a_n s7m tap6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs7b_p tap7 s7m VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
xs7b_n tap7 s7m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* trim complements
xtrim0_p trim0_n TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtrim0_n trim0_n TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtrim1_p trim1_n TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtrim1_n trim1_n TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtrim2_p trim2_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtrim2_n trim2_n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* tap 0 select
xsel0_pa sel0_n trim0_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ static decode of TRIM, minimum size
xsel0_pb sel0_n trim1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel0_pc sel0_n trim2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel0_na sel0_n trim0_n sel0_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel0_nb sel0_s1 trim1_n sel0_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel0_nc sel0_s2 trim2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel0_inv_p sel0 sel0_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel0_inv_n sel0 sel0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
* Tap 0 reaches the TAP gate through its own NAND, away from the clocked inverters of taps 1 to 7,
* so code 0 passes two gates after the detector, as every other code does after its tap. Taps 1 to 3
* and 4 to 7 share two lighter nodes in place of one, which keeps the step from code 0 to code 1
* within about 0.05 ns of the others at ss.
xgate0_pa fire_n fire VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xgate0_pb fire_n sel0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xgate0_na fire_n fire gate0_m VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.227 pd=3.9 ps=1.95 $ series pair, four times the minimum width for TAP's wide gate
xgate0_nb gate0_m sel0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.454 pd=1.95 ps=3.9
xkeep_a mux_a_n group_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ holds mux_a_n high while no code from 1 to 3 drives it
xkeep_b mux_b_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ holds mux_b_n high while no code from 4 to 7 drives it
xgroup_a_pa group_a_m TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xgroup_a_pb group_a sel0 group_a_m VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xgroup_a_na group_a TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xgroup_a_nb group_a sel0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* tap 1 select
xsel1_pa sel1_n TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel1_pb sel1_n trim1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel1_pc sel1_n trim2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel1_na sel1_n TRIM0 sel1_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel1_nb sel1_s1 trim1_n sel1_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel1_nc sel1_s2 trim2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel1_inv_p sel1 sel1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel1_inv_n sel1 sel1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmux1_pd mux1_p tap1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.113 as=0.227 pd=1.11 ps=2.22
xmux1_pe mux_a_n sel1_n mux1_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.113 pd=2.22 ps=1.11
xmux1_ne mux_a_n sel1 mux1_m VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.227 pd=3.9 ps=1.95 $ series pair, matched to the tap 0 gate
xmux1_nd mux1_m tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.454 pd=1.95 ps=3.9

* tap 2 select
xsel2_pa sel2_n trim0_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel2_pb sel2_n TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel2_pc sel2_n trim2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel2_na sel2_n trim0_n sel2_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel2_nb sel2_s1 TRIM1 sel2_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel2_nc sel2_s2 trim2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel2_inv_p sel2 sel2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel2_inv_n sel2 sel2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmux2_pd mux2_p tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.113 as=0.227 pd=1.11 ps=2.22
xmux2_pe mux_a_n sel2_n mux2_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.113 pd=2.22 ps=1.11
xmux2_ne mux_a_n sel2 mux2_m VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.227 pd=3.9 ps=1.95
xmux2_nd mux2_m tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.454 pd=1.95 ps=3.9

* tap 3 select
xsel3_pa sel3_n TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel3_pb sel3_n TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel3_pc sel3_n trim2_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel3_na sel3_n TRIM0 sel3_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel3_nb sel3_s1 TRIM1 sel3_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel3_nc sel3_s2 trim2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel3_inv_p sel3 sel3_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel3_inv_n sel3 sel3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmux3_pd mux3_p tap3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.113 as=0.227 pd=1.11 ps=2.22
xmux3_pe mux_a_n sel3_n mux3_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.113 pd=2.22 ps=1.11
xmux3_ne mux_a_n sel3 mux3_m VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.227 pd=3.9 ps=1.95
xmux3_nd mux3_m tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.454 pd=1.95 ps=3.9

* tap 4 select
xsel4_pa sel4_n trim0_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel4_pb sel4_n trim1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel4_pc sel4_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel4_na sel4_n trim0_n sel4_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel4_nb sel4_s1 trim1_n sel4_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel4_nc sel4_s2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel4_inv_p sel4 sel4_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel4_inv_n sel4 sel4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmux4_pd mux4_p tap4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.113 as=0.227 pd=1.11 ps=2.22
xmux4_pe mux_b_n sel4_n mux4_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.113 pd=2.22 ps=1.11
xmux4_ne mux_b_n sel4 mux4_m VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.227 pd=3.9 ps=1.95
xmux4_nd mux4_m tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.454 pd=1.95 ps=3.9

* tap 5 select
xsel5_pa sel5_n TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel5_pb sel5_n trim1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel5_pc sel5_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel5_na sel5_n TRIM0 sel5_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel5_nb sel5_s1 trim1_n sel5_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel5_nc sel5_s2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel5_inv_p sel5 sel5_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel5_inv_n sel5 sel5_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmux5_pd mux5_p tap5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.113 as=0.227 pd=1.11 ps=2.22
xmux5_pe mux_b_n sel5_n mux5_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.113 pd=2.22 ps=1.11
xmux5_ne mux_b_n sel5 mux5_m VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.227 pd=3.9 ps=1.95
xmux5_nd mux5_m tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.454 pd=1.95 ps=3.9

* tap 6 select
xsel6_pa sel6_n trim0_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel6_pb sel6_n TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel6_pc sel6_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel6_na sel6_n trim0_n sel6_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel6_nb sel6_s1 TRIM1 sel6_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel6_nc sel6_s2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel6_inv_p sel6 sel6_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel6_inv_n sel6 sel6_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmux6_pd mux6_p tap6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.113 as=0.227 pd=1.11 ps=2.22
xmux6_pe mux_b_n sel6_n mux6_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.113 pd=2.22 ps=1.11
xmux6_ne mux_b_n sel6 mux6_m VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.227 pd=3.9 ps=1.95
xmux6_nd mux6_m tap6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.454 pd=1.95 ps=3.9

* tap 7 select
xsel7_pa sel7_n TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel7_pb sel7_n TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel7_pc sel7_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel7_na sel7_n TRIM0 sel7_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel7_nb sel7_s1 TRIM1 sel7_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel7_nc sel7_s2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel7_inv_p sel7 sel7_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsel7_inv_n sel7 sel7_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmux7_pd mux7_p tap7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.113 as=0.227 pd=1.11 ps=2.22
xmux7_pe mux_b_n sel7_n mux7_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.113 pd=2.22 ps=1.11
xmux7_ne mux_b_n sel7 mux7_m VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.227 pd=3.9 ps=1.95
xmux7_nd mux7_m tap7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.454 pd=1.95 ps=3.9

* TAP gate
xtap_pa TAP fire_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.3 l=0.15 ad=1.701 as=1.701 pd=13.14 ps=13.14 $ drives the clear, the wordline gate and the SAE driver
xtap_pb TAP mux_a_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.3 l=0.15 ad=1.701 as=1.701 pd=13.14 ps=13.14 $ matched to xtap_pa, so every code sees the same rise
xtap_pc TAP mux_b_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.3 l=0.15 ad=1.701 as=1.701 pd=13.14 ps=13.14
xtap_na TAP fire_n tap_m1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.227 pd=3.9 ps=1.95
xtap_nb tap_m1 mux_a_n tap_m2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.227 pd=1.95 ps=1.95
xtap_nc tap_m2 mux_b_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.454 pd=1.95 ps=3.9

* last tap buffer
xlasta_p last_n tap7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xlasta_n last_n tap7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xlastb_p LAST last_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58 $ drives the clear in the control logic
xlastb_n LAST last_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

.ends
