* GATES ON THE GATED SUPPLY
.subckt lean_column_slice_inv A Y VDDG VDD VSS
Xp Y A VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for an even switch point
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives a few gates
.ends

.subckt lean_column_slice_nand2 A B Y VDDG VDD VSS
Xp_a Y A VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
Xp_b Y B VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
Xn_a Y A s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, as the inverter
Xn_b s1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, as the inverter
.ends

.subckt lean_column_slice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N CSA_EN SAE WR_EN DI CAL VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM0 OFFSET_TRIM1 OFFSET_TRIM2 OFFSET_TRIM3 PDI Q DONE VDDG VDD VSS

* BITLINE PRECHARGE AND EQUALIZE
Xpre_bl0 BL0 PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a written bitline well inside the idle half cycle
Xpre_blb0 BLB0 PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a written bitline well inside the idle half cycle
Xeq_bl0 BL0 PRE_N BLB0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only evens out the last tens of mV
Xpre_bl1 BL1 PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a written bitline well inside the idle half cycle
Xpre_blb1 BLB1 PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a written bitline well inside the idle half cycle
Xeq_bl1 BL1 PRE_N BLB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only evens out the last tens of mV
Xpre_bl2 BL2 PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a written bitline well inside the idle half cycle
Xpre_blb2 BLB2 PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a written bitline well inside the idle half cycle
Xeq_bl2 BL2 PRE_N BLB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only evens out the last tens of mV
Xpre_bl3 BL3 PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a written bitline well inside the idle half cycle
Xpre_blb3 BLB3 PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a written bitline well inside the idle half cycle
Xeq_bl3 BL3 PRE_N BLB3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only evens out the last tens of mV

* IO PRECHARGE AND EQUALIZE
Xpre_io io PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ IO carries the CSA and mux junctions, about twice a bitline
Xpre_iob iob PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ IO carries the CSA and mux junctions, about twice a bitline
Xeq_io io PRE_N iob VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal IO lines before the CSA starts

* COLUMN MUX
Xmux_n_bl0 BL0 SEL0 io VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the write pull-down, in series with the driver
Xmux_p_bl0 BL0 SEL_N0 io VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the read current near VDD, where the NMOS is weak
Xmux_n_blb0 BLB0 SEL0 iob VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the write pull-down, in series with the driver
Xmux_p_blb0 BLB0 SEL_N0 iob VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the read current near VDD, where the NMOS is weak
Xmux_n_bl1 BL1 SEL1 io VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the write pull-down, in series with the driver
Xmux_p_bl1 BL1 SEL_N1 io VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the read current near VDD, where the NMOS is weak
Xmux_n_blb1 BLB1 SEL1 iob VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the write pull-down, in series with the driver
Xmux_p_blb1 BLB1 SEL_N1 iob VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the read current near VDD, where the NMOS is weak
Xmux_n_bl2 BL2 SEL2 io VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the write pull-down, in series with the driver
Xmux_p_bl2 BL2 SEL_N2 io VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the read current near VDD, where the NMOS is weak
Xmux_n_blb2 BLB2 SEL2 iob VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the write pull-down, in series with the driver
Xmux_p_blb2 BLB2 SEL_N2 iob VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the read current near VDD, where the NMOS is weak
Xmux_n_bl3 BL3 SEL3 io VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the write pull-down, in series with the driver
Xmux_p_bl3 BL3 SEL_N3 io VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the read current near VDD, where the NMOS is weak
Xmux_n_blb3 BLB3 SEL3 iob VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the write pull-down, in series with the driver
Xmux_p_blb3 BLB3 SEL_N3 iob VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the read current near VDD, where the NMOS is weak

* WRITE DRIVER
Xdata_inv DI di_n VDDG VDD VSS lean_column_slice_inv
Xwrite_iob_en iob WR_EN write_iob VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series with the mux NMOS hold BLB near ground against the cell at fs
Xwrite_iob_data write_iob DI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the enable device
Xwrite_io_en io WR_EN write_io VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series with the mux NMOS hold BL near ground against the cell at fs
Xwrite_io_data write_io di_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the enable device

* CAL SWITCH
Xcal_inv CAL cal_n VDDG VDD VSS lean_column_slice_inv
Xcal_n_io io CAL cal_io VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off at the IO level
Xcal_p_io io cal_n cal_io VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm at the IO level near VDD
Xcal_res cal_io cal_iob VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ 16 kohm, with the switches 20 kohm at tt (17.5 to 24 over the corners)
Xcal_n_iob iob CAL cal_iob VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off at the IO level
Xcal_p_iob iob cal_n cal_iob VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm at the IO level near VDD

