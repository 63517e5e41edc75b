.subckt lean_column CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 PD CAL
+ LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM0_0 OFFSET_TRIM0_1 OFFSET_TRIM0_2 OFFSET_TRIM0_3 OFFSET_TRIM1_0 OFFSET_TRIM1_1 OFFSET_TRIM1_2 OFFSET_TRIM1_3
+ OFFSET_TRIM2_0 OFFSET_TRIM2_1 OFFSET_TRIM2_2 OFFSET_TRIM2_3 OFFSET_TRIM3_0 OFFSET_TRIM3_1 OFFSET_TRIM3_2 OFFSET_TRIM3_3
+ VDD VSS

* ARRAY AND DECODER
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 RBL VDD VSS lean_column_array
xrowdec RA0 RA1 RA2 RA3 WL_EN PDI PDI_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDDG VDD VSS lean_column_rowdec

* CONTROL
xctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PD CAL RBL WLR DONE0 DONE1 DONE2 DONE3
+ RA0 RA1 RA2 RA3 WL_EN PRE_N SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3 CSA_EN SAE WR_EN
+ DI0 DI1 DI2 DI3 CALS VBN PDI PDI_N VDDG VDD VSS lean_column_ctrl

* SENSE SLICES
xslice0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N CSA_EN SAE WR_EN DI0 CALS VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM0_0 OFFSET_TRIM0_1 OFFSET_TRIM0_2 OFFSET_TRIM0_3 PDI Q0 DONE0 VDDG VDD VSS lean_column_slice
xslice1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N CSA_EN SAE WR_EN DI1 CALS VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM1_0 OFFSET_TRIM1_1 OFFSET_TRIM1_2 OFFSET_TRIM1_3 PDI Q1 DONE1 VDDG VDD VSS lean_column_slice
xslice2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N CSA_EN SAE WR_EN DI2 CALS VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM2_0 OFFSET_TRIM2_1 OFFSET_TRIM2_2 OFFSET_TRIM2_3 PDI Q2 DONE2 VDDG VDD VSS lean_column_slice
xslice3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N CSA_EN SAE WR_EN DI3 CALS VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM3_0 OFFSET_TRIM3_1 OFFSET_TRIM3_2 OFFSET_TRIM3_3 PDI Q3 DONE3 VDDG VDD VSS lean_column_slice

* WIRE LOADS
* Estimated from a floorplan with the four slices side by side under a 16-column array about 40 um
* wide, the control block at the left end and the decoder beside the array; 0.2 fF/um on metal 2.
* across four slices, 50 um
cw1 SEL0 VSS 10f
cw2 SEL1 VSS 10f
cw3 SEL2 VSS 10f
cw4 SEL3 VSS 10f
cw5 SEL_N0 VSS 10f
cw6 SEL_N1 VSS 10f
cw7 SEL_N2 VSS 10f
cw8 SEL_N3 VSS 10f
* across four slices, 50 um
cw9 PRE_N VSS 10f
cw10 CSA_EN VSS 10f
cw11 SAE VSS 10f
cw12 WR_EN VSS 10f
cw13 CALS VSS 10f
cw14 PDI VSS 10f
* across four slices, 50 um
cw15 VBN VSS 10f
* slice to control, up to 30 um
cw16 DONE0 VSS 6f
cw17 DONE1 VSS 6f
cw18 DONE2 VSS 6f
cw19 DONE3 VSS 6f
* control to slice, up to 30 um
cw20 DI0 VSS 6f
cw21 DI1 VSS 6f
cw22 DI2 VSS 6f
cw23 DI3 VSS 6f
* control to decoder, 20 um
cw24 RA0 VSS 4f
cw25 RA1 VSS 4f
cw26 RA2 VSS 4f
cw27 RA3 VSS 4f
cw28 WL_EN VSS 4f
* decoder and array to control, 20 um
cw29 WLR VSS 4f
cw30 RBL VSS 4f
.ends lean_column

