lean-column power-down testbench
.include spice/lean_column.sp
.include $ROOT/benches/stimulus/powerdown.inc
.include $ROOT/benches/macro_fixture.inc
.option klu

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

save v(vdd) i(vdd) v(q0) v(q1) v(q2) v(q3) xmac.sae
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xmac.wl{$r}
end
tran 0.1n 12.66u 0 5n uic
rusage all
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl{$r} = v(xmac.wl{$r})
end
let sae = v(xmac.sae)
wrdata powerdown.txt v(vdd) i(vdd) v(q0) v(q1) v(q2) v(q3) sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc
.end