* CSA ENABLE AND LOAD CODE
Xcsa_inv CSA_EN csa_en_n VDDG VDD VSS lean_column_slice_inv
Xload_gate0 CSA_EN LOAD_TRIM0 load_n0 VDDG VDD VSS lean_column_slice_nand2
Xload_gate1 CSA_EN LOAD_TRIM1 load_n1 VDDG VDD VSS lean_column_slice_nand2
Xload_gate2 CSA_EN LOAD_TRIM2 load_n2 VDDG VDD VSS lean_column_slice_nand2

* CSA LOADS
Xload_io io csa_en_n VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ base load, code 0 gives the highest Rin, about 1.4 kohm at ss
Xload_io_0_0 io load_n0 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 0, one code step
Xload_io_1_0 io load_n1 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 1, one code step
Xload_io_1_1 io load_n1 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 1, one code step
Xload_io_2_0 io load_n2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 2, one code step
Xload_io_2_1 io load_n2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 2, one code step
Xload_io_2_2 io load_n2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 2, one code step
Xload_io_2_3 io load_n2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 2, one code step
Xload_iob iob csa_en_n VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ base load, code 0 gives the highest Rin, about 1.4 kohm at ss
Xload_iob_0_0 iob load_n0 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 0, one code step
Xload_iob_1_0 iob load_n1 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 1, one code step
Xload_iob_1_1 iob load_n1 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 1, one code step
Xload_iob_2_0 iob load_n2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 2, one code step
Xload_iob_2_1 iob load_n2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 2, one code step
Xload_iob_2_2 iob load_n2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 2, one code step
Xload_iob_2_3 iob load_n2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit finger of load bit 2, one code step

* CROSS-COUPLED PAIR
Xcross_so so sob io VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gmP about 0.6 of the common-mode gL at tt, wide for matching, long as the pull-up
Xcross_sob sob so iob VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gmP about 0.6 of the common-mode gL at tt, wide for matching, long as the pull-up

* SENSE OUTPUT LOADS
Xup_so so so VDDG VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gL above gmP at every corner, long so the outputs sit near 0.35 V at ss
Xup_sob sob sob VDDG VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gL above gmP at every corner, long so the outputs sit near 0.35 V at ss
Xdiode_so so so csa_return VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, takes over only at the high supply
Xdiode_sob sob sob csa_return VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, takes over only at the high supply
Xsource_so so VBN csa_return VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 times the reference unit, about 50 uA at tt
Xsource_sob sob VBN csa_return VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 times the reference unit, about 50 uA at tt
* The sources draw their channel charge from VBN when CSA_EN rises and return it when it falls,
* which moved VBN by 40 to 50 mV. Two MOS capacitors on VBN, with source and drain on CSA_EN, lose
* their channel as the sources gain theirs and take that charge. The shared source is driven to
* VDDG when off, so the sources give their charge back at once and not as the node floats up.
Xcancel_so CSA_EN VBN CSA_EN VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.7 of a source, best of 0.6 to 1.0 at tt and ss
Xcancel_sob CSA_EN VBN CSA_EN VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as cancel_so
Xreturn_up csa_return CSA_EN VDDG VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the shared source in about 0.2 ns
Xcsa_return csa_return CSA_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 20 mV drop at 110 uA
Xdiff_res so sob VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ about 13 kohm, raises the differential gL by a third for less CSA offset and faster settling, and has no pair to mismatch

* SENSE OUTPUT EQUALIZE
Xeq_so_n so csa_en_n sob VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the last read while the CSA is off
Xeq_so_p so CSA_EN sob VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the last read while the CSA is off

* SENSE LATCH
Xsae_p sae_n SAE VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and reset gates
Xsae_n sae_n SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fires the latch, fast fall of sae_n
Xtail tail sae_n VDDG VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 0.1 V drop at ss, keeps the pair overdrive
* The input pair is built of the same unit as the trim fingers, because the kit shifts the
* threshold of a narrow device further at the skew corners and the step would follow it.
Xin_x0 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x1 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x2 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x3 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x4 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x5 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x6 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x7 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x8 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x9 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x10 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x11 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x12 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x13 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x14 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x15 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x16 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x17 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x18 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x19 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x20 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x21 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x22 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x23 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x24 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x25 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x26 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_x27 px so tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y0 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y1 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y2 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y3 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y4 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y5 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y6 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y7 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y8 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y9 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y10 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y11 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y12 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y13 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y14 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y15 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y16 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y17 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y18 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y19 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y20 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y21 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y22 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y23 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y24 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y25 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y26 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xin_y27 py sob tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ input unit, 28 a side against two units a step, about 3 to 4.5 mV a step
Xlatch_px x y px VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration, twice the NMOS
Xlatch_py y x py VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration, twice the NMOS
Xlatch_nx x y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
Xlatch_ny y x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
Xreset_x x sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset has the whole precharge time
Xreset_y y sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset has the whole precharge time
Xreset_px px sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset has the whole precharge time
Xreset_py py sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset has the whole precharge time

