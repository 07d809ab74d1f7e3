* icemargin column mux and write driver
.subckt icemargin_column BL0 BLB0 BL1 BLB1 SEL SEL_N WREN D DL DLB VDD VSS

* column 0 gates, open while SEL is low
xmux_bl0_n BL0 SEL_N DL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ passes the write low
xmux_bl0_p BL0 SEL DL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ passes the read split near VDD
xmux_blb0_n BLB0 SEL_N DLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xmux_blb0_p BLB0 SEL DLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* column 1 gates, open while SEL is high
xmux_bl1_n BL1 SEL DL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xmux_bl1_p BL1 SEL_N DL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xmux_blb1_n BLB1 SEL DLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xmux_blb1_p BLB1 SEL_N DLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* data inverter
xdata_inv_p d_n D VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06 $ hvt at 1.5 times the width, because it leaks with the supply across it while D is high; a minimum-length pfet_01v8 leaks 44 nA here at ff, 1.98 V, 85 C
xdata_inv_n d_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* write driver, DL side
xdrive_dl_en DL WREN drive_dl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.27 pd=4.54 ps=2.27 $ with the gate, pulls the data line under 0.1 V within 0.36 ns of WREN at fs_1v62_m40, where the NMOS is slowest
xdrive_dl_data drive_dl d_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.27 as=0.54 pd=2.27 ps=4.54

* write driver, DLB side
xdrive_dlb_en DLB WREN drive_dlb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.54 as=0.27 pd=4.54 ps=2.27
xdrive_dlb_data drive_dlb D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.27 as=0.54 pd=2.27 ps=4.54

* data-line wires
cwire_dl DL VSS 4f $ 20 um at 0.2 fF/um
cwire_dlb DLB VSS 4f $ 20 um at 0.2 fF/um

.ends
