* GATES ON THE GATED SUPPLY
.subckt lean_column_col_inv A Y VDDG VDD VSS
Xp Y A VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for an even switch point
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives a few gates
.ends

.subckt lean_column_col BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N WR_EN DI CAL io iob VDDG VDD VSS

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
Xdata_inv DI di_n VDDG VDD VSS lean_column_col_inv
Xwrite_iob_en iob WR_EN write_iob VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series with the mux NMOS hold BLB near ground against the cell at fs
Xwrite_iob_data write_iob DI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the enable device
Xwrite_io_en io WR_EN write_io VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series with the mux NMOS hold BL near ground against the cell at fs
Xwrite_io_data write_io di_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the enable device

* CAL SWITCH
Xcal_inv CAL cal_n VDDG VDD VSS lean_column_col_inv
Xcal_n_io io CAL cal_io VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off at the IO level
Xcal_p_io io cal_n cal_io VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm at the IO level near VDD
Xcal_res cal_io cal_iob VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ 16 kohm, with the switches 20 kohm at tt (17.5 to 24 over the corners)
Xcal_n_iob iob CAL cal_iob VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off at the IO level
Xcal_p_iob iob cal_n cal_iob VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm at the IO level near VDD
.ends