* OFFSET TRIM
* Every unit finger of the code sits on the SOB side when its bit is 1 and on the SO side when
* it is 0, so the sum stays at 16 units and the step is even. One fixed unit on the SO side
* balances code 8, and one more SO unit is on in CAL only, half a step towards Q = 0.
Xtrim_inv0 OFFSET_TRIM0 trim_n0 VDDG VDD VSS lean_column_slice_inv
Xtrim_buf0 trim_n0 trim_p0 VDDG VDD VSS lean_column_slice_inv
Xtrim_inv1 OFFSET_TRIM1 trim_n1 VDDG VDD VSS lean_column_slice_inv
Xtrim_buf1 trim_n1 trim_p1 VDDG VDD VSS lean_column_slice_inv
Xtrim_inv2 OFFSET_TRIM2 trim_n2 VDDG VDD VSS lean_column_slice_inv
Xtrim_buf2 trim_n2 trim_p2 VDDG VDD VSS lean_column_slice_inv
Xtrim_inv3 OFFSET_TRIM3 trim_n3 VDDG VDD VSS lean_column_slice_inv
Xtrim_buf3 trim_n3 trim_p3 VDDG VDD VSS lean_column_slice_inv
* Each switch sits between the tail and its finger, so the drain capacitance of each side
* stays the same at every code and only the current moves.
Xtrim_sw_y0_0 trim_y0_0 trim_n0 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y0_0 py sob trim_y0_0 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 0, same width as the input units
Xtrim_sw_x0_0 trim_x0_0 trim_p0 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x0_0 px so trim_x0_0 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 0, on when the bit is 0
Xtrim_sw_y1_0 trim_y1_0 trim_n1 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y1_0 py sob trim_y1_0 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 1, same width as the input units
Xtrim_sw_x1_0 trim_x1_0 trim_p1 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x1_0 px so trim_x1_0 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 1, on when the bit is 0
Xtrim_sw_y1_1 trim_y1_1 trim_n1 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y1_1 py sob trim_y1_1 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 1, same width as the input units
Xtrim_sw_x1_1 trim_x1_1 trim_p1 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x1_1 px so trim_x1_1 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 1, on when the bit is 0
Xtrim_sw_y2_0 trim_y2_0 trim_n2 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y2_0 py sob trim_y2_0 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 2, same width as the input units
Xtrim_sw_x2_0 trim_x2_0 trim_p2 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x2_0 px so trim_x2_0 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 2, on when the bit is 0
Xtrim_sw_y2_1 trim_y2_1 trim_n2 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y2_1 py sob trim_y2_1 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 2, same width as the input units
Xtrim_sw_x2_1 trim_x2_1 trim_p2 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x2_1 px so trim_x2_1 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 2, on when the bit is 0
Xtrim_sw_y2_2 trim_y2_2 trim_n2 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y2_2 py sob trim_y2_2 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 2, same width as the input units
Xtrim_sw_x2_2 trim_x2_2 trim_p2 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x2_2 px so trim_x2_2 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 2, on when the bit is 0
Xtrim_sw_y2_3 trim_y2_3 trim_n2 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y2_3 py sob trim_y2_3 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 2, same width as the input units
Xtrim_sw_x2_3 trim_x2_3 trim_p2 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x2_3 px so trim_x2_3 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 2, on when the bit is 0
Xtrim_sw_y3_0 trim_y3_0 trim_n3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y3_0 py sob trim_y3_0 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, same width as the input units
Xtrim_sw_x3_0 trim_x3_0 trim_p3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x3_0 px so trim_x3_0 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, on when the bit is 0
Xtrim_sw_y3_1 trim_y3_1 trim_n3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y3_1 py sob trim_y3_1 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, same width as the input units
Xtrim_sw_x3_1 trim_x3_1 trim_p3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x3_1 px so trim_x3_1 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, on when the bit is 0
Xtrim_sw_y3_2 trim_y3_2 trim_n3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y3_2 py sob trim_y3_2 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, same width as the input units
Xtrim_sw_x3_2 trim_x3_2 trim_p3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x3_2 px so trim_x3_2 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, on when the bit is 0
Xtrim_sw_y3_3 trim_y3_3 trim_n3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y3_3 py sob trim_y3_3 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, same width as the input units
Xtrim_sw_x3_3 trim_x3_3 trim_p3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x3_3 px so trim_x3_3 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, on when the bit is 0
Xtrim_sw_y3_4 trim_y3_4 trim_n3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y3_4 py sob trim_y3_4 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, same width as the input units
Xtrim_sw_x3_4 trim_x3_4 trim_p3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x3_4 px so trim_x3_4 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, on when the bit is 0
Xtrim_sw_y3_5 trim_y3_5 trim_n3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y3_5 py sob trim_y3_5 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, same width as the input units
Xtrim_sw_x3_5 trim_x3_5 trim_p3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x3_5 px so trim_x3_5 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, on when the bit is 0
Xtrim_sw_y3_6 trim_y3_6 trim_n3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y3_6 py sob trim_y3_6 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, same width as the input units
Xtrim_sw_x3_6 trim_x3_6 trim_p3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x3_6 px so trim_x3_6 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, on when the bit is 0
Xtrim_sw_y3_7 trim_y3_7 trim_n3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_y3_7 py sob trim_y3_7 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, same width as the input units
Xtrim_sw_x3_7 trim_x3_7 trim_p3 tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ switch, as wide as the finger
Xtrim_x3_7 px so trim_x3_7 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit finger of bit 3, on when the bit is 0
Xtrim_sw_fixed trim_fixed VSS tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ always on
Xtrim_fixed px so trim_fixed VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ balances code 8
Xtrim_sw_fixed_dummy trim_fixed_dummy VDDG tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ always off, mirrors the fixed unit
Xtrim_fixed_dummy py sob trim_fixed_dummy VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirrors the fixed unit
Xtrim_sw_half trim_half cal_n tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ on only in CAL
Xtrim_half px so trim_half VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ one unit is half a step, since a step moves two
Xtrim_sw_half_dummy trim_half_dummy VDDG tail VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ always off, mirrors the CAL switch
Xtrim_half_dummy py sob trim_half_dummy VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ mirrors the CAL unit

