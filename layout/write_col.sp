* lean-column write of a 1 through the drawn column cell into a cell of column 0 that holds 0
.include $ROOT/spice/lean_column_array.sp
.include $ROOT/spice/lean_column_rowdec.sp
.include $ROOT/spice/lean_column_slice.sp
.include $ROOT/spice/lean_column_ctrl.sp
.option klu

* SUPPLY
Vvdd VDD 0 {vdd}
Vlow lowsrc 0 0
Vhigh highsrc 0 {vdd}

* GATED SUPPLY
* The control block sits idle with PD and CLK low and supplies VDDG and VBN, as in the Rin deck of
* the sense cell. Its outputs are left open, and the bench drives the column cell itself.
Rclk lowsrc CLK 50
Rpd lowsrc PD 50
Ridle lowsrc IDLE 50
Xctrl CLK IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE PD IDLE RBL IDLE IDLE IDLE IDLE IDLE
+ RA0 RA1 RA2 RA3 WL_EN ctrl_pre_n ctrl_sel0 ctrl_sel1 ctrl_sel2 ctrl_sel3
+ ctrl_sel_n0 ctrl_sel_n1 ctrl_sel_n2 ctrl_sel_n3 ctrl_csa_en ctrl_sae ctrl_wr_en
+ ctrl_di0 ctrl_di1 ctrl_di2 ctrl_di3 CALS VBN PDI_CTRL PDI_N_CTRL VDDG VDD 0 lean_column_ctrl
Cvbn VBN 0 40f $ VBN route across four slices, estimate
Rrbl VDD RBL 50 $ the replica bitline idles precharged

* WRITE SEQUENCE
* Edges as the control block gives a write at fs: data set up before the cycle, precharge released,
* then the column select, WR_EN and the wordline together, held 10 ns, and precharge back once the
* wordline is down. The control block holds the wordline 10.2 ns at fs and 10.3 ns at ss.
Vdi disrc 0 pwl(0 0 4.4n 0 4.6n {vdd})
Vpre presrc 0 pwl(0 0 4.9n 0 5.1n {vdd} 15.4n {vdd} 15.6n 0)
Vcyc cycsrc 0 pwl(0 0 5.0n 0 5.2n {vdd} 15.0n {vdd} 15.2n 0)
Vcycn cycnsrc 0 pwl(0 {vdd} 5.0n {vdd} 5.2n 0 15.0n 0 15.2n {vdd})
Rdi disrc DI 50
Rpre presrc PRE_N 50
Rsel0 cycsrc SEL0 50
Rseln0 cycnsrc SEL_N0 50
Rwr cycsrc WR_EN 50
Rpx cycsrc PX 50
Rsel1 lowsrc SEL1 50
Rsel2 lowsrc SEL2 50
Rsel3 lowsrc SEL3 50
Rseln1 highsrc SEL_N1 50
Rseln2 highsrc SEL_N2 50
Rseln3 highsrc SEL_N3 50
Rcal lowsrc CAL 50

* WORDLINE
* The row decoder's own output stage, behind its power-down switches, drives the row.
Rpy highsrc PY 50
Rpdi lowsrc PDI 50
Rpdin highsrc PDI_N 50
Xhead HEAD PDI VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.22 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xfoot FOOT PDI_N 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrow PX PY WL FOOT HEAD VDD 0 lean_column_rowdec_row
Cpx PX 0 6.4f $ predecode line

* Besides the cell under test the row holds 15 cells and a replica, 31 access gates in all,
* lumped as the replica wordline's load in the row decoder: 16 with every terminal low and 15
* with source and drain high.
Xwl_low 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Xwl_high VDD WL VDD 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3
Cwl WL 0 10.2f

* CELL UNDER TEST
Xcell BL0 BLB0 WL VDD 0 lean_column_array_cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* BITLINE LOAD
* Each bitline carries the drains of its 16 access devices, lumped into one off device of 16
* times the width and junction (15 on column 0, beside the real cell), and 6.4 fF of wire.
Xdrains_bl0 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3
Xdrains_blb0 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3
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

* COLUMN CELL
Xcol BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3
+ PRE_N WR_EN DI CAL io iob VDDG VDD 0 lean_column_col

* IO LOAD
* The far tier's IO wire and the sense cell's input with its CSA off, which leaves the junctions
* of its loads and cross pair on io and iob. Load code 0 and offset code 8.
Cwire_io io 0 28f
Cwire_iob iob 0 28f
Rcsa lowsrc CSA_EN 50
Rsae lowsrc SAE 50
Rlt0 lowsrc LOAD_TRIM0 50
Rlt1 lowsrc LOAD_TRIM1 50
Rlt2 lowsrc LOAD_TRIM2 50
Rot0 lowsrc OFFSET_TRIM0 50
Rot1 lowsrc OFFSET_TRIM1 50
Rot2 lowsrc OFFSET_TRIM2 50
Rot3 highsrc OFFSET_TRIM3 50
Xsense io iob CSA_EN SAE CAL VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2
+ OFFSET_TRIM0 OFFSET_TRIM1 OFFSET_TRIM2 OFFSET_TRIM3 PDI Q DONE VDDG VDD 0 lean_column_slice
Cq Q 0 20f $ next stage
Cdone DONE 0 6f $ route to the control block

* FIGURES
* A failed measure keeps an old value, so each one starts from a mark that no run can give.
.control
save v(vdd) v(wl) v(xcell.q) v(xcell.qb)
tran 10p 20n 0 20p
let supply = v(vdd)[0]
let half = supply / 2

let t_wl = -1
let t_flip = -1
let q_end = -1
let qb_end = -1
meas tran t_wl when v(wl)=half rise=1
meas tran t_flip when v(xcell.q)=v(xcell.qb) cross=1
meas tran q_end find v(xcell.q) at=19.9n
meas tran qb_end find v(xcell.qb) at=19.9n

let q_final_v = q_end
let qb_final_v = qb_end
print q_final_v qb_final_v
if t_wl < 0
  echo "no wordline edge"
else
  if t_flip < 0
    echo "the cell did not flip"
  else
    if q_end < 0.9 * supply | qb_end > 0.1 * supply
      echo "the cell did not keep the written 1"
    else
      let flip_ns = (t_flip - t_wl) * 1e9
      print flip_ns
    end
  end
end
.endc
.end
