lean-column row decoder, one-hot select and power-down

* SUPPLIES
Vdd vdd 0 {vdd}
* VDDG stands for the periphery header of the control block. It is switched to 0 V in
* power-down and comes back before the wake-up cycle.
Vvddg vddg_src 0 pwl(0n {vdd} 164n {vdd} 164.2n 0 215n 0 215.2n {vdd})
Rvddg vddg_src vddg 20
Vpdi pdi_src 0 pwl(0n 0 164n 0 164.2n {vdd} 215n {vdd} 215.2n 0)
Rpdi pdi_src pdi 50
Vpdi_n pdi_n_src 0 pwl(0n {vdd} 164n {vdd} 164.2n 0 215n 0 215.2n {vdd})
Rpdi_n pdi_n_src pdi_n 50

* ADDRESS AND ENABLE
* Each row address is applied 2 ns before WL_EN, which is high for 4 ns of the 10 ns step.
* RA stays at the last row through power-down to show that it cannot raise a wordline there.
Vra0 ra0_src 0 pwl(0n 0 12n 0 12.2n {vdd} 22n {vdd} 22.2n 0 32n 0 32.2n {vdd} 42n {vdd} 42.2n 0 52n 0
+ 52.2n {vdd} 62n {vdd} 62.2n 0 72n 0 72.2n {vdd} 82n {vdd} 82.2n 0 92n 0 92.2n {vdd}
+ 102n {vdd} 102.2n 0 112n 0 112.2n {vdd} 122n {vdd} 122.2n 0 132n 0 132.2n {vdd}
+ 142n {vdd} 142.2n 0 152n 0 152.2n {vdd} 220n {vdd} 220.2n 0)
Rra0 ra0_src ra0 50
Vra1 ra1_src 0 pwl(0n 0 22n 0 22.2n {vdd} 42n {vdd} 42.2n 0 62n 0 62.2n {vdd} 82n {vdd} 82.2n 0 102n 0
+ 102.2n {vdd} 122n {vdd} 122.2n 0 142n 0 142.2n {vdd})
Rra1 ra1_src ra1 50
Vra2 ra2_src 0 pwl(0n 0 42n 0 42.2n {vdd} 82n {vdd} 82.2n 0 122n 0 122.2n {vdd} 220n {vdd} 220.2n 0)
Rra2 ra2_src ra2 50
Vra3 ra3_src 0 pwl(0n 0 82n 0 82.2n {vdd})
Rra3 ra3_src ra3 50
Ven wl_en_src 0 pwl(0n 0 4n 0 4.2n {vdd} 8n {vdd} 8.2n 0 14n 0 14.2n {vdd} 18n {vdd} 18.2n 0 24n 0
+ 24.2n {vdd} 28n {vdd} 28.2n 0 34n 0 34.2n {vdd} 38n {vdd} 38.2n 0 44n 0 44.2n {vdd}
+ 48n {vdd} 48.2n 0 54n 0 54.2n {vdd} 58n {vdd} 58.2n 0 64n 0 64.2n {vdd} 68n {vdd}
+ 68.2n 0 74n 0 74.2n {vdd} 78n {vdd} 78.2n 0 84n 0 84.2n {vdd} 88n {vdd} 88.2n 0 94n 0
+ 94.2n {vdd} 98n {vdd} 98.2n 0 104n 0 104.2n {vdd} 108n {vdd} 108.2n 0 114n 0
+ 114.2n {vdd} 118n {vdd} 118.2n 0 124n 0 124.2n {vdd} 128n {vdd} 128.2n 0 134n 0
+ 134.2n {vdd} 138n {vdd} 138.2n 0 144n 0 144.2n {vdd} 148n {vdd} 148.2n 0 154n 0
+ 154.2n {vdd} 158n {vdd} 158.2n 0 222n 0 222.2n {vdd} 226n {vdd} 226.2n 0)
Ren wl_en_src wl_en 50

* DECODER AND ARRAY
xdec ra0 ra1 ra2 ra3 wl_en pdi pdi_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlr vddg vdd 0 lean_column_rowdec
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl vdd 0 lean_column_array