* DECISION DETECT
* The outputs of the PMOS-input latch rise together before they split, so each one is read by a
* high-threshold and a low-threshold inverter, and a decision needs one high and the other low.
Xhigh_p_x high_n_x x VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, switch point 0.52 to 0.56 of the supply
Xhigh_n_x high_n_x x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls down once the output is clearly high
Xlow_p_x low_x x VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls up once the output is clearly low
Xlow_n_x low_x x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down, switch point 0.41 to 0.46 of the supply
Xhigh_inv_x high_n_x high_x VDDG VDD VSS lean_column_slice_inv
Xhigh_p_y high_n_y y VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, switch point 0.52 to 0.56 of the supply
Xhigh_n_y high_n_y y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls down once the output is clearly high
Xlow_p_y low_y y VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls up once the output is clearly low
Xlow_n_y low_y y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down, switch point 0.41 to 0.46 of the supply
Xhigh_inv_y high_n_y high_y VDDG VDD VSS lean_column_slice_inv

* OUTPUT HOLD LATCH
* On the ungated supply. PDI opens both set stacks, so a collapsing VDDG neither sets nor resets Q.
Xpdi_p pdi_n PDI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down, long for leakage
Xpdi_n pdi_n PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
Xset_p_high_y set_n high_y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xset_p_low_x set_n low_x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xset_p_pdi_n set_n pdi_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xset_n_high_y set_n high_y set_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, about one inverter
Xset_n_low_x set_s1 low_x set_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, about one inverter
Xset_n_pdi set_s2 pdi_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, about one inverter
Xreset_p_high_x reset_n high_x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xreset_p_low_y reset_n low_y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xreset_p_pdi_n reset_n pdi_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xreset_n_high_x reset_n high_x reset_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, about one inverter
Xreset_n_low_y reset_s1 low_y reset_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, about one inverter
Xreset_n_pdi reset_s2 pdi_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, about one inverter
Xhold_p_set hold set_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.22 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets Q within 0.2 ns at ss, long for leakage
Xhold_p_fb hold hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long for leakage
Xhold_n_set hold set_n hold_s VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, clears hold on a reset
Xhold_n_fb hold_s hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, clears hold on a reset
Xhold_p_reset hold_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.22 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ resets Q within 0.2 ns at ss, long for leakage
Xhold_p_fbn hold_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long for leakage
Xhold_n_reset hold_n reset_n hold_ns VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, clears hold_n on a set
Xhold_n_fbn hold_ns hold VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, clears hold_n on a set
Xq_p Q hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.22 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF next stage in about 0.2 ns at ss, long for leakage
Xq_n Q hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS

* DONE
Xdone set_n reset_n DONE VDDG VDD VSS lean_column_slice_nand2
.ends
