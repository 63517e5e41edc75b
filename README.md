# lean-column

lean-column is a 64-word by 4-bit single-port SRAM macro for the always-on domain of a wearable ECG
patch chip on SKY130. It runs from one supply of 1.4 to 1.95 V between 0 and 85 C and reads in 8 ns or
less at 1.4 V on the slow corner. The IO lines are sensed in current mode by a hybrid N/P-folded
current sense amplifier (CSA) biased from a constant-gm reference, and the sense latch is fired from a
replica column, so the strobe follows the array over process, supply and temperature.

```
 CLK CE WE A[5:0] D[3:0] PD CAL                          LOAD_TRIM[2:0] OFFSET_TRIMb[3:0]
        |                                                          |
  lean_column_ctrl --RA[3:0], WL_EN--> lean_column_rowdec --WL[15:0]--> lean_column_array
   | input latches, cycle state,     <------------- WLR --+                 16 x 16 6T cells
   | column select, RBL detector,   <---------------------------- RBL ---- + replica column
   | constant-gm reference (VBN),                                           | BL/BLB[15:0]
   | PD header and drivers                                                  |
   +--PRE_N SEL SEL_N WR_EN CALS DI[3:0] VDDG------------------> 4 x lean_column_col
   |                                                     precharge, 4:1 mux, write driver, CAL switches
   |                                                                        | io, iob
   +--CSA_EN SAE CALS VBN PDI VDDG----------------------------> 4 x lean_column_slice
                                      <-- DONE[3:0] --             CSA, offset trim, latch,
                                                                   output hold --> Q[3:0]
```

## Results

Figures on the schematic of every block, with junction areas, the estimated wire loads of
spice/lean_column.sp and the production load code of each corner, from the clean-clone CI run of
commit bc75118 (make test 4374 s). The macro's configuration simulates the slice schematic. The
drawn column cell and sense cell pass DRC, LVS and their rows extracted in their own
configurations (below). With the sense cell extracted in the macro, the offset is missed (last
table), so it is not yet the slice that the macro benches use.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| checkerboard_typical | 256 bits | 256 | tt, 1.8 V, 27 C | met |
| checkerboard | 256 bits | 256 at every corner | every corner | met |
| access | 8 ns or less | 7.12 ns (6.60 ns at 85 C) | ss, 1.4 V, 0 C | met on the schematic |
| access_stretch | 6 ns or less | 7.12 ns | ss, 1.4 V, 0 C | missed (stretch) |
| offset_trimmed | 6 mV or less | 3.57 mV (ss, sample 8) | 20 samples a corner | met |
| offset_trimmed_stretch | 3 mV or less | 3.57 mV | 20 samples a corner | missed (stretch) |
| offset_untrimmed | printed | up to 17.8 mV | 20 samples a corner | printed |
| offset_trim_range | 0 mV or more | 7.3 mV (fs, sample 13) | 20 samples a corner | met |
| rin_every_code | positive | 268 to 1382 ohm | every corner and load code | met |
| rin_selected | 1 kohm or less | 0.556 to 0.578 kohm | every corner | met |
| read_energy | 6 pJ or less | 12.46 pJ | tt, 1.8 V, 27 C | missed, open |
| powerdown_current | 5 uA or less | 0.110 uA | ff, 1.95 V, 85 C | met |
| powerdown_retention | 256 bits | 256 | ff, 1.95 V, 85 C | met |
| bias_startup | 100 ns or less | 78.3 ns (17.9 to 78.3 ns) | ss, worst of every corner | met |
| model_access, trim_bench, trim_reset, trim_route, trim_slack_slow, trim_slack_fast | | not built yet | | open |

The access figure runs from the address at its setup time, 0.5 ns before the rising CLK, to Q at
half the supply, with about 20 fF on each Q (a minimum inverter behind 75 um of wire); an address
presented earlier adds its lead, and a heavier load on Q adds delay.