* BITLINE PRECHARGE
* The bitlines and RBL are held at VDD by always-on precharge devices, so every selected cell
* loads its wordline as in a read.
Xpre_bl0 bl0 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl1 bl1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl2 bl2 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl3 bl3 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl4 bl4 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl5 bl5 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl6 bl6 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl7 bl7 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl8 bl8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl9 bl9 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl10 bl10 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl11 bl11 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl12 bl12 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl13 bl13 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl14 bl14 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_bl15 bl15 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb0 blb0 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb1 blb1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb2 blb2 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb3 blb3 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb4 blb4 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb5 blb5 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb6 blb6 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb7 blb7 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb8 blb8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb9 blb9 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb10 blb10 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb11 blb11 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb12 blb12 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb13 blb13 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb14 blb14 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_blb15 blb15 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_rbl rbl 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CHECKERBOARD CONTENT
* Set on q alone, so the initial solution takes qb from each cell's own inverter. Each .ic entry
* slows every iteration of that solution: with both nodes of every cell a run at tt took 176 s,
* with q alone 160 s, and the samples agree within 2 nV.
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c1.q)={vdd} v(xarray.xr0c2.q)=0 v(xarray.xr0c3.q)={vdd} v(xarray.xr0c4.q)=0 v(xarray.xr0c5.q)={vdd} v(xarray.xr0c6.q)=0 v(xarray.xr0c7.q)={vdd}
.ic v(xarray.xr0c8.q)=0 v(xarray.xr0c9.q)={vdd} v(xarray.xr0c10.q)=0 v(xarray.xr0c11.q)={vdd} v(xarray.xr0c12.q)=0 v(xarray.xr0c13.q)={vdd} v(xarray.xr0c14.q)=0 v(xarray.xr0c15.q)={vdd}
.ic v(xarray.xr1c0.q)={vdd} v(xarray.xr1c1.q)=0 v(xarray.xr1c2.q)={vdd} v(xarray.xr1c3.q)=0 v(xarray.xr1c4.q)={vdd} v(xarray.xr1c5.q)=0 v(xarray.xr1c6.q)={vdd} v(xarray.xr1c7.q)=0
.ic v(xarray.xr1c8.q)={vdd} v(xarray.xr1c9.q)=0 v(xarray.xr1c10.q)={vdd} v(xarray.xr1c11.q)=0 v(xarray.xr1c12.q)={vdd} v(xarray.xr1c13.q)=0 v(xarray.xr1c14.q)={vdd} v(xarray.xr1c15.q)=0
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c1.q)={vdd} v(xarray.xr2c2.q)=0 v(xarray.xr2c3.q)={vdd} v(xarray.xr2c4.q)=0 v(xarray.xr2c5.q)={vdd} v(xarray.xr2c6.q)=0 v(xarray.xr2c7.q)={vdd}
.ic v(xarray.xr2c8.q)=0 v(xarray.xr2c9.q)={vdd} v(xarray.xr2c10.q)=0 v(xarray.xr2c11.q)={vdd} v(xarray.xr2c12.q)=0 v(xarray.xr2c13.q)={vdd} v(xarray.xr2c14.q)=0 v(xarray.xr2c15.q)={vdd}
.ic v(xarray.xr3c0.q)={vdd} v(xarray.xr3c1.q)=0 v(xarray.xr3c2.q)={vdd} v(xarray.xr3c3.q)=0 v(xarray.xr3c4.q)={vdd} v(xarray.xr3c5.q)=0 v(xarray.xr3c6.q)={vdd} v(xarray.xr3c7.q)=0
.ic v(xarray.xr3c8.q)={vdd} v(xarray.xr3c9.q)=0 v(xarray.xr3c10.q)={vdd} v(xarray.xr3c11.q)=0 v(xarray.xr3c12.q)={vdd} v(xarray.xr3c13.q)=0 v(xarray.xr3c14.q)={vdd} v(xarray.xr3c15.q)=0
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c1.q)={vdd} v(xarray.xr4c2.q)=0 v(xarray.xr4c3.q)={vdd} v(xarray.xr4c4.q)=0 v(xarray.xr4c5.q)={vdd} v(xarray.xr4c6.q)=0 v(xarray.xr4c7.q)={vdd}
.ic v(xarray.xr4c8.q)=0 v(xarray.xr4c9.q)={vdd} v(xarray.xr4c10.q)=0 v(xarray.xr4c11.q)={vdd} v(xarray.xr4c12.q)=0 v(xarray.xr4c13.q)={vdd} v(xarray.xr4c14.q)=0 v(xarray.xr4c15.q)={vdd}
.ic v(xarray.xr5c0.q)={vdd} v(xarray.xr5c1.q)=0 v(xarray.xr5c2.q)={vdd} v(xarray.xr5c3.q)=0 v(xarray.xr5c4.q)={vdd} v(xarray.xr5c5.q)=0 v(xarray.xr5c6.q)={vdd} v(xarray.xr5c7.q)=0
.ic v(xarray.xr5c8.q)={vdd} v(xarray.xr5c9.q)=0 v(xarray.xr5c10.q)={vdd} v(xarray.xr5c11.q)=0 v(xarray.xr5c12.q)={vdd} v(xarray.xr5c13.q)=0 v(xarray.xr5c14.q)={vdd} v(xarray.xr5c15.q)=0
.ic v(xarray.xr6c0.q)=0 v(xarray.xr6c1.q)={vdd} v(xarray.xr6c2.q)=0 v(xarray.xr6c3.q)={vdd} v(xarray.xr6c4.q)=0 v(xarray.xr6c5.q)={vdd} v(xarray.xr6c6.q)=0 v(xarray.xr6c7.q)={vdd}
.ic v(xarray.xr6c8.q)=0 v(xarray.xr6c9.q)={vdd} v(xarray.xr6c10.q)=0 v(xarray.xr6c11.q)={vdd} v(xarray.xr6c12.q)=0 v(xarray.xr6c13.q)={vdd} v(xarray.xr6c14.q)=0 v(xarray.xr6c15.q)={vdd}
.ic v(xarray.xr7c0.q)={vdd} v(xarray.xr7c1.q)=0 v(xarray.xr7c2.q)={vdd} v(xarray.xr7c3.q)=0 v(xarray.xr7c4.q)={vdd} v(xarray.xr7c5.q)=0 v(xarray.xr7c6.q)={vdd} v(xarray.xr7c7.q)=0
.ic v(xarray.xr7c8.q)={vdd} v(xarray.xr7c9.q)=0 v(xarray.xr7c10.q)={vdd} v(xarray.xr7c11.q)=0 v(xarray.xr7c12.q)={vdd} v(xarray.xr7c13.q)=0 v(xarray.xr7c14.q)={vdd} v(xarray.xr7c15.q)=0
.ic v(xarray.xr8c0.q)=0 v(xarray.xr8c1.q)={vdd} v(xarray.xr8c2.q)=0 v(xarray.xr8c3.q)={vdd} v(xarray.xr8c4.q)=0 v(xarray.xr8c5.q)={vdd} v(xarray.xr8c6.q)=0 v(xarray.xr8c7.q)={vdd}
.ic v(xarray.xr8c8.q)=0 v(xarray.xr8c9.q)={vdd} v(xarray.xr8c10.q)=0 v(xarray.xr8c11.q)={vdd} v(xarray.xr8c12.q)=0 v(xarray.xr8c13.q)={vdd} v(xarray.xr8c14.q)=0 v(xarray.xr8c15.q)={vdd}
.ic v(xarray.xr9c0.q)={vdd} v(xarray.xr9c1.q)=0 v(xarray.xr9c2.q)={vdd} v(xarray.xr9c3.q)=0 v(xarray.xr9c4.q)={vdd} v(xarray.xr9c5.q)=0 v(xarray.xr9c6.q)={vdd} v(xarray.xr9c7.q)=0
.ic v(xarray.xr9c8.q)={vdd} v(xarray.xr9c9.q)=0 v(xarray.xr9c10.q)={vdd} v(xarray.xr9c11.q)=0 v(xarray.xr9c12.q)={vdd} v(xarray.xr9c13.q)=0 v(xarray.xr9c14.q)={vdd} v(xarray.xr9c15.q)=0
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c1.q)={vdd} v(xarray.xr10c2.q)=0 v(xarray.xr10c3.q)={vdd} v(xarray.xr10c4.q)=0 v(xarray.xr10c5.q)={vdd} v(xarray.xr10c6.q)=0 v(xarray.xr10c7.q)={vdd}
.ic v(xarray.xr10c8.q)=0 v(xarray.xr10c9.q)={vdd} v(xarray.xr10c10.q)=0 v(xarray.xr10c11.q)={vdd} v(xarray.xr10c12.q)=0 v(xarray.xr10c13.q)={vdd} v(xarray.xr10c14.q)=0 v(xarray.xr10c15.q)={vdd}
.ic v(xarray.xr11c0.q)={vdd} v(xarray.xr11c1.q)=0 v(xarray.xr11c2.q)={vdd} v(xarray.xr11c3.q)=0 v(xarray.xr11c4.q)={vdd} v(xarray.xr11c5.q)=0 v(xarray.xr11c6.q)={vdd} v(xarray.xr11c7.q)=0
.ic v(xarray.xr11c8.q)={vdd} v(xarray.xr11c9.q)=0 v(xarray.xr11c10.q)={vdd} v(xarray.xr11c11.q)=0 v(xarray.xr11c12.q)={vdd} v(xarray.xr11c13.q)=0 v(xarray.xr11c14.q)={vdd} v(xarray.xr11c15.q)=0
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c1.q)={vdd} v(xarray.xr12c2.q)=0 v(xarray.xr12c3.q)={vdd} v(xarray.xr12c4.q)=0 v(xarray.xr12c5.q)={vdd} v(xarray.xr12c6.q)=0 v(xarray.xr12c7.q)={vdd}
.ic v(xarray.xr12c8.q)=0 v(xarray.xr12c9.q)={vdd} v(xarray.xr12c10.q)=0 v(xarray.xr12c11.q)={vdd} v(xarray.xr12c12.q)=0 v(xarray.xr12c13.q)={vdd} v(xarray.xr12c14.q)=0 v(xarray.xr12c15.q)={vdd}
.ic v(xarray.xr13c0.q)={vdd} v(xarray.xr13c1.q)=0 v(xarray.xr13c2.q)={vdd} v(xarray.xr13c3.q)=0 v(xarray.xr13c4.q)={vdd} v(xarray.xr13c5.q)=0 v(xarray.xr13c6.q)={vdd} v(xarray.xr13c7.q)=0
.ic v(xarray.xr13c8.q)={vdd} v(xarray.xr13c9.q)=0 v(xarray.xr13c10.q)={vdd} v(xarray.xr13c11.q)=0 v(xarray.xr13c12.q)={vdd} v(xarray.xr13c13.q)=0 v(xarray.xr13c14.q)={vdd} v(xarray.xr13c15.q)=0
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c1.q)={vdd} v(xarray.xr14c2.q)=0 v(xarray.xr14c3.q)={vdd} v(xarray.xr14c4.q)=0 v(xarray.xr14c5.q)={vdd} v(xarray.xr14c6.q)=0 v(xarray.xr14c7.q)={vdd}
.ic v(xarray.xr14c8.q)=0 v(xarray.xr14c9.q)={vdd} v(xarray.xr14c10.q)=0 v(xarray.xr14c11.q)={vdd} v(xarray.xr14c12.q)=0 v(xarray.xr14c13.q)={vdd} v(xarray.xr14c14.q)=0 v(xarray.xr14c15.q)={vdd}
.ic v(xarray.xr15c0.q)={vdd} v(xarray.xr15c1.q)=0 v(xarray.xr15c2.q)={vdd} v(xarray.xr15c3.q)=0 v(xarray.xr15c4.q)={vdd} v(xarray.xr15c5.q)=0 v(xarray.xr15c6.q)={vdd} v(xarray.xr15c7.q)=0
.ic v(xarray.xr15c8.q)={vdd} v(xarray.xr15c9.q)=0 v(xarray.xr15c10.q)={vdd} v(xarray.xr15c11.q)=0 v(xarray.xr15c12.q)={vdd} v(xarray.xr15c13.q)=0 v(xarray.xr15c14.q)={vdd} v(xarray.xr15c15.q)=0

