lean-column read-access testbench
.include spice/lean_column.sp
.include $ROOT/benches/stimulus/access.inc
.include $ROOT/benches/macro_fixture.inc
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

save v(vdd) v(q0) v(q1) v(q2) v(q3) xmac.wl0 xmac.wl15 xmac.sae
save xmac.done0 xmac.done1 xmac.done2 xmac.done3
save xmac.bl3 xmac.blb3 xmac.bl7 xmac.blb7 xmac.bl11 xmac.blb11 xmac.bl15 xmac.blb15
save xmac.xslice0.so xmac.xslice0.sob xmac.xslice1.so xmac.xslice1.sob
save xmac.xslice2.so xmac.xslice2.sob xmac.xslice3.so xmac.xslice3.sob
save @m.xmac.xslice0.xsource_so.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 1.44u 0 2n uic
rusage all
let wl0 = v(xmac.wl0)
let wl15 = v(xmac.wl15)
let sae = v(xmac.sae)
let done0 = v(xmac.done0)
let done1 = v(xmac.done1)
let done2 = v(xmac.done2)
let done3 = v(xmac.done3)
foreach c 3 7 11 15
  let bl{$c} = v(xmac.bl{$c})
  let blb{$c} = v(xmac.blb{$c})
end
foreach b 0 1 2 3
  let so{$b} = v(xmac.xslice{$b}.so)
  let sob{$b} = v(xmac.xslice{$b}.sob)
end
let i_source = @m.xmac.xslice0.xsource_so.msky130_fd_pr__nfet_01v8[id]
wrdata access.txt v(vdd) v(q0) v(q1) v(q2) v(q3) wl0 wl15 sae done0 done1 done2 done3 bl3 blb3 bl7 blb7 bl11 blb11 bl15 blb15 so0 sob0 so1 sob1 so2 sob2 so3 sob3 i_source
.endc
.end