Rows of the project's own configuration, from the same run:

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| offset_trim_tracking | 6 mV or less | 5.22 mV (ss), 2.27 mV (sf) | ss, sf | met |
| sae_skew_kept, sae_skew_kept_sf | 90 % or more | 97.8 % (ss, 0 C), 96.6 % (ss, 85 C), 98.6 % (sf) | ss, sf | met |
| sae_skew_reads, sae_skew_reads_sf | 0 reads | 0 | ss, sf | met |
| sae_skew_kept_fs_low | 90 % or more | 94.9 % (0 C), 92.1 % (85 C) | fs at 1.4 V, 0 and 85 C | met |
| sae_skew_reads_fs_low | 0 reads | 0 | fs at 1.4 V, 0 and 85 C | met |
| energy_bits | 256 bits | 256 | tt | met |
| powerdown_wordline | 50 mV or less | 13.1 mV | ff | met |
| powerdown_q_held | 4 bits | 4 | ff | met |
| access_stale_write | 100 mV or less | 4.73 mV | ss, 0 and 85 C | met |
| access_source_after_write | 2 % or less | 0.85 % | ss, 0 and 85 C | met |
| access_source_after_idle | 2 % or less | 1.10 % | ss, 0 and 85 C | met |
| backstop_wordline, backstop_csa | 50 mV or less | 9.10 mV, 1.16 mV | ss, ff | met |
| backstop_bits | 16 bits | 16 | ss, ff | met |
| precharge_after_wordline | 100 mV or less | 14.0 mV (fs), 9.3 mV (ff) | fs, ff | met |
| cal_entry_reads | 12 bits | 12 | ss, sf | met |
| decoder_onehot | 0 lines | 0 | ss, ff | met |
| decoder_powerdown_wordline | 50 mV or less | 0.02 mV | ff | met |

Outside CI, each block's shortest bench was run once at six crossed corners (slow at 1.95 V and
cold, fast at 1.4 V and hot, fs at 1.4 V and hot, sf at 1.95 V and cold, and ss and ff with the
resistors and capacitors of the other extreme). Every block worked and every row of the
specification that those benches carry was met, except that the latch kept only 85.7 % of its
input at fs, 1.4 V, 85 C and 88.2 % at ss, 1.4 V, 85 C with low resistors and capacitors, against
the 90 % of the sae_skew rows (every read right). One neutraliser a side and an 18 um input tail,
in the schematic and the drawn sense cell, mend it: 92.1 % and 94.5 % on the schematic, and the fs
crossing is now a pair of rows (sae_skew_kept_fs_low, sae_skew_reads_fs_low). The design notes
(Crossed corners, Neutralisers for the crossings) give every figure.

