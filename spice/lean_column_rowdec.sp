* PREDECODER GROUP X
.subckt lean_column_rowdec_predecode_x EN A B PX VDDG VDD VSS
Xnand_a nand A VDDG VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND3 pull-up, starts the PX fall that ends the wordline
Xnand_b nand B VDDG VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND3 pull-up, starts the PX fall that ends the wordline
Xnand_en nand EN VDDG VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND3 pull-up, starts the PX fall that ends the wordline
Xstack_en nand EN s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ EN nearest the output, it arrives last
Xstack_a s1 A s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, about the inverter strength
Xstack_b s2 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, about the inverter strength
Xout_p PX nand VDDG VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PX rise starts the wordline, four row inputs and wire
Xout_n PX nand VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ PX fall ends the wordline, half the PMOS
.ends

* PREDECODER GROUP Y
.subckt lean_column_rowdec_predecode_y A B PY VDDG VDD VSS
Xnand_a nand A VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up
Xnand_b nand B VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up
Xstack_a nand A s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xstack_b s1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xout_p PY nand VDDG VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the X driver, PY can sit on the access path
Xout_n PY nand VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the X driver
.ends

* ADDRESS COMPLEMENT
.subckt lean_column_rowdec_inverter A Y VDDG VDD VSS
Xp Y A VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, drives two NAND3 inputs
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the complement is not on the enable path
.ends

* ROW GATE AND WORDLINE DRIVER
* The NAND pull-ups sit on VDD and its stack on the shared footer, so its output stays high in
* power-down. The driver sits on the shared header, so its NMOS alone holds the wordline low there.
.subckt lean_column_rowdec_row PX PY WL FOOT HEAD VDD VSS
Xnand_x sel_n PX VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restores the driver input for the wordline fall
Xnand_y sel_n PY VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ restores the driver input for the wordline fall
Xstack_x sel_n PX s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PX last to arrive, nearest the output
Xstack_y s1 PY FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series on the footer, pulls the driver input down fast
Xdrive_p WL sel_n HEAD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10-90 rise near 0.2 ns at ss into 33 access gates and wire
Xdrive_n WL sel_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wordline fall and hold low, a third of the PMOS
.ends

.subckt lean_column_rowdec RA0 RA1 RA2 RA3 WL_EN PDI PDI_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR VDDG VDD VSS

* ADDRESS COMPLEMENTS
xinv0 RA0 RA0_N VDDG VDD VSS lean_column_rowdec_inverter
xinv1 RA1 RA1_N VDDG VDD VSS lean_column_rowdec_inverter
xinv2 RA2 RA2_N VDDG VDD VSS lean_column_rowdec_inverter
xinv3 RA3 RA3_N VDDG VDD VSS lean_column_rowdec_inverter

* PREDECODE
xpx0 WL_EN RA0_N RA1_N PX0 VDDG VDD VSS lean_column_rowdec_predecode_x
xpx1 WL_EN RA0 RA1_N PX1 VDDG VDD VSS lean_column_rowdec_predecode_x
xpx2 WL_EN RA0_N RA1 PX2 VDDG VDD VSS lean_column_rowdec_predecode_x
xpx3 WL_EN RA0 RA1 PX3 VDDG VDD VSS lean_column_rowdec_predecode_x
xpy0 RA2_N RA3_N PY0 VDDG VDD VSS lean_column_rowdec_predecode_y
xpy1 RA2 RA3_N PY1 VDDG VDD VSS lean_column_rowdec_predecode_y
xpy2 RA2_N RA3 PY2 VDDG VDD VSS lean_column_rowdec_predecode_y
xpy3 RA2 RA3 PY3 VDDG VDD VSS lean_column_rowdec_predecode_y

* POWER-DOWN SWITCHES
Xfoot FOOT PDI_N VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries a row and the replica row at once, small drop against row_n
Xhead HEAD PDI VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.22 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ long for leakage, feeds a row and the replica row at once, HEAD droops about 0.12 V at ss

* ROWS
xrow0 PX0 PY0 WL0 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow1 PX1 PY0 WL1 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow2 PX2 PY0 WL2 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow3 PX3 PY0 WL3 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow4 PX0 PY1 WL4 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow5 PX1 PY1 WL5 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow6 PX2 PY1 WL6 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow7 PX3 PY1 WL7 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow8 PX0 PY2 WL8 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow9 PX1 PY2 WL9 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow10 PX2 PY2 WL10 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow11 PX3 PY2 WL11 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow12 PX0 PY3 WL12 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow13 PX1 PY3 WL13 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow14 PX2 PY3 WL14 FOOT HEAD VDD VSS lean_column_rowdec_row
xrow15 PX3 PY3 WL15 FOOT HEAD VDD VSS lean_column_rowdec_row

* REPLICA ROW
* The same path as a row, enabled by WL_EN alone. Its address inputs are tied to VDDG, and PXR
* carries three more row inputs so that it loads like a PX line.
xpxr WL_EN VDDG VDDG PXR VDDG VDD VSS lean_column_rowdec_predecode_x
xpyr VDDG VDDG PYR VDDG VDD VSS lean_column_rowdec_predecode_y
xrowr PXR PYR WLR FOOT HEAD VDD VSS lean_column_rowdec_row
Xpxr_load_n0 VSS PXR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a row NAND input
Xpxr_load_p0 VDD PXR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as a row NAND input
Xpxr_load_n1 VSS PXR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a row NAND input
Xpxr_load_p1 VDD PXR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as a row NAND input
Xpxr_load_n2 VSS PXR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a row NAND input
Xpxr_load_p2 VDD PXR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as a row NAND input

* REPLICA WORDLINE LOAD
* 33 access gates as on a row. 17 have source and drain at VSS like the access devices on the
* side that stores 0 and the replica cell, 16 at VDD like those on the side that stores 1.
Xwlr_load_low0 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low1 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low2 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low3 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low4 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low5 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low6 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low7 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low8 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low9 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low10 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low11 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low12 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low13 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low14 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low15 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_low16 VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high0 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high1 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high2 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high3 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high4 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high5 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high6 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high7 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high8 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high9 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high10 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high11 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high12 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high13 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high14 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array
Xwlr_load_high15 VDD WLR VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access device of the array

* WIRE LOADS
* The replica wordline has the estimate of a real one, 17 cells at 3.0 um and 0.2 fF/um.
* Predecode lines run along 16 rows at 2.0 um and 0.2 fF/um.
Cwlr WLR VSS 10.2f
Cpx0 PX0 VSS 6.4f
Cpx1 PX1 VSS 6.4f
Cpx2 PX2 VSS 6.4f
Cpx3 PX3 VSS 6.4f
Cpy0 PY0 VSS 6.4f
Cpy1 PY1 VSS 6.4f
Cpy2 PY2 VSS 6.4f
Cpy3 PY3 VSS 6.4f
Cpxr PXR VSS 6.4f
.ends
