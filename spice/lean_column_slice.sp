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

.subckt lean_column_slice io iob CSA_EN SAE CAL VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM0 OFFSET_TRIM1 OFFSET_TRIM2 OFFSET_TRIM3 PDI Q DONE VDDG VDD VSS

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
Xsource_so src_d_so VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ CSA current source, about 48 uA at tt, always biased, its drain switched
Xsource_sw_so so CSA_EN src_d_so VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, about 20 mV at the current, the source keeps its channel while off
Xsource_sob src_d_sob VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ CSA current source, about 48 uA at tt, always biased, its drain switched
Xsource_sw_sob sob CSA_EN src_d_sob VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, about 20 mV at the current, the source keeps its channel while off
* The sources and the trim units stay biased and keep their channel while the CSA is off; CSA_EN
* switches their drains. Switching their common source (stage 1) took their whole channel charge
* from VBN at each edge, and the read after a write missed the current-source row. Now only the
* change from triode to saturation reaches VBN, and two MOS capacitors on VBN with source and drain
* on csa_en_n take it back (sized in a one-slice fixture at ss for under 0.5 mV of VBN at SAE).
Xcancel_so csa_en_n VBN csa_en_n VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ takes back the charge that the sources and trim units give VBN as they leave triode
Xcancel_sob csa_en_n VBN csa_en_n VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ takes back the charge that the sources and trim units give VBN as they leave triode
Xreturn_up csa_return CSA_EN VDDG VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the NMOS diodes' return while the CSA is off
Xcsa_return csa_return CSA_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ return of the NMOS diodes only
Xdiff_res_so so diff_mid VSS sky130_fd_pr__res_high_po w=0.35 l=5.5 $ half of about 12.6 kohm, which raises the differential gL by a third for less CSA offset and faster settling, and has no pair to mismatch
Xdiff_res_sob sob diff_mid VSS sky130_fd_pr__res_high_po w=0.35 l=5.5 $ the other half, folded so both heads sit on the same row; two 5.5 um halves give the 12 um resistor's value

* SENSE OUTPUT EQUALIZE
Xeq_so_n so csa_en_n sob VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the last read while the CSA is off
Xeq_so_p so CSA_EN sob VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the last read while the CSA is off

* SENSE LATCH
Xsae_p sae_n SAE VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and reset gates
Xsae_n sae_n SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fires the latch, fast fall of sae_n
Xtail tail tail_n VDDG VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ input tail, off again once DONE rises; 18 um (10 before) wins back the 0.1 ns of the neutralisers on the drawn wiring
* 8 input units a side, separate instances for matching and a common-centroid layout.
Xin_x0 x so tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_x1 x so tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_x2 x so tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_x3 x so tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_x4 x so tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_x5 x so tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_x6 x so tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_x7 x so tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_y0 y sob tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_y1 y sob tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_y2 y sob tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_y3 y sob tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_y4 y sob tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_y5 y sob tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_y6 y sob tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
Xin_y7 y sob tail VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input unit
* Neutralisers: a MOS capacitor of one input unit's size a side, gate on so or sob and source
* and drain on the opposite output. As the outputs split, the winner's input units kick their own
* gate up through the gate-drain capacitance and take part of the input; the capacitor's channel
* forms once the opposite output rises a threshold above the input, and the loser's fall returns
* that charge. Without them the latch kept 85.7 % of its input at fs, 1.4 V, 85 C.
Xneut_so y so y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one input unit's size, so its kick tracks theirs at every corner: 92 % kept at fs, 1.4 V, 85 C, and the drawn row keeps its height
Xneut_sob x sob x VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as one input unit, the mirror of neut_so
* The input tail turns off once DONE rises, so the losing side draws no current through its input
* units while SAE stays high. The keeper pair is powered only from DONE on and holds the result. Its
* small devices match worst in the latch, and while it shared the decision with the input tail its
* offset fell at low supply faster than the trim step.
Xtail_gate_a tail_n SAE tail_s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND of SAE and not DONE, fast fall fires the tail
Xtail_gate_b tail_s done_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second of the two in series
Xtail_gate_pa tail_n SAE VDDG VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tail gate
Xtail_gate_pb tail_n done_n VDDG VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the tail off at DONE
Xdone_inv_p done_n DONE VDDG VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the library inverter, for the drawn wiring of done_n
Xdone_inv_n done_n DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS
Xtail_latch tail_k sae_n VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ supply of the keeper pair, on while SAE is high
Xtail_keep tail_l done_n tail_k VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeper supply waits for DONE, so the keeper takes no part in the decision
Xlatch_px x y tail_l VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small keeper, holds the result once the input tail is off
Xlatch_py y x tail_l VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small keeper, holds the result once the input tail is off
Xlatch_nx x y VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration
Xlatch_ny y x VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration
Xreset_x x sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset has the whole precharge time
Xreset_y y sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset has the whole precharge time
* WIRE ESTIMATE: plain capacitors until the layout replaces them, removed for the drawn slice.
Cwire_so so VSS 7f $ wire estimate
Cwire_sob sob VSS 7f $ wire estimate
Cwire_x x VSS 7f $ wire estimate
Cwire_y y VSS 7f $ wire estimate
Cwire_tail tail VSS 7f $ wire estimate, the common source of the 16 input units

