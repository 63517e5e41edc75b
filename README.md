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
   +--PRE_N SEL SEL_N CSA_EN SAE WR_EN CALS DI[3:0] VBN PDI VDDG--> 4 x lean_column_slice
                                      <-- DONE[3:0] --             precharge, 4:1 mux, write driver,
                                                                   CSA, latch, output hold --> Q[3:0]
```

## Results

Figures from the clean-clone run of `make test` on the schematic of every block (no layout is
drawn yet), with junction areas and the estimated wire loads of spice/lean_column.sp. Each figure
names the bench that made it; the corners are those of the sign-off configuration.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| checkerboard_typical | 256 bits | 256 | tt, 1.8 V, 27 C | checkerboard | met |
| checkerboard | 256 bits | 256 at every corner | every corner | checkerboard | met (sf from a run of this bench alone, after its sense window was moved) |
| access | 8 ns or less | 7.50 ns (6.84 ns at 85 C) | ss, 1.4 V, 0 C | access | met, on the schematic and not with the slice extracted |
| access_stretch | 6 ns or less | 7.50 ns | ss, 1.4 V, 0 C | access | missed (stretch) |
| offset_trimmed | 6 mV or less | 4.27 mV (sf, sample 17) | 20 samples a corner | offset | met |
| offset_trimmed_stretch | 3 mV or less | 4.27 mV, 11 of 100 samples above 3 mV | 20 samples a corner | offset | missed (stretch) |
| offset_untrimmed | printed | up to 15.6 mV | 20 samples a corner | offset | printed |
| offset_trim_range | 0 mV or more | 6.2 mV (ss, sample 8) | 20 samples a corner | offset | met |
| rin_every_code | positive | 277 to 1438 ohm | every corner and load code | rin | met |
| rin_selected | 1 kohm or less | 0.547 to 0.591 kohm | every corner | rin_select | met |
| read_energy | 6 pJ or less | 12.08 pJ | tt, 1.8 V, 27 C | energy | missed, open |
| powerdown_current | 5 uA or less | 0.16 uA | ff, 1.95 V, 85 C | powerdown | met |
| powerdown_retention | 256 bits | 256 | ff, 1.95 V, 85 C | powerdown | met |
| bias_startup | 100 ns or less | 78 ns (18 to 78 ns) | ss, worst of every corner | startup | met |
| model_access | 15 % or less | not built yet | | | open |
| trim_bench, trim_reset, trim_route, trim_slack_slow, trim_slack_fast | no failure, unknown or violation; no negative slack | not built yet | | | open |

Rows of the project's own configuration:

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| decoder_onehot | 0 lines | 0 | ss, ff | decoder | met |
| decoder_powerdown_wordline | 50 mV or less | 0.02 mV | ff | decoder | met |
| energy_bits | 256 bits | 256 | tt | energy | met |
| powerdown_wordline | 50 mV or less | 13.6 mV | ff | powerdown | met (read-back rerun on the same waveforms after the watch was moved to 10 ns after PD) |
| powerdown_q_held | 4 bits | 4 | ff | powerdown | met |
| access_stale_write | 100 mV or less | 4.56 mV | ss, 0 and 85 C | access | met |
| access_source_after_write | 2 % or less | 2.25 % (0.52 % at 85 C) | ss, 1.4 V, 0 C | access | missed, open |
| access_source_after_idle | 2 % or less | 0.03 % | ss, 1.4 V, 0 C | access | met |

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
| Q[3:0] | output | read data, held until the next read or CAL decision, through power-down too |
| PD | input | power-down: the array and Q hold their data, CLK is ignored; the first edge may come 100 ns after PD falls |
| CAL | input | calibration, static: wordlines off, IO lines joined through about 20 kohm, one latch decision per cycle at the falling CLK |
| LOAD_TRIM[2:0] | input | CSA load code, shared by the four slices, static |
| OFFSET_TRIMb[3:0] | input | latch offset code of slice b, static; 8 adds no trim and a higher code favours Q = 1 |

A, WE, D and CE pass transparent-low input latches, so decoding starts at the address edge. Setup and
hold are 0.5 ns each around the rising CLK. The latches stay shut until the wordline of the cycle is
down, so the next cycle's inputs may arrive while CLK is still high.

## Tools

The project needs ngspice (one thread a run), Python 3 with numpy, scipy and pytest, GNU make and the
SKY130 PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this design flow,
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
| signoff/ | the sign-off configuration, the locked limits it includes, and the open items |
| doc/ | design review, design notes and the datasheet |
