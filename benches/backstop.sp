lean-column cycle backstop testbench
.include spice/lean_column.sp
.include $ROOT/benches/stimulus/backstop.inc
.include $ROOT/benches/macro_fixture.inc
* Gear, because the trapezoidal rule rang by +-20 mV on the fallen wordline in the long steps
* before the next edge.
.option klu method=gear
* The maximum step is 0.2 ns, because in 1.6 ns steps at ss ngspice flipped a closed input latch
* (the inner node of its keeper floats) and ended the stuck read on its own.

* PLANTED HAZARD
* A strong PMOS from the bench holds RBL at VDD around one read, so that read never gets SAE.
xhold xmac.rbl hold_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set wr_vecnames
set wr_singlescale
* LOAD CODE
let load_code = (@vload0[dc] + 2 * @vload1[dc] + 4 * @vload2[dc]) / @vdd[dc]
if load_code < 0
  echo "no load code for the skew class of this corner"
  quit
end
echo "load_code = $&load_code"

save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) xmac.sae xmac.csa_en xmac.wl1 xmac.wl10 xmac.rbl
tran 0.5n 270n 0 0.2n uic
rusage all
let sae = v(xmac.sae)
let csa_en = v(xmac.csa_en)
let wl1 = v(xmac.wl1)
let wl10 = v(xmac.wl10)
let rbl = v(xmac.rbl)
wrdata backstop.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) sae csa_en wl1 wl10 rbl
.endc
.end
