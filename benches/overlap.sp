lean-column precharge-after-wordline testbench
.include spice/lean_column.sp
.include $ROOT/benches/stimulus/overlap.inc
.include $ROOT/benches/macro_fixture.inc
* Gear and a 0.2 ns maximum step, as in the backstop bench, so that the ringing of the trapezoidal
* rule in long steps does not count as a bitline rise.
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

* Words 30 and 31 both lie in row 7.
save v(vdd) v(q0) v(q1) v(q2) v(q3) xmac.sae xmac.wl7
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xmac.bl{$c} xmac.blb{$c}
end
tran 0.5n 200n 0 0.2n uic
rusage all

let sae = v(xmac.sae)
let wl7 = v(xmac.wl7)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bl{$c} = v(xmac.bl{$c})
  let blb{$c} = v(xmac.blb{$c})
end
wrdata overlap.txt v(vdd) v(q0) v(q1) v(q2) v(q3) sae wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
.endc
.end
