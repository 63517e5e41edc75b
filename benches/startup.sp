* lean-column bias start-up after a supply ramp and after power-down exit

* SUPPLY AND EVENTS
* VDD ramps from 0 in 200 ns. PD is high from 4 to 5 us, long enough for VDDG and VBN to collapse.
* Each event gets about 4 us, so that the boost copies have faded before its final value is taken.
.param tramp=200n tpdon=4u tpdoff=5u
Vvdd VDD 0 pwl(0 0 {tramp} {vdd})

* INPUTS
Vpd pdsrc 0 pwl(0 0 {tpdon} 0 {tpdon+200p} {vdd} {tpdoff} {vdd} {tpdoff+200p} 0)
Rpd pdsrc PD 50
.include $ROOT/benches/stimulus/startup_clock.inc
Vlow lowsrc 0 0
Rce lowsrc CE 50
Rwe lowsrc WE 50
Rcal lowsrc CAL 50
Ra0 lowsrc A0 50
Ra1 lowsrc A1 50
Ra2 lowsrc A2 50
Ra3 lowsrc A3 50
Ra4 lowsrc A4 50
Ra5 lowsrc A5 50
Rd0 lowsrc D0 50
Rd1 lowsrc D1 50
Rd2 lowsrc D2 50
Rd3 lowsrc D3 50
Rwlr lowsrc WLR 50
Rdone0 lowsrc DONE0 50
Rdone1 lowsrc DONE1 50
Rdone2 lowsrc DONE2 50
Rdone3 lowsrc DONE3 50
* replica bitline, precharged from VDDG by the control block
* The replica column's 16 access drains, lumped, and its wire. Tied to VDD instead, the line fed the
* collapsed VDDG through the precharge device in power-down.
Xrbl_drains RBL 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Crbl RBL 0 6.4f

* DEVICE UNDER TEST
* The control outputs are left open, since this bench covers the reference and the power switches.
Xctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PD CAL RBL WLR DONE0 DONE1 DONE2 DONE3
+ RA0 RA1 RA2 RA3 WL_EN PRE_N SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3 CSA_EN SAE WR_EN
+ DI0 DI1 DI2 DI3 CALS VBN PDI PDI_N VDDG VDD 0 lean_column_ctrl

* LOADS
* current-source gates of the four slices, channels held inverted for the largest gate load
Xcs0 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two w=10 l=1 sources per slice
Xcs1 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcs2 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcs3 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcs4 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcs5 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcs6 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcs7 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* charge-cancelling capacitors of the four slices, inverted while CSA_EN is low
Xcc0 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two w=7 l=1 a slice
Xcc1 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xcc2 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xcc3 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xcc4 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xcc5 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xcc6 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xcc7 0 VBN 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
Cvbn VBN 0 100f $ VBN route to the slices, estimate
* wordline-driver header and row-NAND footer gates of the row decoder
Xrowhead VDD PDI VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.22 ad=58 as=58 pd=400.6 ps=400.6 $ about 0.45 pF
Xrowfoot 0 PDI_N 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6 $ about 0.35 pF
Cpdi PDI 0 100f $ route to the row decoder, estimate
Cpdin PDI_N 0 100f $ route to the row decoder, estimate
* periphery on VDDG (slices, predecoders, control), device and well capacitance
Xperiph0 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 12 x 0.85 pF
Xperiph1 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xperiph2 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xperiph3 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xperiph4 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xperiph5 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xperiph6 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xperiph7 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xperiph8 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xperiph9 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xperiph10 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xperiph11 0 VDDG 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PROBE
* A unit mirror of the reference; its drain current is the reference current as a slice sees it.
Xprobe probe VBN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the unit
Vprobe VDD probe 0

* Gear integration: the trapezoidal rule rings on the switched window nodes and fakes excursions.
.option method=gear
.control
save v(VDD) v(PD) v(VDDG) v(VBN) i(Vprobe) i(Vvdd)
tran 0.1n 9u 0 1n
rusage all
wrdata startup.txt v(VDD) v(PD) v(VDDG) v(VBN) i(Vprobe) i(Vvdd)
.endc
.end