.save v(vdd) v(wl_en) v(wlr)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

.control
tran 20p 232n 0 0.2n
rusage all
linearize vdd wl_en wlr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
set wave = $curplot
setplot new

* SAMPLES
* Each entry is a 20 ps slice of the linearized waveforms: a rising-edge window of 60 points
* from the start of WL_EN, or one point with WL_EN high (phase 0), low (1) or in power-down (2).
compose start values 4n 7.5n 11.5n 14n 17.5n 21.5n 24n 27.5n 31.5n 34n 37.5n 41.5n 44n 47.5n
+ 51.5n 54n 57.5n 61.5n 64n 67.5n 71.5n 74n 77.5n 81.5n 84n 87.5n 91.5n 94n 97.5n 101.5n 104n
+ 107.5n 111.5n 114n 117.5n 121.5n 124n 127.5n 131.5n 134n 137.5n 141.5n 144n 147.5n 151.5n 154n
+ 157.5n 161.5n 170n 190n 210n 222n 225.5n 229.5n
compose points values 60 1 1 60 1 1 60 1 1 60 1 1 60 1 1 60 1 1 60 1 1 60 1 1 60 1 1 60 1 1 60 1
+ 1 60 1 1 60 1 1 60 1 1 60 1 1 60 1 1 1 1 1 60 1 1
compose phases values 3 0 1 3 0 1 3 0 1 3 0 1 3 0 1 3 0 1 3 0 1 3 0 1 3 0 1 3 0 1 3 0 1 3 0 1 3
+ 0 1 3 0 1 3 0 1 3 0 1 2 2 2 3 0 1
compose rows values 0 0 0 1 1 1 2 2 2 3 3 3 4 4 4 5 5 5 6 6 6 7 7 7 8 8 8 9 9 9 10 10 10 11 11
+ 11 12 12 12 13 13 13 14 14 14 15 15 15 15 15 15 10 10 10
set wr_vecnames
set wr_singlescale
let k = 0
while k < length(start)
  let lo = floor(start[k] / 20p + 0.5)
  let hi = lo + points[k] - 1
  let time = {$wave}.time[lo,hi]
  let vdd = {$wave}.vdd[lo,hi]
  let wl_en = {$wave}.wl_en[lo,hi]
  let wl0 = {$wave}.wl0[lo,hi]
  let wl1 = {$wave}.wl1[lo,hi]
  let wl2 = {$wave}.wl2[lo,hi]
  let wl3 = {$wave}.wl3[lo,hi]
  let wl4 = {$wave}.wl4[lo,hi]
  let wl5 = {$wave}.wl5[lo,hi]
  let wl6 = {$wave}.wl6[lo,hi]
  let wl7 = {$wave}.wl7[lo,hi]
  let wl8 = {$wave}.wl8[lo,hi]
  let wl9 = {$wave}.wl9[lo,hi]
  let wl10 = {$wave}.wl10[lo,hi]
  let wl11 = {$wave}.wl11[lo,hi]
  let wl12 = {$wave}.wl12[lo,hi]
  let wl13 = {$wave}.wl13[lo,hi]
  let wl14 = {$wave}.wl14[lo,hi]
  let wl15 = {$wave}.wl15[lo,hi]
  let wlr = {$wave}.wlr[lo,hi]
  let phase = 0 * time + phases[k]
  let row = 0 * time + rows[k]
  setscale time
  wrdata decoder_samples.txt phase row vdd wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr
  set appendwrite
  unset wr_vecnames
  let k = k + 1
end
.endc

.end
