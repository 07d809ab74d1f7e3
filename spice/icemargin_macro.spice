* icemargin macro
.subckt icemargin_macro CLK RST_N EN WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TRIM0 TRIM1 TRIM2 VDD VSS

* control logic
xcontrol CLK RST_N EN WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TAP LAST RWL RA1 RA2 RA3 RA4 SEL SEL_N WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WLEN PCH_N WREN READ SLEEP_N VDD VSS icemargin_control

* row decoder
xdecoder RA1 RA2 RA3 RA4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS icemargin_decoder

* array with replica column and dummy row
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL VDD VSSA VSS icemargin_array

* footer, one slice a column, joining VSSA to VSS while awake
xfooter_c0 VSSA SLEEP_N VSS icemargin_footer
xfooter_c1 VSSA SLEEP_N VSS icemargin_footer
xfooter_c2 VSSA SLEEP_N VSS icemargin_footer
xfooter_c3 VSSA SLEEP_N VSS icemargin_footer
xfooter_c4 VSSA SLEEP_N VSS icemargin_footer
xfooter_c5 VSSA SLEEP_N VSS icemargin_footer
xfooter_c6 VSSA SLEEP_N VSS icemargin_footer
xfooter_c7 VSSA SLEEP_N VSS icemargin_footer
xfooter_c8 VSSA SLEEP_N VSS icemargin_footer
xfooter_c9 VSSA SLEEP_N VSS icemargin_footer
xfooter_c10 VSSA SLEEP_N VSS icemargin_footer
xfooter_c11 VSSA SLEEP_N VSS icemargin_footer
xfooter_c12 VSSA SLEEP_N VSS icemargin_footer
xfooter_c13 VSSA SLEEP_N VSS icemargin_footer
xfooter_c14 VSSA SLEEP_N VSS icemargin_footer
xfooter_c15 VSSA SLEEP_N VSS icemargin_footer

* replica timing
xreplica RBL PCH_N TRIM0 TRIM1 TRIM2 TAP LAST VDD VSS icemargin_replica

* sense enable, beside the sense amplifiers
xsae TAP READ SAE VDD VSS icemargin_sae_driver

* precharge, one a column
xprecharge_c0 BL0 BLB0 PCH_N VDD icemargin_precharge
xprecharge_c1 BL1 BLB1 PCH_N VDD icemargin_precharge
xprecharge_c2 BL2 BLB2 PCH_N VDD icemargin_precharge
xprecharge_c3 BL3 BLB3 PCH_N VDD icemargin_precharge
xprecharge_c4 BL4 BLB4 PCH_N VDD icemargin_precharge
xprecharge_c5 BL5 BLB5 PCH_N VDD icemargin_precharge
xprecharge_c6 BL6 BLB6 PCH_N VDD icemargin_precharge
xprecharge_c7 BL7 BLB7 PCH_N VDD icemargin_precharge
xprecharge_c8 BL8 BLB8 PCH_N VDD icemargin_precharge
xprecharge_c9 BL9 BLB9 PCH_N VDD icemargin_precharge
xprecharge_c10 BL10 BLB10 PCH_N VDD icemargin_precharge
xprecharge_c11 BL11 BLB11 PCH_N VDD icemargin_precharge
xprecharge_c12 BL12 BLB12 PCH_N VDD icemargin_precharge
xprecharge_c13 BL13 BLB13 PCH_N VDD icemargin_precharge
xprecharge_c14 BL14 BLB14 PCH_N VDD icemargin_precharge
xprecharge_c15 BL15 BLB15 PCH_N VDD icemargin_precharge

* column mux and write driver, one a bit
xcolumn_b0 BL0 BLB0 BL1 BLB1 SEL SEL_N WREN WD0 DL0 DLB0 VDD VSS icemargin_column
xcolumn_b1 BL2 BLB2 BL3 BLB3 SEL SEL_N WREN WD1 DL1 DLB1 VDD VSS icemargin_column
xcolumn_b2 BL4 BLB4 BL5 BLB5 SEL SEL_N WREN WD2 DL2 DLB2 VDD VSS icemargin_column
xcolumn_b3 BL6 BLB6 BL7 BLB7 SEL SEL_N WREN WD3 DL3 DLB3 VDD VSS icemargin_column
xcolumn_b4 BL8 BLB8 BL9 BLB9 SEL SEL_N WREN WD4 DL4 DLB4 VDD VSS icemargin_column
xcolumn_b5 BL10 BLB10 BL11 BLB11 SEL SEL_N WREN WD5 DL5 DLB5 VDD VSS icemargin_column
xcolumn_b6 BL12 BLB12 BL13 BLB13 SEL SEL_N WREN WD6 DL6 DLB6 VDD VSS icemargin_column
xcolumn_b7 BL14 BLB14 BL15 BLB15 SEL SEL_N WREN WD7 DL7 DLB7 VDD VSS icemargin_column

* sense amplifiers, one a bit
xsense_b0 DL0 DLB0 SAE WREN Q0 VDD VSS icemargin_sense_amp
xsense_b1 DL1 DLB1 SAE WREN Q1 VDD VSS icemargin_sense_amp
xsense_b2 DL2 DLB2 SAE WREN Q2 VDD VSS icemargin_sense_amp
xsense_b3 DL3 DLB3 SAE WREN Q3 VDD VSS icemargin_sense_amp
xsense_b4 DL4 DLB4 SAE WREN Q4 VDD VSS icemargin_sense_amp
xsense_b5 DL5 DLB5 SAE WREN Q5 VDD VSS icemargin_sense_amp
xsense_b6 DL6 DLB6 SAE WREN Q6 VDD VSS icemargin_sense_amp
xsense_b7 DL7 DLB7 SAE WREN Q7 VDD VSS icemargin_sense_amp

* control wires across the columns, 51.2 um at 0.2 fF/um
cwire_pch_n PCH_N VSS 10.2f
cwire_sae SAE VSS 10.2f
cwire_wren WREN VSS 10.2f
cwire_sel SEL VSS 10.2f
cwire_sel_n SEL_N VSS 10.2f

* write data wires, 25 um on average at 0.2 fF/um
cwire_wd0 WD0 VSS 5f
cwire_wd1 WD1 VSS 5f
cwire_wd2 WD2 VSS 5f
cwire_wd3 WD3 VSS 5f
cwire_wd4 WD4 VSS 5f
cwire_wd5 WD5 VSS 5f
cwire_wd6 WD6 VSS 5f
cwire_wd7 WD7 VSS 5f

* sleep wire, control to the footer along the array, 60 um at 0.2 fF/um
cwire_sleep_n SLEEP_N VSS 12f

* read flag, control to the SAE driver, 20 um at 0.2 fF/um
cwire_read READ VSS 4f

* timing wires, 20 um at 0.2 fF/um
cwire_tap TAP VSS 4f
cwire_last LAST VSS 4f
cwire_rwl_return RWL VSS 4f
cwire_wlen WLEN VSS 4f

.ends
