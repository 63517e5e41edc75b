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

* COLUMN CELLS
xcol0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N WR_EN DI0 CALS io0 iob0 VDDG VDD VSS lean_column_col
xcol1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N WR_EN DI1 CALS io1 iob1 VDDG VDD VSS lean_column_col
xcol2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N WR_EN DI2 CALS io2 iob2 VDDG VDD VSS lean_column_col
xcol3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N WR_EN DI3 CALS io3 iob3 VDDG VDD VSS lean_column_col

* SENSE CELLS
xslice0 io0 iob0 CSA_EN SAE CALS VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM0_0 OFFSET_TRIM0_1 OFFSET_TRIM0_2 OFFSET_TRIM0_3 PDI Q0 DONE0 VDDG VDD VSS lean_column_slice
xslice1 io1 iob1 CSA_EN SAE CALS VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM1_0 OFFSET_TRIM1_1 OFFSET_TRIM1_2 OFFSET_TRIM1_3 PDI Q1 DONE1 VDDG VDD VSS lean_column_slice
xslice2 io2 iob2 CSA_EN SAE CALS VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM2_0 OFFSET_TRIM2_1 OFFSET_TRIM2_2 OFFSET_TRIM2_3 PDI Q2 DONE2 VDDG VDD VSS lean_column_slice
xslice3 io3 iob3 CSA_EN SAE CALS VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM3_0 OFFSET_TRIM3_1 OFFSET_TRIM3_2 OFFSET_TRIM3_3 PDI Q3 DONE3 VDDG VDD VSS lean_column_slice

* WIRE LOADS
* Estimated from a floorplan with the four column cells side by side under the 16-column array
* (48 um), and the four 24 um sense cells under them in two tiers of two, slices 0 and 1 in the
* near tier and slices 2 and 3 in the far tier, whose IO lines pass the near tier's sense cells
* (about 115 um). The control block is at the left end and the decoder beside the array. Wires are
* counted at 0.2 fF/um on metal 2.
* column cells, 48 um
cw1 SEL0 VSS 10f
cw2 SEL1 VSS 10f
cw3 SEL2 VSS 10f
cw4 SEL3 VSS 10f
cw5 SEL_N0 VSS 10f
cw6 SEL_N1 VSS 10f
cw7 SEL_N2 VSS 10f
cw8 SEL_N3 VSS 10f
cw9 PRE_N VSS 10f
cw10 WR_EN VSS 10f
* both tiers of sense cells, 48 um across and 115 um down
cw11 CSA_EN VSS 32f
cw12 SAE VSS 32f
cw13 CALS VSS 32f
cw14 PDI VSS 32f
cw15 VBN VSS 32f
cw16 LOAD_TRIM0 VSS 32f
cw17 LOAD_TRIM1 VSS 32f
cw18 LOAD_TRIM2 VSS 32f
* IO lines of the near tier, 25 um
cw19 io0 VSS 5f
cw20 iob0 VSS 5f
cw21 io1 VSS 5f
cw22 iob1 VSS 5f
* IO lines of the far tier, past the near tier, 140 um
cw23 io2 VSS 28f
cw24 iob2 VSS 28f
cw25 io3 VSS 28f
cw26 iob3 VSS 28f
* sense cell to control, up to 30 um, and 115 um more from the far tier
cw27 DONE0 VSS 6f
cw28 DONE1 VSS 6f
cw29 DONE2 VSS 29f
cw30 DONE3 VSS 29f
* control to column cell, up to 30 um
cw31 DI0 VSS 6f
cw32 DI1 VSS 6f
cw33 DI2 VSS 6f
cw34 DI3 VSS 6f
* control to decoder, 20 um
cw35 RA0 VSS 4f
cw36 RA1 VSS 4f
cw37 RA2 VSS 4f
cw38 RA3 VSS 4f
cw39 WL_EN VSS 4f
* decoder and array to control, 20 um
cw40 WLR VSS 4f
cw41 RBL VSS 4f
.ends lean_column