* OFFSET TRIM IN THE CSA
* The offset is trimmed where it mostly arises, as a current step at the sense outputs made of
* units biased from VBN like the current source (gate VBN, drain switched by CSA_EN), so the step
* follows the source current and the output resistance as a source mismatch does, and not the
* overdrive of the latch pair. Each binary finger is steered by its bit: to SOB when the bit is
* 1 (lowers SOB, favours Q = 1), to SO when it is 0. A fixed unit on SO balances code 8 and one
* more SO unit is on in CAL only, half a step towards Q = 0, so the sign-only search rounds to
* the nearest code. A dummy unit on SOB mirrors it and is never switched on.
* The units are low-threshold devices (l=8) at a higher overdrive than the source at the same VBN,
* so their current moves with supply and temperature as the source's gm does: from 1.8 V, 27 C to
* the corner, the step and the offset of a shifted source move by the same 2 to 4 %. Units of the
* source's own device type followed the source current instead and lost 14 % at ss, 1.4 V, 0 C.
* All units are alike (separate instances), since narrow and wide devices differ at the corners.
* The drains of the units rest at ground while the CSA is off, and each unit takes its channel and
* drain charge from so or sob as CSA_EN rises. Taken by code, that charge gave the read up to twice
* the static step at SAE, while CAL sees the static step. Both steering switches of every bit
* therefore stay closed until trim_go rises, after the drains have charged, and the charge splits
* evenly. The drivers pull low through one footer that trim_go opens, and PMOS hold their outputs high
* before that.
Xtrim_inv0_p trim_n0 OFFSET_TRIM0 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_inv0_n trim_n0 OFFSET_TRIM0 trim_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_buf0_p trim_p0 trim_n0 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_buf0_n trim_p0 trim_n0 trim_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_hold_n0 trim_n0 trim_go VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the SO switch closed
Xtrim_hold_p0 trim_p0 trim_go VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the SOB switch closed
Xtrim_inv1_p trim_n1 OFFSET_TRIM1 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_inv1_n trim_n1 OFFSET_TRIM1 trim_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_buf1_p trim_p1 trim_n1 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_buf1_n trim_p1 trim_n1 trim_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_hold_n1 trim_n1 trim_go VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the SO switch closed
Xtrim_hold_p1 trim_p1 trim_go VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the SOB switch closed
Xtrim_inv2_p trim_n2 OFFSET_TRIM2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_inv2_n trim_n2 OFFSET_TRIM2 trim_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_buf2_p trim_p2 trim_n2 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_buf2_n trim_p2 trim_n2 trim_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_hold_n2 trim_n2 trim_go VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the SO switch closed
Xtrim_hold_p2 trim_p2 trim_go VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the SOB switch closed
Xtrim_inv3_p trim_n3 OFFSET_TRIM3 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_inv3_n trim_n3 OFFSET_TRIM3 trim_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_buf3_p trim_p3 trim_n3 VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrim_buf3_n trim_p3 trim_n3 trim_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrim_hold_n3 trim_n3 trim_go VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the SO switch closed
Xtrim_hold_p3 trim_p3 trim_go VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the SOB switch closed
Xtrim_foot trim_foot trim_go VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four drivers pull low at once
Xtrim_wait_p trim_wait CSA_EN VDDG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the hold returns at once when the CSA stops
Xtrim_wait_n trim_wait CSA_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, ends the hold 0.25 ns after CSA_EN at tt, 1.8 V and 0.44 ns at ss, 1.4 V, 0 C
Xtrim_go trim_wait trim_go VDDG VDD VSS lean_column_slice_inv
Xtrim_src0_0 trim_d0 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 0 of bit 0, all units alike so the binary weights hold
Xtrim_en0 trim_e0 CSA_EN trim_d0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch of bit 0
Xtrim_sw_sob0 sob trim_p0 trim_e0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the bit to SOB when it is 1
Xtrim_sw_so0 so trim_n0 trim_e0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the bit to SO when it is 0
Xtrim_src1_0 trim_d1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 0 of bit 1, all units alike so the binary weights hold
Xtrim_en1 trim_e1 CSA_EN trim_d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch of bit 1
Xtrim_src1_1 trim_d1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 1 of bit 1, all units alike so the binary weights hold
Xtrim_sw_sob1 sob trim_p1 trim_e1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the bit to SOB when it is 1
Xtrim_sw_so1 so trim_n1 trim_e1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the bit to SO when it is 0
Xtrim_src2_0 trim_d2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 0 of bit 2, all units alike so the binary weights hold
Xtrim_en2 trim_e2 CSA_EN trim_d2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch of bit 2
Xtrim_src2_1 trim_d2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 1 of bit 2, all units alike so the binary weights hold
Xtrim_src2_2 trim_d2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 2 of bit 2, all units alike so the binary weights hold
Xtrim_src2_3 trim_d2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 3 of bit 2, all units alike so the binary weights hold
Xtrim_sw_sob2 sob trim_p2 trim_e2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the bit to SOB when it is 1
Xtrim_sw_so2 so trim_n2 trim_e2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the bit to SO when it is 0
Xtrim_src3_0 trim_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 0 of bit 3, all units alike so the binary weights hold
Xtrim_en3 trim_e3 CSA_EN trim_d3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch of bit 3
Xtrim_src3_1 trim_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 1 of bit 3, all units alike so the binary weights hold
Xtrim_src3_2 trim_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 2 of bit 3, all units alike so the binary weights hold
Xtrim_src3_3 trim_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 3 of bit 3, all units alike so the binary weights hold
Xtrim_src3_4 trim_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 4 of bit 3, all units alike so the binary weights hold
Xtrim_src3_5 trim_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 5 of bit 3, all units alike so the binary weights hold
Xtrim_src3_6 trim_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 6 of bit 3, all units alike so the binary weights hold
Xtrim_src3_7 trim_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 7 of bit 3, all units alike so the binary weights hold
Xtrim_sw_sob3 sob trim_p3 trim_e3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the bit to SOB when it is 1
Xtrim_sw_so3 so trim_n3 trim_e3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers the bit to SO when it is 0
Xtrim_fixed trim_df VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, balances code 8
Xtrim_en_fixed so CSA_EN trim_df VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch of the fixed unit
Xtrim_fixed_dummy trim_dfd VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, mirrors the fixed unit on SOB
Xtrim_en_fixed_dummy sob VSS trim_dfd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, mirrors the fixed unit's switch
Xtrim_half trim_dh VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, half a step towards Q = 0, CAL only
Xtrim_en_half trim_eh CSA_EN trim_dh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch of the CAL unit
Xtrim_sw_half so CAL trim_eh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only in CAL
Xtrim_half_dummy trim_dhd VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors the CAL unit
Xtrim_en_half_dummy trim_ehd CSA_EN trim_dhd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors the CAL unit's drain switch
Xtrim_sw_half_dummy sob VSS trim_ehd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, mirrors the CAL switch

