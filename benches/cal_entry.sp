lean-column CAL entry testbench
.include spice/lean_column.sp
.include $ROOT/benches/stimulus/cal_entry.inc
.include $ROOT/benches/macro_fixture.inc
* Gear and a 0.2 ns maximum step, as in the backstop bench: in 1.6 ns steps at ss ngspice flipped a
* closed input latch, which is what this bench must not see from the simulator.
.option klu method=gear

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

save v(vdd) v(q0) v(q1) v(q2) v(q3) xmac.sae
tran 0.5n 300n 0 0.2n uic
rusage all

let sae = v(xmac.sae)
wrdata cal_entry.txt v(vdd) v(q0) v(q1) v(q2) v(q3) sae
.endc
.end