The slice is drawn as two cells by layout/lean_column_slice.tcl: the column cell at the 12 um
pitch of its four columns under the array, and the sense cell at 24 um, two side by side under the
four column cells in two tiers. Each has its own configuration (signoff/lean_column_col.toml and
signoff/lean_column_slice.toml), from the clean-clone CI of commit bc75118 (the wiring from `make wiring` on the sense
cell's extracted netlist):

| Row or check | Limit | Figure | Source |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules, both cells | 0 errors | 0 | layout |
| LVS, sense cell | match | 189 devices and 19 ports match | layout |
| LVS, column cell | match | 44 devices and 25 ports match | layout |
| rin_every_code (sense cell) | positive | 268 to 1399 ohm | extracted sense cell |
| col_write (column cell), fs | 5.0 ns or less | 0.237 ns | extracted column cell |
| size, column cell | 4 columns of 3.0 um | 12.0 x 54.9 um | layout |
| size, sense cell | 8 columns of 3.0 um | 24.0 x 114.2 um | layout |
| wiring of so, sob | 30 fF or less, within 1 fF (plan) | 57.2, 49.9 fF | extracted sense cell (`make wiring`) |
| wiring of x, y | 12 fF or less (plan) | 23.3, 25.5 fF | extracted sense cell |
| decision and DONE nets | 6 fF or less (plan) | 5.4 to 10.7 fF | extracted sense cell |
| trim switched drains | 4 fF or less (plan) | 4.2 to 11.5 fF | extracted sense cell |

The macro with the sense cell extracted in all four slices, from `signoff sim` of a copy of the
macro's configuration with the sense cell's layout key (outside CI). Access, SAE to DONE and
sae_skew were run on this tree; the other extracted figures are of the cell before the latch's
neutralisers and 18 um tail, and were not rerun:

| Figure | Limit | Extracted | Schematic |
|---|---|---|---|
| access at ss, 0 C / 85 C | 8 ns or less | 7.96 / 7.38 ns | 7.12 / 6.60 ns |
| SAE to DONE at ss, 0 C | | 1.80 ns | 0.96 ns |
| latch input at SAE, ss, 0 C | | 9.5 mV | 25.5 mV |
| current-source error at SAE after a write, ss, 0 / 85 C | 2 % or less | 4.9 / 8.2 % | 0.83 / 0.85 % |
| trimmed offset, worst of 32 decided samples (20 at sf, 4 at tt, ff and fs) | 6 mV or less | 13.7 mV (fs); 15 of 20 runs at ss ended undecided | 3.57 mV |
| trim tracking, sf | 6 mV or less | 6.59 mV; ss ended undecided | 2.27 mV |
| sae_skew kept, ss 0 C / ss 85 C / sf | 90 % or more | 95.2 / 97.0 / 91.1 % | 97.8 / 96.6 / 98.6 % |
| sae_skew kept, fs 1.4 V 85 C (crossed) | 90 % or more | 85.5 % | 92.1 % |
| trim range covers the untrimmed spread | 0 mV or more | missed: with mismatch on the whole macro a slice's offset can lie beyond code 15, and that slice then misreads | 7.3 mV |

The design notes (Column cell and sense cell) give each attempt, the wiring against the
floorplan's targets, the trim kick that the drawn trim network gives a read and the latch's
decision on its drawn wiring. The extracted sense cell misses access, the offset and the wiring
targets, so the macro's configuration still simulates the slice schematic (signoff/pending).

![Drawn sense cell, from the GDS of layout/lean_column_slice.tcl](doc/slice_layout.png)

![Drawn column cell, from the GDS of layout/lean_column_slice.tcl](doc/column_layout.png)

The pictures are the drawn layout, made by `make layout-image` (layout/slice_image.py) from the GDS
that `make layout` writes on this tree. The 24 um sense cell is cut between rows into two segments
that stand side by side, read from the left starting at the column cell's edge, with the
floorplan's group names.

Every row still open is listed with its reason in signoff/pending, which CI prints.

## Commands

The main job writes a physical checkerboard into all 64 words at typical (1.8 V, 27 C) and reads it
back:

    make checkerboard

The tests build the generated stimulus and check it against the committed copy, run the Python tests,
and then run the sign-off of every configuration in signoff/:

    make test

One bench at one corner while designing: `make sim BENCH=access CORNER=ss`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | one domain, 1.4 to 1.95 V |
| CLK | input | a rising edge with CE high starts a cycle; the cycle is 20 ns with CLK high for 10 ns |
| CE | input | cycle enable |
| WE | input | 1 writes D, 0 reads into Q |
| A[5:0] | input | A[5:2] row, A[1:0] column; bit b of a word sits in physical column 4b + A[1:0] |
| D[3:0] | input | write data |
| Q[3:0] | output | read data, held until the next read or CAL decision, through power-down too; rated for about 20 fF (a minimum inverter behind 75 um of wire) |
| PD | input | power-down: the array and Q hold their data, CLK is ignored; the first edge may come 100 ns after PD falls |
| CAL | input | calibration, sampled with A, WE, D and CE: wordlines off, IO lines joined through about 20 kohm, one latch decision per cycle at the falling CLK |
| LOAD_TRIM[2:0] | input | CSA load code, shared by the four slices, static |
| OFFSET_TRIMb[3:0] | input | latch offset code of slice b, static; 8 adds no trim and a higher code favours Q = 1 |

A, WE, D, CE and CAL pass transparent-low input latches, so decoding starts at the address edge.
Setup and hold are 0.5 ns each around the rising CLK for all of them, CAL included, so logic that
launches CAL from a clock edge changes the mode of the next cycle and never of the cycle in
progress. The latches stay shut until the wordline of the cycle is down, so the next cycle's inputs
may arrive while CLK is still high.

## Tools

The project needs ngspice (one thread a run), Magic, netgen and KLayout, Python 3 with numpy, scipy and
pytest, GNU make and the SKY130 PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this design flow,
installed on the machine (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the list of open items in signoff/pending, which CI
prints at the end of every run.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written SPICE subcircuit per block, and the top level lean_column.sp with the wire loads between blocks |
| benches/ | ngspice testbenches; benches/stimulus/ is generated by `python3 -m lean_column.stimulus` |
| lean_column/ | measurement code in Python (read-back, access, offset search, settling) |
| tests/ | pytest tests of the measurement code; tests/cases/ holds inputs the project wrote |
| layout/ | the Magic Tcl script that draws the column cell and the sense cell, their LVS netlists and generator, the sense cell's Rin deck, the column cell's write deck, the layout fault |
| signoff/ | the sign-off configurations of the macro, the sense cell and the column cell, the locked limits they include, and the open items |
| doc/ | design review, design notes and the datasheet |