* DECISION DETECT
* The outputs of the PMOS-input latch rise together before they split, so each one is read by a
* high-threshold and a low-threshold inverter, and a decision needs one high and the other low.
Xhigh_p_x high_n_x x VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up, switch point about half the supply, wide for the drawn wiring
Xhigh_n_x high_n_x x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls down as the output passes about half the supply
Xlow_p_x low_x x VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls up once the output is clearly low, wide for the drawn wiring
Xlow_n_x low_x x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, switch point 0.41 to 0.46 of the supply
Xhigh_inv_p_x high_x high_n_x VDDG VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the library inverter, for the wire to the set stacks
Xhigh_inv_n_x high_x high_n_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS
Xhigh_p_y high_n_y y VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up, switch point about half the supply, wide for the drawn wiring
Xhigh_n_y high_n_y y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls down as the output passes about half the supply
Xlow_p_y low_y y VDDG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls up once the output is clearly low, wide for the drawn wiring
Xlow_n_y low_y y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, switch point 0.41 to 0.46 of the supply
Xhigh_inv_p_y high_y high_n_y VDDG VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the library inverter, for the wire to the set stacks
Xhigh_inv_n_y high_y high_n_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS

* OUTPUT HOLD LATCH
* On the ungated supply. PDI opens both set stacks, so a collapsing VDDG neither sets nor resets Q.
Xpdi_p pdi_n PDI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down, long for leakage
Xpdi_n pdi_n PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
Xset_p_high_y set_n high_y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xset_p_low_x set_n low_x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xset_p_pdi_n set_n pdi_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xset_n_high_y set_n high_y set_s1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series, wide for the drawn wiring of set_n and reset_n
Xset_n_low_x set_s1 low_x set_s2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series, wide for the drawn wiring of set_n and reset_n
Xset_n_pdi set_s2 pdi_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series, wide for the drawn wiring of set_n and reset_n
Xreset_p_high_x reset_n high_x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xreset_p_low_y reset_n low_y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xreset_p_pdi_n reset_n pdi_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the set line, on in power-down
Xreset_n_high_x reset_n high_x reset_s1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series, wide for the drawn wiring of set_n and reset_n
Xreset_n_low_y reset_s1 low_y reset_s2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series, wide for the drawn wiring of set_n and reset_n
Xreset_n_pdi reset_s2 pdi_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series, wide for the drawn wiring of set_n and reset_n
Xhold_p_set hold set_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.22 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets Q within 0.2 ns at ss against the drawn wiring of hold, long for leakage
Xhold_p_fb hold hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long for leakage
Xhold_n_set hold set_n hold_s VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series, clears hold on a reset
Xhold_n_fb hold_s hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series, clears hold on a reset
Xhold_p_reset hold_n reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.22 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ resets Q within 0.2 ns at ss against the drawn wiring of hold_n, long for leakage
Xhold_p_fbn hold_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long for leakage
Xhold_n_reset hold_n reset_n hold_ns VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series, clears hold_n on a set
Xhold_n_fbn hold_ns hold VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series, clears hold_n on a set
Xq_p Q hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.22 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF next stage and the drawn Q wire in about 0.2 ns at ss, long for leakage
Xq_n Q hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS

* DONE
Xdone_p_a DONE set_n VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DONE drives the slice wire and the control block
Xdone_p_b DONE reset_n VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as done_p_a
Xdone_n_a DONE set_n done_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, as the PMOS
Xdone_n_b done_s1 reset_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as done_n_a
.ends
