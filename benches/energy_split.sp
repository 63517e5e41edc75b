lean-column read-energy testbench with the energy of each block
.include $ROOT/benches/stimulus/metered_top.inc
.include $ROOT/benches/stimulus/energy.inc
.include $ROOT/benches/macro_fixture.inc
* Sparse 1.3, because KLU with the zero-volt supply meters cut its steps to a few ps near 1.5 ns
* and stalled, while Sparse takes the same 60 steps over the first 5 ns as KLU without meters.
.option sparse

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

* BLOCK METERS AND SLICE 0 SUPPLY DEVICES
save i(v.xmac.vmeter_vdd_xarray) i(v.xmac.vmeter_vdd_xrowdec) i(v.xmac.vmeter_vddg_xrowdec) i(v.xmac.vmeter_vdd_xctrl)
foreach k 0 1 2 3
  save i(v.xmac.vmeter_vdd_xcol{$k}) i(v.xmac.vmeter_vddg_xcol{$k})
  save i(v.xmac.vmeter_vdd_xslice{$k}) i(v.xmac.vmeter_vddg_xslice{$k})
end
foreach d pre_bl0 pre_bl1 pre_bl2 pre_bl3 pre_blb0 pre_blb1 pre_blb2 pre_blb3 pre_io pre_iob
  save @m.xmac.xcol0.x{$d}.msky130_fd_pr__pfet_01v8[id]
end
foreach d load_io load_io_0_0 load_io_1_0 load_io_1_1 load_io_2_0 load_io_2_1 load_io_2_2 load_io_2_3 load_iob load_iob_0_0 load_iob_1_0 load_iob_1_1 load_iob_2_0 load_iob_2_1 load_iob_2_2 load_iob_2_3 up_so up_sob return_up
  save @m.xmac.xslice0.x{$d}.msky130_fd_pr__pfet_01v8[id]
end
foreach d tail sae_p
  save @m.xmac.xslice0.x{$d}.msky130_fd_pr__pfet_01v8[id]
end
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

* SUPPLY SPLIT
* Currents into each block from VDD and VDDG, and the drain currents of slice 0's precharge, CSA
* and latch PMOS, which ngspice gives positive from source to drain. A slice is its column cell
* and its sense cell.
let array = i(v.xmac.vmeter_vdd_xarray)
let rowdec = i(v.xmac.vmeter_vdd_xrowdec) + i(v.xmac.vmeter_vddg_xrowdec)
let ctrl = i(v.xmac.vmeter_vdd_xctrl) - i(v.xmac.vmeter_vddg_xrowdec)
let slices = 0 * array
foreach k 0 1 2 3
  let slice{$k} = i(v.xmac.vmeter_vdd_xcol{$k}) + i(v.xmac.vmeter_vddg_xcol{$k}) + i(v.xmac.vmeter_vdd_xslice{$k}) + i(v.xmac.vmeter_vddg_xslice{$k})
  let ctrl = ctrl - i(v.xmac.vmeter_vddg_xcol{$k}) - i(v.xmac.vmeter_vddg_xslice{$k})
end
let precharge = 0 * array
foreach d pre_bl0 pre_bl1 pre_bl2 pre_bl3 pre_blb0 pre_blb1 pre_blb2 pre_blb3 pre_io pre_iob
  let precharge = precharge + @m.xmac.xcol0.x{$d}.msky130_fd_pr__pfet_01v8[id]
end
let csa = 0 * array
foreach d load_io load_io_0_0 load_io_1_0 load_io_1_1 load_io_2_0 load_io_2_1 load_io_2_2 load_io_2_3 load_iob load_iob_0_0 load_iob_1_0 load_iob_1_1 load_iob_2_0 load_iob_2_1 load_iob_2_2 load_iob_2_3 up_so up_sob return_up
  let csa = csa + @m.xmac.xslice0.x{$d}.msky130_fd_pr__pfet_01v8[id]
end
let latch = 0 * array
foreach d tail sae_p
  let latch = latch + @m.xmac.xslice0.x{$d}.msky130_fd_pr__pfet_01v8[id]
end
wrdata split.txt v(vdd) array rowdec ctrl slice0 slice1 slice2 slice3 precharge csa latch
.endc
.end
