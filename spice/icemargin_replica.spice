* icemargin replica timing
.subckt icemargin_replica RBL PCH_N TRIM0 TRIM1 TRIM2 TAP LAST VDD VSS

* replica bitline precharge
xpre_rbl RBL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ same device as a bitline pull-up, so RBL recovers like a bitline

* detector
xdet_p fire RBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ weak pull-up puts the trip above VDD/2, so it fires early on RBL
xdet_n fire RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* delay chain, stage 1
xs1a_p s1m fire VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ long channel sets about 0.15 ns a stage at ss
xs1a_n s1m fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs1b_p tap1 s1m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ drives the next stage and one mux input
xs1b_n tap1 s1m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 2
xs2a_p s2m tap1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs2a_n s2m tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs2b_p tap2 s2m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xs2b_n tap2 s2m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 3
xs3a_p s3m tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs3a_n s3m tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs3b_p tap3 s3m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xs3b_n tap3 s3m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 4
xs4a_p s4m tap3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs4a_n s4m tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs4b_p tap4 s4m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xs4b_n tap4 s4m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 5
xs5a_p s5m tap4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs5a_n s5m tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs5b_p tap5 s5m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xs5b_n tap5 s5m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 6
xs6a_p s6m tap5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs6a_n s6m tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs6b_p tap6 s6m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xs6b_n tap6 s6m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* delay chain, stage 7
xs7a_p s7m tap6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs7a_n s7m tap6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs7b_p tap7 s7m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xs7b_n tap7 s7m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* trim complements
xtrim0_p trim0_n TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtrim0_n trim0_n TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtrim1_p trim1_n TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtrim1_n trim1_n TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtrim2_p trim2_n TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtrim2_n trim2_n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* tap mux, first level on TRIM0
xm01_n fire trim0_n mux01 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ the detector output is tap 0
xm01_p fire TRIM0 mux01 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm11_n tap1 TRIM0 mux01 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm11_p tap1 trim0_n mux01 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm21_n tap2 trim0_n mux23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm21_p tap2 TRIM0 mux23 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm31_n tap3 TRIM0 mux23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm31_p tap3 trim0_n mux23 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm41_n tap4 trim0_n mux45 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm41_p tap4 TRIM0 mux45 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm51_n tap5 TRIM0 mux45 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm51_p tap5 trim0_n mux45 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm61_n tap6 trim0_n mux67 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm61_p tap6 TRIM0 mux67 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm71_n tap7 TRIM0 mux67 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm71_p tap7 trim0_n mux67 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* tap mux, second level on TRIM1
xm02_n mux01 trim1_n mux03 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm02_p mux01 TRIM1 mux03 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm22_n mux23 TRIM1 mux03 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm22_p mux23 trim1_n mux03 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm42_n mux45 trim1_n mux47 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm42_p mux45 TRIM1 mux47 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm62_n mux67 TRIM1 mux47 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm62_p mux67 trim1_n mux47 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* tap mux, third level on TRIM2
xm03_n mux03 trim2_n mux07 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm03_p mux03 TRIM2 mux07 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm43_n mux47 TRIM2 mux07 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xm43_p mux47 trim2_n mux07 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* tap buffer
xtapa_p tap_n mux07 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xtapa_n tap_n mux07 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtapb_p TAP tap_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9 $ drives the clear and the SAE gate in the control logic
xtapb_n TAP tap_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* last tap buffer
xlasta_p last_n tap7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xlasta_n last_n tap7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xlastb_p LAST last_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
xlastb_n LAST last_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

.ends
