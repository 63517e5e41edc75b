* lean-column sense input resistance in the read configuration, column 0 selected
.param code = {load_code}

* SUPPLY
Vvdd VDD 0 {vdd}

* REFERENCE AND GATED SUPPLY
* The control block sits idle with PD and CLK low and supplies VBN and VDDG.
Vlow lowsrc 0 0
Rclk lowsrc CLK 50
Rpd lowsrc PD 50
Xctrl CLK 0 0 0 0 0 0 0 0 0 0 0 0 PD 0 RBL 0 0 0 0 0
+ RA0 RA1 RA2 RA3 WL_EN ctrl_pre_n ctrl_sel0 ctrl_sel1 ctrl_sel2 ctrl_sel3
+ ctrl_sel_n0 ctrl_sel_n1 ctrl_sel_n2 ctrl_sel_n3 ctrl_csa_en ctrl_sae ctrl_wr_en
+ ctrl_di0 ctrl_di1 ctrl_di2 ctrl_di3 CALS VBN PDI_CTRL PDI_N_CTRL VDDG VDD 0 lean_column_ctrl
Cvbn VBN 0 40f $ VBN route across four slices, estimate
Rrbl VDD RBL 50 $ the replica bitline idles precharged

* BITLINE LOAD
* Each bitline carries the drains of its 16 access devices, lumped into one off device of 16
* times the width and junction, and 6.4 fF of wire. The whole array would cost about 90 s a run.
Xdrains_bl0 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Xdrains_blb0 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Xdrains_bl1 BL1 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Xdrains_blb1 BLB1 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Xdrains_bl2 BL2 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Xdrains_blb2 BLB2 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Xdrains_bl3 BL3 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Xdrains_blb3 BLB3 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cwire_bl0 BL0 0 6.4f
Cwire_blb0 BLB0 0 6.4f
Cwire_bl1 BL1 0 6.4f
Cwire_blb1 BLB1 0 6.4f
Cwire_bl2 BL2 0 6.4f
Cwire_blb2 BLB2 0 6.4f
Cwire_bl3 BL3 0 6.4f
Cwire_blb3 BLB3 0 6.4f

* STATIC INPUTS
* Read configuration: precharge released, CSA on, column 0 selected, write, CAL and SAE off.
Vhigh highsrc 0 {vdd}
Vlt0 lt0src 0 {vdd*(code - 2*floor(code/2))}
Vlt1 lt1src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vlt2 lt2src 0 {vdd*floor(code/4)}
Rpre highsrc PRE_N 50
Rcsa highsrc CSA_EN 50
Rsel0 highsrc SEL0 50
Rsel1 lowsrc SEL1 50
Rsel2 lowsrc SEL2 50
Rsel3 lowsrc SEL3 50
Rseln0 lowsrc SEL_N0 50
Rseln1 highsrc SEL_N1 50
Rseln2 highsrc SEL_N2 50
Rseln3 highsrc SEL_N3 50
Rwr lowsrc WR_EN 50
Rdi lowsrc DI 50
Rcal lowsrc CAL 50
Rsae lowsrc SAE 50
Rpdi lowsrc PDI 50
Rlt0 lt0src LOAD_TRIM0 50
Rlt1 lt1src LOAD_TRIM1 50
Rlt2 lt2src LOAD_TRIM2 50
Rot0 lowsrc OFFSET_TRIM0 50
Rot1 lowsrc OFFSET_TRIM1 50
Rot2 lowsrc OFFSET_TRIM2 50
Rot3 highsrc OFFSET_TRIM3 50

* COLUMN CELL, IO WIRE AND SENSE CELL
* The IO wire is the far tier's. At 10 MHz 28 fF moves the real part of Rin by under 0.01 %, so
* neither tier is the worse one for Rin, and the far tier is the one that the read fixture uses.
Xcol BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N WR_EN DI CAL io iob VDDG VDD 0 lean_column_col
Cio io 0 28f
Ciob iob 0 28f
Xslice io iob CSA_EN SAE CAL VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM0 OFFSET_TRIM1 OFFSET_TRIM2 OFFSET_TRIM3 PDI Q DONE VDDG VDD 0 lean_column_slice
Cq Q 0 20f $ next stage

* DIFFERENTIAL TEST CURRENT
* 1 A in all, into BL0 and out of BLB0, so the differential IO voltage reads in ohm.
Iin 0 BL0 dc 0 ac 0.5
Iinb BLB0 0 dc 0 ac 0.5

* FIGURES
* The extracted slice has no schematic device names, so only node voltages are printed beside
* the resistance.
.control
op
let io_v = v(io)
let so_v = v(xslice.so)
let vbn_v = v(vbn)
print io_v so_v vbn_v
ac lin 1 10meg 10meg
let rin_ohm = real(v(io) - v(iob))
print rin_ohm
.endc
.end
