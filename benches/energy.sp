lean-column read-energy testbench
.include spice/lean_column.sp
.include $ROOT/benches/stimulus/energy.inc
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

save v(vdd) v(q0) v(q1) v(q2) v(q3) i(vdd) xmac.sae
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xmac.xarray.xr{$r}c{$c}.q xmac.xarray.xr{$r}c{$c}.qb
  end
end
tran 0.5n 2.67u 0 2n uic
rusage all

* INITIAL STATE
* Every storage node just before the first write, with 99 as the mark of a failed measure.
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = 99
    let qb = 99
    meas tran q find v(xmac.xarray.xr{$r}c{$c}.q) at=99n > measures.log
    meas tran qb find v(xmac.xarray.xr{$r}c{$c}.qb) at=99n > measures.log
    echo "$r $c $&q $&qb" >> initial.txt
  end
end

* READ-BACK
let sae = v(xmac.sae)
wrdata read.txt v(vdd) v(q0) v(q1) v(q2) v(q3) i(vdd) sae
.endc
.end
