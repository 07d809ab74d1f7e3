* icemargin sense amplifier
.subckt icemargin_sense_amp DL DLB SAE WREN Q VDD VSS

* isolation control, SAE or WREN
* Every PMOS that is off with the supply across it while idle is pfet_01v8_hvt. A minimum-length
* pfet_01v8 leaks about 52 nA a micron there at ff, 1.98 V and 85 C, and pfet_01v8_hvt about 66 pA.
* The latch loads and the isolation stay pfet_01v8, because idle leaves no voltage across them.
xor_nor_pa or_mid SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.135 pd=2.54 ps=1.27 $ two PMOS in series, so twice the NMOS width and more
xor_nor_pb iso_n WREN or_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.135 as=0.27 pd=1.27 ps=2.54
xor_nor_na iso_n SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xor_nor_nb iso_n WREN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xor_inv_p iso iso_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ drives both isolation gates, a few fF, closing them as the tail turns on
xor_inv_n iso iso_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54

* tail enable, SAE through two inverters
* The tail follows SAE through two stages so that it turns on as the isolation closes. Driven straight from SAE it would drain the data lines through the open isolation for one gate delay.
xtail_inv1_p sae_n SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xtail_inv1_n sae_n SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ turns the 3 um hvt tail driver on quickly
xtail_inv2_p tail_en sae_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54 $ switches the 3 um tail gate, hvt at the tail's width
xtail_inv2_n tail_en sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54

* data-line isolation
xiso_dl DL iso sense_dl VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ 1 um passes the data-line split in well under 1 ns and adds little load to the latch
xiso_dlb DLB iso sense_dlb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* latch loads
* Loads of L = 0.5 um left the latch trip point below threshold on both sides at sf, 1.62 V and -40 C
* (0.12 uA), and sense_offset at sf_1v62_m40 (schematic, 100 samples) resolved no sample within 4 ns of SAE.
* Minimum-length loads of the same area carry about 4 uA there.
xload_dl sense_dl sense_dlb VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.755 as=1.755 pd=13.54 ps=13.54 $ 1 um2 for matching
xload_dlb sense_dlb sense_dl VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.755 as=1.755 pd=13.54 ps=13.54 $ matched to xload_dl

* latch input pair
* With these sizes the offset sigma is 5.4 to 5.9 mV over the corners (sense_offset, schematic, 100 samples).
xin_dl sense_dl sense_dlb tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.54 as=0.27 pd=4.54 ps=2.27 $ 1 um2 for matching
xin_dlb sense_dlb sense_dl tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.54 as=0.27 pd=4.54 ps=2.27 $ 1 um2 for matching

* tail
xtail tail tail_en VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54 $ wide enough that the latch pair, not the tail, sets the resolve time

* node detectors
xdet_dl_p low_dl sense_dl VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58 $ trips low (0.69 to 0.85 V over the corners), so the common-mode dip at the start of a sense sets neither side
xdet_dl_n low_dl sense_dl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xdet_dlb_p low_dlb sense_dlb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.68 as=0.68 pd=5.58 ps=5.58 $ trips low, matched to xdet_dl_p
xdet_dlb_n low_dlb sense_dlb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* set and reset, gated by SAE
* The output latch is set or reset only while SAE is high. Outside a sense the isolation can drag an amplifier node down to about a PMOS threshold (a write, or the recovery after SAE falls), which is near the detector's trip point at fast PMOS.
xset_pa set_n SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.057 pd=1.38 ps=0.69
xset_pb set_n low_dlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.057 as=0.113 pd=0.69 ps=1.38
xset_na set_n SAE set_mid VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.34 as=0.17 pd=3.06 ps=1.8 $ series pair, three times the minimum width because set_n also drives Q
xset_nb set_mid low_dlb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.17 as=0.34 pd=1.8 ps=3.06
xreset_pa reset_n SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.057 pd=1.38 ps=0.69
xreset_pb reset_n low_dl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.057 as=0.113 pd=0.69 ps=1.38
xreset_na reset_n SAE reset_mid VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.34 as=0.17 pd=3.06 ps=1.8
xreset_nb reset_mid low_dl VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.17 as=0.34 pd=1.8 ps=3.06

* output set-reset latch
xhold_pa hold set_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.227 as=0.113 pd=2.22 ps=1.11
xhold_pb hold hold_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.113 as=0.227 pd=1.11 ps=2.22
xhold_na hold set_n hold_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.113 pd=2.22 ps=1.11 $ series pair, twice the minimum width
xhold_nb hold_mid hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.113 as=0.227 pd=1.11 ps=2.22
xhold_b_pa hold_b reset_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.68 as=0.34 pd=5.58 ps=2.79 $ wide, because hold_b's rise is the reset path to Q
xhold_b_pb hold_b hold VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.17 as=0.34 pd=1.8 ps=3.06
xhold_b_na hold_b reset_n hold_b_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.113 pd=2.22 ps=1.11
xhold_b_nb hold_b_mid hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.113 as=0.227 pd=1.11 ps=2.22

* output driver, NAND of hold_b and set_n
* Q rises straight from set_n, one gate after the set decision, without waiting for hold and hold_b.
* Outside a sense set_n is high and Q is the complement of hold_b.
xout_pa Q hold_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.68 as=0.34 pd=5.58 ps=2.79 $ inv_1 input and 5 fF of wire in about 0.1 ns
xout_pb Q set_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.34 as=0.68 pd=2.79 ps=5.58
xout_na Q hold_b out_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.227 pd=3.9 ps=1.95 $ series pair, hold_b beside Q because it arrives last
xout_nb out_mid set_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.227 as=0.454 pd=1.95 ps=3.9

.ends
