* icemargin SAE driver
.subckt icemargin_sae_driver TAP READ SAE VDD VSS

* gate, TAP and READ
* READ holds SAE low through every write, in which TAP fires too.
xgate_pa sae_n TAP VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
xgate_pb sae_n READ VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06
xgate_na sae_n TAP gate_mid VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.134 as=0.567 pd=8.94 ps=4.47 $ series pair, wide so that sae_n falls within about 50 ps of TAP at ss_1v62_85
xgate_nb gate_mid READ VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=0.567 as=1.134 pd=4.47 ps=8.94

* SAE drive
xdrive_p SAE sae_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.32 as=4.32 pd=32.54 ps=32.54 $ hvt, because it is off with the supply across it while idle; eight SAE inputs and 51 um of wire, about 60 fF
xdrive_n SAE sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.35 as=1.35 pd=10.54 ps=10.54

.ends
