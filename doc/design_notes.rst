Design notes
============

Failures met while building the macro, each with its cause and the fix that was made. Figures come
from schematic simulation with junction areas and the estimated wire loads of spice/lean_column.sp.

Device corners
--------------

We checked both skew sections of the kit before placing the corners. With w=1 l=0.15 at Vgs = Vds =
VDD, the sf section at 1.4 V and 85 C gives 274 uA for the NMOS against 201 uA at ss, and 85 uA for
the PMOS against 83 uA at ss. The NMOS is the fast device in sf, against the section's label, so the
strong-PMOS conditions (hardest write, smallest Rin) belong on fs at 1.95 V and 0 C.

The kit's pfet_01v8 at l=0.15 leaks about 53 nA/um at ff, 1.95 V, 85 C, against 17 pA/um at l=0.22.
Every PMOS that is off in power-down with the ungated VDD on one side therefore uses l=0.22 or more,
including the cell pull-ups and all headers.

Netlist
-------

- Node names in ngspice are case-insensitive. The first control netlist named the latched write
  enable ``we``, which is the pin ``WE``, so the input latch shorted its own input to its output and
  every cycle after the first became a read. Latched signals now carry the suffix ``_l``.
- An end-of-line comment that starts with ``*`` is read by ngspice as more instance parameters. A
  comment such as ``* w=5 ...`` changed a device width. Reasons beside a device start with ``$``.

Sense timing
------------

- The first integrated read at tt returned the complement of word 0. The replica bitline had only
  its own junctions and wire, so it fell in 0.3 ns and SAE fired 0.45 ns after the wordline, while
  the sense outputs were still settling from their idle level. A 8 x 8 um MIM capacitor on RBL in the
  control block held SAE about 1.8 ns after the wordline at tt. The delay still follows the
  cell current at the other corners, because the replica cell discharges it.
- With that capacitor the access bench gave 8.94 ns at ss, 1.4 V, 0 C (8.19 ns at 85 C), of which
  4.9 ns ran from the wordline to SAE. The capacitor is now 6 x 6 um. Access is 7.46 ns at 0 C and
  6.83 ns at 85 C (wordline to SAE 3.4 ns), and at tt SAE comes 1.3 ns after the wordline with
  26 to 40 mV at the latch input, against 37 to 40 mV before.

Bias
----

- VBN carries 3.3 pF (decoupling, the eight current-source gates and wire). A single unit diode at
  5 uA needed 120 to 290 ns to settle it, against the start-up limit of 100 ns. The reference now has
  a boost of twelve copies of its own cell, which regulate VBN during a window after power-up or PD
  and then fade out over about 1 us.
- A supply ramp of 1 us fails the start-up row at every corner, because the reference moves about
  22 %/V without cascodes and the last 10 % of the ramp alone moves it 3 to 20 %. The startup bench
  ramps VDD in 200 ns.
- The startup bench tied RBL to VDD through 50 ohm. Once the replica precharge device was added,
  that path fed the collapsed VDDG in power-down, which sat at 0.2 V with 122 uA from the supply,
  and the bench failed at every corner. RBL now carries the lumped replica column as in the macro,
  and VDDG falls to 0.1 mV in power-down (settle_ns 70 ns at ss).
- The trapezoidal rule gave false spikes on the switching nodes of the start-up circuit, so the
  startup bench integrates with Gear.

Power-down wordlines
--------------------

- The first whole run gave 2.0 V for the highest wordline in power-down at ff. The power-down
  bench enters PD 3 ns into a write and 1 ns into a read, so the row of that cycle is up when PD
  rises, and the check watched from that instant. The row fell below 2 mV within 5 ns both times,
  and the 0.3 V on every wordline at the first picosecond came from the start of the run with
  ``uic``. The watch now starts 10 ns after PD rises, and the same run gives 13.6 mV.

Current-source kick on VBN
--------------------------

- The CSA current sources are switched at their common source by CSA_EN. With the switch open the
  shared source floats up to about 0.88 V and the sources lose their channel. At each enable the
  eight sources took their channel charge from VBN, which fell 47 mV in the first read at tt and
  drifted up by 7 mV over successive reads. The current at SAE was 30 to 36 uA against 49 uA
  settled. A fixture of four slices on the reference, with CSA_EN pulsed 5 ns in every 20 ns,
  showed the same figures.
- Fix, first attempt: two NMOS capacitors on VBN in each slice, with source and drain on CSA_EN,
  which lose their channel as the sources gain theirs. In the same fixture, cancelling devices of
  0.5, 0.6, 0.7, 1.0 and 1.5 times a source left VBN at SAE 9 mV low, 2 mV low, 6 mV high, 28 mV
  high and 63 mV high in the first read at tt. At 0.6 the current at SAE stays within 46 to 50 uA
  at tt over ten reads, and within 34.5 to 37.8 uA at ss, 1.4 V, 0 C. The residual comes from the
  disable edge, where the sources give their charge back slowly as the shared source floats up,
  while the cancelling devices take theirs at once. In the macro's access bench at ss this left
  6.7 % (0 C) and 4.0 % (85 C) after a write, and 2.4 % and 3.2 % after 1 us of idle cycles.
- Fix, second attempt: a PMOS drives the shared source to VDDG while CSA_EN is low, so both edges
  are fast and the two charges meet in time. The same fixture, now ending in a 30 ns enable that
  gives the settled current, swept the cancelling devices at 0.6, 0.7 and 0.8 of a source. At 0.7
  the error at SAE over ten reads stays within -1.0 to +0.9 % at ss, 1.4 V, 0 C and -0.5 to +1.0 %
  at tt, against -3.6 to -0.5 % at 0.6 and +1.5 to +2.3 % at 0.8. In the access bench at ss the
  error is now 2.25 % (0 C) and 0.52 % (85 C) after a write, and 0.03 % and 0.01 % after idle
  cycles. The read after a write still misses the 2 % row at 0 C and stays on the open list.

Sense path, stage 2 first cut
-----------------------------

Figures below come from a one-slice read fixture of our own (scratch, not in CI): the reference and
header of lean_column_ctrl, one bit cell on BL0/BLB0, a wordline driver, and the replica column and
SAE gates copied from lean_column_ctrl, at the corner's supply, temperature and production load
code. Energy is the charge drawn by the slice's VDDG and VDD pins over one read, less an idle run,
times the supply, with CSA_EN, SAE and precharge ending 0.3 ns after DONE.

- **Latch too slow (R15).** Stage 1 took 1.25 ns from SAE to DONE at ss, 1.4 V, 0 C in the fixture
  (1.36 ns in the macro). The stacked PMOS-input latch reset its internal nodes px and py to ground,
  and 28 input units and 34 trim units with their switches loaded px, py and the tail, so px and py
  needed 0.35 ns to rise before the outputs moved. Fewer units alone made it slower (4 units a side:
  1.98 ns; 8 units: 1.46 ns), because the integration is limited by the input current. Fix: the input
  units drive the outputs x and y directly (8 units of 1 um a side), with the NMOS cross pair for
  regeneration, faster decision inverters (switch point near half the supply) and a stronger SAE
  inverter: 0.73 to 0.78 ns in the fixture, 0.93 ns (0 C) and 0.79 ns (85 C) in the macro. A
  low-threshold NMOS pair and wider devices gained nothing. 5 to 10 fF of wire (7 fF, plain
  capacitors marked as estimates) sit on so, sob, x, y and the tail node; px and py no longer exist.
- **Static current of the direct latch.** With the input units on the outputs, the losing side drew
  the tail current through its input units and its NMOS for as long as SAE stayed high (0.2 pC a
  read at tt). Fix: the input tail is a NAND of SAE and not DONE, so it turns off at DONE, and a small
  keeper pair (0.42 um) on its own switch holds the result.
- **Latch keeper mismatch did not track (R16).** With a 2 um cross PMOS pair, a 10 mV shift of one of
  them moved the read offset by 2.2 mV at ss, 1.4 V, 0 C but by 4.5 mV at 1.8 V, 27 C, so a die
  trimmed at 1.8 V kept 6.4 mV at ss (sample 2 of the ss mismatch run, untrimmed 14.3 mV, code 2
  against 4). At 0.42 um the same shift moves the offset by 0.4 and 0.9 mV, and the sample keeps 1.9 mV.
- **Trim step followed the latch overdrive (R16).** The trim is now in the CSA: a binary set of 16
  alike units biased from VBN is steered to SO or SOB by the code, so the step is a current at the
  sense outputs and follows the output resistance as a source mismatch does. Units of the source's
  own type followed the reference current, which falls 24 % from 1.8 V, 27 C to ss, 1.4 V, 0 C while
  the source gm falls 9 %: the step fell to 0.79 of its production value against 0.91 for the
  offset of a shifted source. Low-threshold units (nfet_01v8_lvt) at a higher overdrive track within
  2 to 4 % at ss, sf and fs. Binary widths in one device each left 1.6 to 4 mV at code 8 from the
  narrow-width effect; alike units leave under 0.1 mV. Step in the offset bench: tt 4.13, ss 3.51,
  ff 4.45, fs 3.49, sf 4.77 mV (all at most 5), range 24.4 mV or more towards code 15.
- **Trim units kicked VBN.** 19 units of 0.42 x 8 um on the switched common source of the CSA took
  their channel charge from VBN at every edge: VBN 27 mV low at SAE in the one-slice fixture with the
  old cancelling devices, and in the macro access bench the current-source error was 16.6 % after a
  write at 85 C and a read at 0 C returned the wrong data. Fix: the CSA sources and the trim units
  keep their channel and CSA_EN switches their drains; the cancelling devices move to csa_en_n
  (8.5 um each). VBN at SAE moves by under 0.5 mV in the fixture. This is also the third attempt at
  access_source_after_write: 1.06 % at 0 C and 0.79 % at 85 C (row 2 %), after idle 0.54 and 0.76 %.
- **Source current rose with the drain switch.** Without the 20 mV drop of the shared return the
  sources carried 60 instead of 48 uA at tt. They are now 8 um instead of 10 um.
- **Slice energy (R14)**, tt, production load code 2, same fixture: stage 1 1.47 pJ from the slice
  supply (1.64 pJ with the CSA_EN pin charge), latch with trim units on the switched return 1.56,
  drain-switched 1.66 (sources at 60 uA), tail cut at DONE 1.60, sources at 8 um 1.50, trim units
  at l=8 and 8.5 um cancelling devices 1.53, keeper at 0.42 um 1.53 pJ (1.58 pJ with the CSA_EN pin). The read draws about 0.24 pJ of cell current through the IO loads
  while the wordline is up, 0.31 pJ in the two source branches, 0.17 pJ on csa_en_n (cancelling
  devices) and about 0.3 pJ in the latch and its tail gate. The 0.9 pJ aim is not reached: the
  source current is held by Rin at the production codes, and the on-time is set by the control block.
- **Latch keeper decided the ss and sf misses (R16, R3).** In 20-sample runs (seeds 1 to 20) the
  first cut missed 6 mV of trimmed offset in one sample at each corner: ss seed 6 at 6.37 mV
  (untrimmed 7.1 mV, code 4) and sf seed 19 at 6.14 mV (untrimmed 3.1 mV, code 6, two steps the
  wrong way). For the ss sample the read offset was 10.75 mV at 1.8 V, 27 C and 7.17 mV at ss,
  1.4 V, 0 C (ratio 0.67), while the step moved from 3.57 to 3.13 mV (0.87). A 10 mV shift on single
  devices gave these ratios of the offset at ss to that at 1.8 V, 27 C: CSA source 0.91, CSA load
  0.88, latch input 0.99, latch NMOS 1.03, CSA cross PMOS 0.77, latch keeper 0.40. The keeper pair
  was powered from SAE together with the input tail, so its 0.42 um devices, the worst matched in
  the latch, shared every decision with a weight that falls at low supply. Fix: a second 2 um
  switch (gate done_n) in series with the keeper supply, so the keeper is powered only once DONE
  has risen and the input tail is off, and takes no part in the decision. With the same seeds, ss
  seed 6 reads 0.49 mV untrimmed and stays at code 8, and sf seed 19 at load code 6 reads 6.30 mV
  untrimmed and 3.39 mV trimmed at code 6. The keeper was found by taking it out of the decision,
  not by per-device mismatch runs, and the devices placed after the new switch in the netlist can
  draw other values for the same seed, so the comparison is not device for device.
- **Latch slightly slower without the keeper.** The keeper no longer adds to the regeneration before
  DONE. In the one-slice fixture at ss, 1.4 V, 0 C, SAE to DONE is 0.81 ns (Q = 0) and 0.78 ns
  (Q = 1), against 0.78 and 0.76 ns with the first cut, about 25 ps more (0.38 against 0.35 ns at
  tt). The slice energy at tt in the same fixture is 1.55 pJ a read against 1.53 pJ, because CSA_EN
  and SAE end later with DONE. The macro access and energy benches were not run on this slice.
- **CAL search of the bench.** The bench took one CAL decision per bit, while the production trim
  takes the majority of three. The bench now takes up to three CAL cycles per bit and stops once two
  agree. In one ngspice session the repeated cycles give the same decision, so the first cut's
  ss seed 6 kept code 4 and 6.37 mV. The difference of a single decision near the flip point between
  sessions was not examined further.
- **Production load code at sf.** A fresh rin sweep at the five corners gives Rin 578 ohm at load
  code 5 at sf (601 ohm in the stage-1 sweep), so the table now holds code 5 for sf. The other
  classes keep their codes (tt 2, ss 6, ff 1, fs 1). Rin at every code lies between 268 ohm (ff,
  code 7) and 1382 ohm (ss, code 0).
- **Results after the keeper change.** The offset runs rerun signoff's sample header with fixed
  seeds, three at a time (seeds 1 to 20 at ss and sf). The rin sweep, rin_select and trim_track ran through
  ``signoff sim``. The trim_track residuals are for dice forced to -30, -20, +20 and +30 mV. Only
  seed 1 ran at tt, ff and fs, where at least 5 samples are still to run.

  ======  =======================  ====================  =======  ==================  ================  =================  ============  ==========================
  Corner  Rin, codes 0 to 7 (ohm)  Load code, Rin (ohm)  Samples  Untrimmed max (mV)  Trimmed max (mV)  Headroom min (mV)  Step (mV)     trim_track residuals (mV)
  ======  =======================  ====================  =======  ==================  ================  =================  ============  ==========================
  tt      321 to 862               2, 561                1        1.66                1.66              25.29              3.85 to 3.85
  ss      512 to 1382              6, 556                20       17.45               3.72              8.93               3.51 to 3.92  +1.12, -1.31, -1.50, +5.01
  ff      268 to 732               1, 569                1        0.57                0.57              31.19              3.97 to 3.97
  fs      272 to 728               1, 570                1        0.78                0.78              23.01              3.40 to 3.40
  sf      483 to 1316              5, 578                20       18.37               3.50              15.81              4.37 to 4.69  +2.73, +2.92, -1.50, +0.29
  ======  =======================  ====================  =======  ==================  ================  =================  ============  ==========================

- **Trim tracking bench.** trim_track shifts the gate of Xsource_so to force about -30, -20, +20 and
  +30 mV untrimmed at the corner, finds the code in CAL at 1.8 V, 27 C and reads the residual at the
  corner. Without mismatch: ss residuals -0.65, +1.40, -0.46 and +5.99 mV (the +30 mV die runs out of
  range at code 15: 7 steps of 3.5 mV), sf +4.51, -0.46, -2.76 and -1.43 mV. Worst 5.99 and 4.51 mV
  against 6 mV. The stage-1 trim scaled by 0.77 from 1.8 V to ss and left about 7 mV on a 20 mV die.
- **Offset bench timing (R18).** The fixture now raises a wordline through a predecoder and a row of
  lean_column_rowdec, fires SAE through the replica path copied from lean_column_ctrl, and draws the
  test current from one bitline in proportion to the wordline voltage. In CAL the wordline stays low
  and SAE follows the falling clock. Each read ends DECIDE after the SAE time of the first run at the
  same mode, supply and temperature (the replica does not depend on the test current or the code),
  which removes up to 2.4 ns of each transient.
- **Mismatch runs outside signoff.** signoff runs every sample of a --samples run at once, so the
  20-sample runs were made by rerunning its sample header with other seeds, three at a time. Those
  runs need signoff's .spiceinit (ngbehavior=hsa): without it the mismatch draws differ and the same
  seed gave 5.9 instead of 14.3 mV untrimmed.

Simulation time
---------------

- ngspice caps its time step at the print step when no maximum step is given. A first whole-macro
  run with a 20 ps print step advanced about 20 ns a minute. The macro benches use a 0.5 ns print
  step and a 2 ns maximum step.
- With the step left to the truncation-error control, the tt checkerboard read 168 to 188 of 256
  bits, and every failure looked like a latch offset of about 30 mV towards Q = 1. The cause was
  the simulation. The latch outputs first rise together and the deciding difference is too small
  for the error control to see, so ngspice took 0.3 ns steps through the regeneration, and the
  latch resolved at random against a correct input of 35 to 40 mV. A short run of four writes
  and six reads at tt gave the same input with a 20 ps and a 50 ps maximum step, and every read
  right. The stimulus generator now adds a source that drives nothing and has 17 corners through
  the sense window of each read. Each corner is a breakpoint, after which ngspice cuts the step to
  a tenth of the next interval and lets it double, so the window is crossed in steps of 16 to
  120 ps. The window follows the supply, from 1.2 to 3.8 ns after the edge at 1.8 and 1.95 V and
  from 3.0 to 7.4 ns at 1.4 V, and the read-back fails a run whose SAE falls outside it with less
  than 1 ns to spare. That check stopped the first whole run at sf, where SAE came 3.54 ns after
  the edge, before a window that then started at 3.6 ns. The short run, with one window from 1 to 9.6 ns for every corner, read every
  word right in 285 s, against 1242 s with a 20 ps maximum step.
- The supply choice was first made with ``.if`` in the stimulus. That broke the kit's own
  parameters (``rrdl``, ``cp1f`` and others were undefined), and every macro run stopped in the
  netlist. The start and spacing of the grid are now parameters chosen by a ternary on ``vdd``.
- The trapezoidal rule rang on the CSA in the long steps between sense windows. In the CAL cycle
  of the access bench at ss, 0 C, the current-source current swung between 30 and 44 uA from one
  0.4 to 1.7 ns step to the next, and the settled value read 32.9 uA against 35.6 uA, which made
  both current-source rows fail by 6 to 8 %. The access bench now integrates with Gear, as the
  startup bench already did. Gear costs 38 % more time points in the short run of ten cycles, so
  the checkerboard, energy and power-down benches keep the trapezoidal rule. Their reads are
  decided inside the grid, and a ringing supply current cancels in the energy integral.
- Each instance of the kit's MOSFET carries its own copy of the binned models. A whole-macro run
  holds about 2.9 GB. With eight such runs sharing the 24 GB of the machine, the kernel killed two for
  memory. Building the netlist takes under a minute of each run. The Makefile therefore gives
  signoff one job per 3.6 GB.
- The power-down bench spends 11 of its 12.66 us in power-down, where nothing switches. Its
  maximum step is 5 ns, so that the window does not cost 5,000 steps of 2 ns.

Control block and macro benches, stage 2
----------------------------------------

- The macro benches ran load code 4 in every slice, a code that production never selects. A deck
  run by signoff does not get ``SIGNOFF_CORNER`` (only command benches and post scripts do), and
  ngspice's control language reads only environment variables with lower-case names, so the deck
  cannot ask for its corner. The generated ``trims.inc`` reads the skew class from the threshold
  shifts in the kit parameters that signoff includes (N and P each fast, typical or slow), as
  production reads it from the process monitor, and picks the load code of the production table in
  ``lean_column/rin_select.py``. A class that the table lacks gives -1, and the deck then stops
  before its analysis, which signoff reports as a run without analysis. Each macro bench prints
  ``load_code``: 2 at tt, 6 at ss and sf, 1 at ff and fs (checked on the kit's five sections). At
  fs with code 1 the checkerboard reads 256 of 256 bits (SAE at most 1.87 ns after the edge). At
  ff with code 1 the power-down bench gives 0.099 uA, 256 bits held and 13.7 mV on the highest
  wordline, and at ss, 0 C with code 6 the access bench gives 7.492 ns.
- A replica that never fired held the wordline and the CSA until RBL recovered, so the next
  cycle was lost. Ending such a cycle at the next rising edge would leave the bitlines of the
  unselected columns discharged by the stuck wordline with well under 1 ns to restore them, and
  the transparent-low input latches, held shut by the busy cycle, would have missed the next
  cycle's pins. The backstop therefore ends a read or CAL cycle that is still busy a fixed delay
  after CLK falls (a res_high_po and MIM RC, emptied while CLK is high), which is after the CAL
  decision and before the next edge. The backstop bench holds RBL at VDD with a strong PMOS from
  the bench around one read. At ss the stuck wordline falls 6.55 ns after CLK falls, and the
  wordline and CSA_EN stay below 3 mV from 0.5 ns before the next edge. At ff the stuck read ends
  2.22 ns after CLK falls, with the wordline below 5.3 mV and CSA_EN below 0.6 mV. At both corners
  the write after it and the four reads that follow are right (16 of 16 bits). Whether 2.2 ns at
  ff leaves every CAL decision of a near-balanced latch its time has not been simulated.
- The first backstop took its clock from the strobe's own nodes (``ckn`` and ``ck``). The access
  bench at ss, 0 C, code 6 gave 7.525 ns with 2.393 ns from the address to the wordline. The
  backstop now has its own inverter on the CLK pin, and gives 7.492 and 2.368 ns, against 7.481
  and 2.347 ns for the control block without a backstop at the same code. The last 11 ps of
  access are not explained yet. A droop of VDDG from the backstop gates that switch with the
  clock edge is the likely cause, and moving them to VDD would cost power-down leakage.
- With 170 kohm the stuck read at ss ended 7.8 ns after CLK fell, 2.2 ns before the next edge, so
  the resistor is now 130 kohm. In the trapezoidal run, the wordline rang by +-20 mV after it
  fell, and the backstop bench now integrates with Gear. In a run with 1.6 ns steps at ss, ngspice
  flipped the closed A2 input latch in one step (the inner node of its keeper stack floats at
  0.7 V), which ended the stuck read 3 ns early on its own. A 0.1 ns maximum step kept the latch,
  and the backstop bench now runs with a 0.2 ns maximum step.
- The energy split meters each block's VDD and VDDG pins with zero-volt sources in a copy of the
  top level that the stimulus generator makes from ``spice/lean_column.sp``. Such a copy had
  stalled before. In runs of the first 5 ns at tt, KLU without meters took 60 time points (7.4 s
  of analysis), KLU with meters on the VDD pins alone took 160 points (61 s), and KLU with every
  meter cut its steps below 1 ps near 1.5 ns and did not finish. Sparse 1.3 with every meter took
  the same 60 points (9.5 s), so the metered deck uses Sparse. We did not find why KLU fails here.
  ngspice's KLU refactors with the pivot order of its first factorization, and the zero-volt
  branches in the supply paths are a likely trigger once the supplies start to conduct.
- The first split took the PMOS supply current as minus the drain current, and the precharge of a
  write cycle came out negative. ngspice gives the drain current of a PMOS positive from source to
  drain (a 20 fF load charged through a pfet_01v8 gave 39.7 fC of drain charge against 40.1 fC from
  the supply), so the slice parts add the drain currents as they are.
- The whole metered run at tt (load code 2, with the first backstop) gives 12.23 pJ a read and all
  256 bits right. The slices take 8.11 pJ (2.03 a slice, of which the CSA 0.99, the bitline and IO
  precharge 0.53 and the latch 0.39), the control block with its reference, clock, input latches
  and VDDG header 3.56, the row decoder 0.55, the array 0.0001 (the cells' read current is drawn
  through the slices' precharge) and the Q loads 0.01. A short run of 16 reads right after
  power-up gave the same slice and decoder shares, while the control block there still carries the
  reference boost.
- With the predecoder fault planted, the decoder bench's read-out stopped on the first selected
  line that never rose and printed no figure, which is no catch. An edge that never completes
  now counts as one more wrong line. At ss the fault gives 27 wrong lines (9 edges missing), and
  the clean decoder 0 at tt.

CI budget
---------

The clean-clone run of `.ci/run` on this machine (8 cores, 24 GB, six signoff jobs) took 102
minutes, of which the sign-off took 101. Wall times of single runs, each sharing the machine with
five others:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
   * - checkerboard
     - 5 corners
     - 38 to 41
   * - energy
     - tt
     - 38
   * - powerdown
     - ff
     - 28
   * - access
     - ss, 0 and 85 C
     - 12 to 14
   * - startup
     - 5 corners
     - 10 to 13
   * - decoder
     - ss, ff
     - 3 to 4
   * - offset
     - 100 samples
     - 1 to 2
   * - rin, rin_select
     - 40 and 5
     - under 0.5

The checkerboard now takes about twice the 18 minutes of the plan's budget, because the sense
windows are crossed in short steps. signoff starts its runs in the order of the rows, so the
energy and power-down runs begin only after the 100 offset samples, and the whole run is about
the length of three macro runs in a row. That is three times the 30 minutes aimed at, and within
the hard limit of 120 minutes by about 18 minutes.

Every macro deck and the startup deck now print ngspice's ``rusage all`` after the transient, so
each CI log gives the time points, the rejected steps and the Newton iterations of its runs. The
checkerboard at fs took 38.4 minutes, with four other runs on the machine: 73 s to build the
netlist, then 2252 s for 19,601 time points (2,414 of them rejected) and 94,167 iterations, about
0.115 s a point. The same netlist took 330 to 460 s to build with seven other ngspice runs on the
machine, so building is cheap only when the machine is quiet.

The startup bench clocked the control block at 50 MHz through all of its 9 us, and the clock edges
set its steps while the boost copies fade, where nothing else moves. The clock now runs from
400 ns to 1.4 us, from 3.4 to 6 us and from 8.4 to 9 us, which covers the settling after each event
and the 100 ns before each event ends where the final value is taken. At ss the run fell from
814 s to 399 s (28,494 to 17,843 time points). settle_ns went from 78.142 to 78.183 ns,
settle_ramp_ns from 69.345 to 69.346 ns, and the final probe current (3.5897 uA) and VBN
(0.7944 V) did not change. The supply current in the last 100 ns moved from 41.25 to 41.71 uA.

The metered energy deck on Sparse took 89 minutes for its whole run at tt (18,883 time points,
0.28 s a point), against 38 for the energy bench with KLU and no meters (0.115 s a point in the
checkerboard). The split therefore runs as a bench of its
own, ``energy_split``, which no row names and which is run by hand with ``signoff sim``, and the
energy bench of the read-energy row keeps KLU and no meters. The backstop bench takes about 4.5 minutes a corner at ss and ff. The
project's own benches are listed in the order of the locked rows, so energy and power-down start
right after the checkerboards.

The clean-clone run of stage 2 (six jobs, with the extracted slice judged in its own
configuration) spent these wall times, taken from the run folders of its macro configuration:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
   * - checkerboard
     - 5 corners
     - 33.5 to 37.7
   * - energy
     - tt
     - 37.4
   * - powerdown
     - ff
     - 28.4
   * - access
     - ss, 0 and 85 C
     - 14.0
   * - startup
     - 5 corners
     - 7.4 to 8.7
   * - trim_track
     - ss, sf
     - 6.0 to 6.5
   * - backstop
     - ss, ff
     - 4.9 to 5.3
   * - decoder
     - ss, ff, and again with the predecoder fault
     - 3.2 to 3.3
   * - offset
     - 100 samples
     - 0.9 to 2.2 (157 core-minutes)
   * - rin, rin_select
     - 40 and 5
     - under 0.2

make test took 5672 s (94.5 minutes) in all, with the macro's spec check at 5258 s, against the
90 minutes that stage 2 allows. The offset samples are still the largest block of core time. The
trim_track rows stood last in the configuration, so their runs started after every other, and
they now come first among the project's own rows.

The clean-clone run of the final stage-2 tree (six jobs) took 4555 s for make test, 75.9 minutes.
Analysis time of each macro run from ngspice's rusage, and wall time of the command benches from
their run folders:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
   * - checkerboard
     - 5 corners
     - 30.0 to 32.9
   * - energy
     - tt
     - 32.7
   * - powerdown
     - ff
     - 22.3
   * - access
     - ss, 0 and 85 C
     - 11.5 to 12.3
   * - startup
     - 5 corners
     - 5.1 to 6.0
   * - trim_track
     - ss, sf
     - 4.2 to 5.0
   * - backstop
     - ss, ff
     - 3.2
   * - sae_skew
     - ss at 0 and 85 C, sf
     - 0.7 to 0.9

Sweeps outside CI
-----------------

- ``make offset-sweep`` moves a known offset across two trim steps in 0.25 mV increments, with a
  stand-in bias, and needs every residual within half a step plus 1 mV. It passed for all 33
  offsets from 0 to 8 mV in 22 minutes. The run overlapped the change of the CSA shared source
  described above, so its first offsets used the slice before that change. It has not been
  repeated since.


Crossed corners
---------------

The locked corners pair slow transistors with the low supply and fast ones with the high supply.
Each block's shortest bench was also run once, outside CI, at the crossings that the supply and
temperature ranges allow, and with the resistors and capacitors against the transistors. The runs
used the project's benches through ``signoff sim``, one bench at one crossing a run, with
throwaway configurations that include the three committed ones and add these corners (not
committed). The tree was that of commit 660a40d, whose blocks are the ones in CI now. The decoder
bench carries the row decoder and the array, the startup bench the reference of the control
block, col_write the extracted column cell, rin the extracted sense cell and the slice schematic,
and rin_select, offset (3 samples) and sae_skew the slice schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decoder (wrong lines, wordline rise)
     - Startup
     - col_write
     - Rin, codes 0 to 7 (extracted)
     - rin_select
     - Trimmed offset, trim step
     - sae_skew kept (0 C, 85 C), wrong reads
   * - ss, 1.95 V, 0 C, res and cap high
     - 0, 0.31 ns
     - 33.3 ns
     - 0.241 ns
     - 858 to 330 ohm
     - 0.354 kohm
     - 1.39 mV, 3.75 to 3.95 mV
     - 93.6 %, 93.8 %, 0
   * - ss, 1.4 V, 0 C, res and cap low
     - 0, 0.65 ns
     - 71.8 ns
     - 0.477 ns
     - 1273 to 480 ohm
     - 0.513 kohm
     - 2.22 mV, 2.95 to 3.06 mV
     - 93.2 %, **88.2 %**, 0
   * - ff, 1.4 V, 85 C, res and cap low
     - 0, 0.43 ns
     - 50.6 ns
     - 0.345 ns
     - 1071 to 386 ohm
     - 0.826 kohm
     - 2.99 mV, 3.94 to 4.08 mV
     - 95.8 %, 94.0 %, 0
   * - ff, 1.95 V, 85 C, res and cap high
     - 0, 0.26 ns
     - 40.3 ns
     - 0.195 ns
     - 807 to 288 ohm
     - 0.628 kohm
     - 1.05 mV, 3.74 to 3.94 mV
     - 95.7 %, 96.1 %, 0
   * - fs, 1.4 V, 85 C
     - 0, 0.50 ns
     - 57.7 ns
     - 0.583 ns
     - 1108 to 403 ohm
     - 0.846 kohm
     - 3.53 mV, 3.48 to 3.74 mV
     - **89.3 %**, **85.7 %**, 0
   * - sf, 1.95 V, 0 C
     - 0, 0.28 ns
     - 33.6 ns
     - 0.170 ns
     - 858 to 328 ohm
     - 0.390 kohm
     - 1.26 mV, 4.08 to 4.27 mV
     - 95.1 %, 95.5 %, 0

Every block worked at every crossing, and every row of the specification that these benches
carry was met there: no wrong wordline, start-up within 100 ns, Rin positive at every code and
under 1 kohm at the selected one, the trimmed offset under 6 mV with the trim range left beyond
each untrimmed offset (13.7 mV or more). The decoder also kept every wordline at 0.03 mV or less in
power-down. Each bench took 12 s (col_write) to 139 s (startup) on one core, and sae_skew up to
85 s.

- **Latch input kept at the low supply.** The latch keeps less than the 90 % of its input that
  the sae_skew rows ask at ss and sf, at two crossings: 85.7 % at fs, 1.4 V, 85 C (89.3 % at
  0 C) and 88.2 % at ss, 1.4 V, 85 C with low resistors and capacitors. Every read still decides
  right. At fs, 1.4 V, 85 C the split takes 600 ps after SAE, and in the Q = 1 read the
  differential falls from 31.8 mV at SAE to 26.6 mV. The losses are the ones found for the
  resized latch (Resized and neutralised latch): the input units' gate charge as the tail fires
  and their gate-drain kick as x and y split. The weak NMOS pair of fs regenerates slowly and
  gives the kick longer. At ss the low resistors cut the signal while the kick stays: 23.4 mV
  at SAE and 88.2 % kept, against 27.2 mV and 90.9 % at the locked ss corner at 85 C with high
  resistors and capacitors (rerun on this tree, the same figures as in CI). The two crossings
  were first listed in signoff/pending, since the neutralisers of that section were in neither
  the slice schematic nor the drawn sense cell. Fixed afterwards with one neutraliser a side and
  an 18 um tail, in the schematic and the drawn cell (Neutralisers for the crossings, below).
- **sae_skew could not move SAE early enough at the high supply.** At ff, 1.95 V, 85 C and sf,
  1.95 V, 0 C the early element reached only 60 to 80 ps at its largest w/l of 2.8 (0.42 um at
  the minimum length), and the bench stopped, because the replica bitline falls fastest there.
  The element now widens beyond w/l = 2.8 at the minimum length, up to w/l = 8. It reached 91
  to 106 ps at both crossings with w/l of 3.7 to 4.4. The ss and sf corners of CI stay below
  w/l = 2.8, where the element is the same as before (rerun on this tree: w/l 1.69 to 1.79 at
  ss and 2.05 to 2.13 at sf, with the kept figures of CI).
- The first run of these crossings, on the first cut of the sense path, found a trim step of
  4.85 to 5.37 mV at sf, 1.95 V, 0 C, against the 5 mV that the plan allows a step. With the
  difference resistor and the trim units of this tree it is 4.08 to 4.27 mV, and the largest
  step at any crossing is 4.27 mV.
- Not run at the crossings: the whole-macro benches (checkerboard, access, energy, power-down,
  backstop, overlap, CAL entry), trim_track, the mismatch run beyond 3 samples, and the slice
  with the sense cell extracted in the macro.

Neutralisers for the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch now carries one neutraliser a side (spice/lean_column_slice.sp): a PMOS capacitor the
size of one input unit (1 x 0.15 um), with its gate on so or sob and its source and drain on the
opposite output. Its channel forms once that output is a threshold above the input, about when the
output's input units leave saturation, so as the outputs split the loser's fall returns the charge
that the winner's units kick onto their own gate. The size of one unit keeps its gate-drain charge in
step with theirs at every corner. In the drawn sense cell both sit side by side at the middle of
the input row, between the two halves of the ABBA units, so their pins fall inside the spans of the
so, sob, x and y tracks; the right half of the units, the right dummy, eq_so_p and return_up moved
2 um to the right, and the CSA_EN track of the channel over the row went below the VDD track from
above, beside which the moved CSA_EN gate strap now lies. The input tail is 18 um (five 3.6 um
fingers, the latch row 1.6 um taller) in place of 10 um, which wins back on the drawn wiring the
decision time that the neutralisers take. The other latch devices are unchanged; the resized
latch of the earlier section (2 um units, 28 um tail, wider tail gate) was not brought back.

Latch input kept (sae_skew, worst of Q = 0 and 1 and of SAE on time, early and late), from
``signoff sim`` of the sae_skew bench; the locked corners and fs at 1.4 V on the macro's
configuration, ss at 85 C with low resistors and capacitors on the throwaway configuration of the
crossings:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (CI of 59cdc01)
     - Neutralisers, 10 um tail
     - Neutralisers, 18 um tail (this tree)
   * - ss, 1.4 V, 0 C / 85 C
     - 93.3 / 90.9 %
     - 98.1 / 96.8 %
     - 97.8 / 96.6 %
   * - sf, 1.4 V, 85 C
     - 95.5 %
     - 98.9 %
     - 98.6 %
   * - fs, 1.4 V, 0 C / 85 C (crossed)
     - 89.3 / **85.7 %**
     - 96.4 / 93.4 %
     - 94.9 / 92.1 %
   * - ss, 1.4 V, 85 C, res and cap low (crossed)
     - **88.2 %**
     - 95.5 %
     - 94.5 %

Every read decided right. With the 10 um tail, neutralisers 1.5 um wide kept 96.3 % at fs, 1.4 V,
85 C and 98.4 % at ss with low resistors and capacitors, and 2 um ones 99.2 % and 101.2 %; one unit's
size was kept, since it leaves the drawn row at the units' height and meets both crossings with
2 points or more.

Figures that the change moves on the schematic, each from one ``signoff sim`` run at the corner:
access at ss, 1.4 V 7.125 ns at 0 C and 6.597 ns at 85 C (7.13 and 6.58 ns before; 7.143 ns with the
10 um tail), SAE to DONE 0.960 ns at 0 C (0.97); read energy at tt 12.46 pJ in the clean-clone CI of commit bc75118
(12.16 pJ before); the trimmed offset at ss,
20 samples, 3.57 mV worst (sample 8) (2.64 mV on the tree before, 3.57 mV with the 10 um tail). The two
devices are inserted among the others, so every mismatch sample after them draws differently, and
the offsets of the samples can't be compared one by one.

The fs crossing is now a pair of rows of the project (sae_skew_kept_fs_low and
sae_skew_reads_fs_low: the fs corner at 1.4 V, 0 and 85 C), which CI runs. The ss crossing with low
resistors and capacitors is not a row: it needs a corner of its own, and every row that holds at
all corners, the checkerboard among them, would then run there too. It was run outside CI, as above.

**Drawn sense cell.** With the sense cell extracted in all four slices (``signoff sim`` of a copy
of the macro's configuration with the sense cell's layout key, outside CI):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Neutralisers at the row end
     - At the middle
     - At the middle, 18 um tail (this tree)
   * - sae_skew, ss 0 C / 85 C
     - 92.0 / 91.3 %
     - 95.5 / 97.5 %
     -
     - 95.2 / 97.0 %
   * - sae_skew, sf
     - 87.4 %
     - 92.0 %
     - 91.7 %
     - 91.1 %
   * - sae_skew, fs, 1.4 V, 0 C / 85 C
     - 88.1 / 80.3 %
     - 93.9 / 86.2 %
     - 93.9 / 86.1 %
     - 93.3 / 85.5 %
   * - sae_skew, ss, 1.4 V, 85 C, res and cap low
     - 75.8 %
     - 81.3 %
     -
     - 80.9 %
   * - access at ss, 0 C / 85 C
     - 7.924 / 7.269 ns
     - 8.039 / 7.395 ns
     - 8.042 / 7.386 ns
     - 7.956 / 7.380 ns
   * - SAE to DONE at ss, 0 C
     - 1.764 ns
     - 1.880 ns
     - 1.873 ns
     - 1.802 ns
   * - x and y wiring (``make wiring``)
     - 21.6 / 23.7 fF
     - 23.4 / 25.5 fF
     - 22.8 / 25.0 fF
     - 23.3 / 25.5 fF

- **The neutralisers slowed the drawn decision.** On the schematic they cost 0.013 ns of access at
  ss, 0 C; on the drawn wiring 0.12 ns, which took the extracted access past the 8 ns row (8.04
  ns). Moving them from the end of the row to its middle took 0.6 fF off x and y but no time. In
  copies of the extracted netlist run with the access bench at ss, 0 C, deleting the two devices
  gave 7.941 ns, so the devices take the time and not their wiring; two or four more 2 um tail
  fingers in parallel gave 7.974 and 7.945 ns. Fixed: the drawn tail is five 3.6 um fingers
  (18 um), 7.956 ns extracted, 0.03 ns over the cell without neutralisers, and 7.125 ns on the
  schematic. The latch change costs read energy: 12.46 pJ at tt in CI against 12.16 pJ, on a row
  already missed by twice its limit; how the 0.30 pJ splits between the tail and the neutralisers
  was not measured. A 14 um tail (7.974 ns in the netlist copy) is the next trade to try between
  the two; it was not run on the schematic. The power-down current at ff, 1.95 V, 85 C also rose, from 0.062 to 0.110 uA
  against 5 uA; its share by device was not measured.
- **Kept on the drawn cell at the crossings.** The extracted cell gains 4 to 6 points at every
  corner run and meets the locked rows at ss and sf (87.4 % at sf before), but keeps 85.5 % at fs,
  1.4 V, 85 C and 80.9 % at ss with low resistors and capacitors, after three widths (1, 1.5 and
  2 um at the row end: 86.2, 87.9 and 89.5 % at fs, 1.4 V, 85 C) and two placements. The loss is
  in the Q = 0 reads only; Q = 1 keeps 104 to 126 %. At code 8 the extracted cell carries an
  offset that still moves through the decision: the Q = 0 signal at fs, 1.4 V, 85 C is 33.2, 32.1
  and 31.1 mV with SAE early, on time and late, the Q = 1 signal 29.2, 30.2 and 31.0 mV, and the
  split level is the same for each data whatever the SAE time. The so/sob capacitance difference is
  not the cause: 7 fF added on sob in a copy of the extracted netlist at ss with low resistors and
  capacitors gave 81.1 % against 81.1 % without. The bench does not trim, and this is the drawn trim
  network's offset at code 8 (Offset trim on the drawn slice). Listed in signoff/pending with the
  drawn cell's other misses (sense_pairs_mirrored).

The sae_skew runs took 2 to 4 minutes each on one core (two temperatures), the access runs 20 to
25 minutes with two jobs, the offset run at ss 8 to 10 minutes with four. An energy run at tt was
started and stopped after 22 minutes, unfinished, to leave the cores to the clean-clone CI.

Drawn slice
-----------

The sense slice is drawn by layout/lean_column_slice.tcl (``make layout``) from the kit's device
generators, one finger a device, in rows across four array columns. Gates are strapped up and
sources and drains down on met1 into a channel of met2 tracks beside each row, and trunks on met3
or met4 join the channels. Every row has its own substrate or well tap. The column pitch is
3.0 um, the width of a 6T cell under logic rules, so the slice is 12.0 um wide and 244.7 um tall
(256 um with the resized latch of the next section, which was taken out again).

The wiring is written into the script as three tables: the nets that climb on met1 past the free
end of the rows between neighbouring channels, the trunk position and layer of every other net
that joins several channels, and the met2 track order of every channel. The script draws what
the tables give and stops with an error where a pin has no track, two nets on one track come
within 0.2 um, a gate strap would cross a strap from above, or two trunks or a trunk and a via3
pad meet. A change of row order or device count therefore means editing the tables by hand. The
tables were first filled from a greedy channel assignment that was run once outside the project
on an earlier placement. That assignment is not part of the project, and the tables have been
edited in the script since.

- The first placement of the stage-1 netlist put the trim drivers under the latch input array.
  Their eight outputs, the latch outputs and the supplies then needed more than the 18 trunk
  positions that 12 um gives. Nets that join only neighbouring channels now climb through the
  free end of the rows, and the drivers sit next to the switches they drive.
- With the offset-trim units between the trim switches and the latch, so and sob ran 140 um
  from the CSA to the latch inputs, and the extracted wiring was 72.6 fF on so and 72.5 fF on
  sob, against the schematic's estimate of 7 fF. The units then sat at the bottom of the slice,
  below the latch, and so and sob carried 62.8 fF and 60.4 fF. Their eight drains crossed the
  latch on met4 and carried 207 fF of wire in all, which the drains take from so or sob at every
  read (see Offset trim on the drawn slice). The units now sit right under their drain switches,
  between the switches and the resistor row. The drains carry 62.8 fF in all, so and sob 71.2 and
  66.9 fF, and x, y and the tail 22.9, 23.5 and 25.7 fF (26.7, 26.1 and 26.1 fF with the drains
  across the latch).
- so and sob still pass the CSA source pair, its cancellation row, the trim drivers and the
  19 um resistor row. Moving the source pair and cancellation row below the latch as well needed
  more than the 18 trunk positions at the trim drivers, so it was not done.
- With the so and sob trunks side by side their coupling was 22.7 fF. Two trunk positions
  between them cut it to 8.0 fF, and it is 8.5 fF with the units below the latch.
- A met4 trunk lands on a met3 pad of 0.34 x 0.72 um under each via3, because a smaller pad
  fails the met3 minimum area (met3.6).
- benches/rin.sp and benches/access.sp read device currents by the schematic's instance names
  (``@m.xslice.xsource_so...``). The extracted slice has no such names, so every rin run with the
  layout ended in ngspice errors. Both rin decks now print node voltages beside the resistance.
  The slice's own configuration runs layout/rin_slice.sp, which includes the control block's
  schematic for VBN, since that block is not drawn.

Latch input through the decision
--------------------------------

The sae_skew bench reads Q = 0 and Q = 1 in the one-slice read fixture (wordline through the row
decoder, SAE from the copied replica path, cell-like current on one bitline, production load code,
offset code 8). It compares the latch-input differential v(so) - v(sob) at SAE with the same
differential when the latch outputs x and y are half the supply apart. Both outputs rise together
before they split, so one output passing half the supply comes before the decision and is not
used. The fixture holds CSA_EN high and precharge off through the whole run, as the control block
does until all four DONE outputs are high, so the bench shows what the latch does to its own input.

- The cell current comes from a replica cell whose bitline the bench holds at the level that the
  read gives at SAE, repeated until current and level agree within 1 %. The bitline of the read
  side falls to about 0.64 V at ss, 1.4 V, 0 C, and the current settles at 43.9 uA there
  (50.0 uA with the bitline at the supply) and at 68.1 uA at sf, 1.4 V, 85 C.
- SAE is moved by kit devices in the fixture's SAE path: a PMOS beside the RBL detector's own
  raises its switch point (early), and a MIM capacitor on sae_x slows the first gate after the
  detector (late). One 1.2 x 1.2 um capacitor moved SAE by 121 ps at ss, 0 C and by 61 ps at sf,
  85 C, so the bench sizes both devices at each corner by a secant search to within 10 ps of
  100 ps, and it fails when the skew it measures lies outside 70 to 130 ps.
- Moving SAE by 100 ps changes the signal at SAE by under 0.3 mV on the schematic, because the
  sense outputs have settled when SAE fires.
- A run takes 40 to 60 s on one core at each condition (ss at 0 and 85 C, sf at 85 C), with 13
  to 17 transients of the fixture.

Results of ``signoff sim`` at offset code 8 (sense: worst differential at SAE with SAE on time,
kept: worst of the six reads):

.. list-table::
   :header-rows: 1

   * - Slice
     - Condition
     - Sense (mV)
     - Kept (%)
     - Wrong reads
     - Early, late (ps)
   * - schematic
     - ss, 1.4 V, 0 C
     - 26.0
     - 92.9
     - 0
     - 95.2, 103.3
   * - schematic
     - ss, 1.4 V, 85 C
     - 27.1
     - 90.1
     - 0
     - 96.2, 103.7
   * - schematic
     - sf, 1.4 V, 85 C
     - 36.9
     - 95.2
     - 0
     - 98.5, 95.6
   * - extracted
     - ss, 1.4 V, 0 C
     - 22.5
     - 81.5
     - 0
     - 95.4, 103.2
   * - extracted
     - ss, 1.4 V, 85 C
     - 23.3
     - 78.8
     - 0
     - 97.5, 100.8
   * - extracted
     - sf, 1.4 V, 85 C
     - 26.4
     - 93.7
     - 0
     - 97.8, 95.0

The extracted slice is the GDS of ``make layout`` given to a copy of the configuration that was not
committed. The sf runs also covered 0 C (95.5 % on the schematic, 91.6 % extracted). tt, ff and
fs, mismatch samples and the macro benches were not run with this bench.

- **Kickback of the drawn latch (R5).** Every read decides right, but on the extracted slice the
  Q = 0 reads at ss keep only 78.8 to 82.4 % of their input. At ss, 1.4 V, 0 C the Q = 0 read
  loses 4.1 mV between SAE and the split (22.5 to 18.4 mV) against 1.8 mV on the schematic,
  while the Q = 1 read loses 1.5 mV against 1.7 mV. In a Q = 0 read x wins and rises by the
  supply. The extracted so has 1.52 fF to x, while sob has 0.19 fF to x, so the rising x pulls so
  towards sob. y, which wins in a Q = 1 read, couples 0.30 fF to sob and 0.43 fF to so and helps
  slightly. The CSA holds so and sob (about 61 fF each), which limits the loss to a few mV. A
  copy of the extracted netlist with the so-x capacitor set to the sob-x value (0.19 fF), run
  outside signoff with signoff's ss header, keeps 95.2 % at 0 C and 93.5 % at 85 C, so this one
  coupling accounts for the miss. The remaining loss on the schematic is the gate-drain charge
  of the eight input units a side.
- Possible fixes, not made here: route x and y so that each couples equally to so and sob (or
  keep a supply trunk between x and so), and cancel the input units' gate-drain kick with
  cross-connected dummy units. The schematic keeps only 90.1 % at ss, 85 C (Q = 1: 28.3 mV at
  SAE, 25.5 mV at the split), so the margin depends on the drawn couplings, and the rows must be
  judged again on the redrawn slice.
- **Offset of the drawn slice at code 8.** The extracted slice favours Q = 1 at code 8: the
  signal at SAE is 22.5 mV for Q = 0 against 27.7 mV for Q = 1 at ss, 0 C, and 26.4 against
  39.6 mV at sf, 85 C, where the Q = 0 signal still grows by about 1 mV per 100 ps of SAE delay.
  CAL would trim most of this. The bench keeps code 8 and does not trim.

Resized and neutralised latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The resized latch (Drawn slice in the macro) has a 3 um NMOS pair, 2 um input units, wider
detectors, set stacks, DONE gate and hold latch, which the drawn wiring needs. Its wider input
units lose more of the input through the decision, for two reasons of about equal size (Q = 1 at
ss, 1.4 V, 85 C, in a copy of the sae_skew deck). When SAE fires, the tail steps from about 1.0 V to
1.33 V and each side's input units take gate charge in proportion to their own overdrive, about
3 mV of the differential before x and y move. As the outputs split, the winner couples back
through the gate-drain capacitance of its own units and takes another 2 to 3 mV.

- Three PMOS capacitors a side (1 x 0.15 um), with the gate on so or sob and source and drain on
  the opposite output, return a little more than both losses. A capacitor's channel forms once
  the opposite output is a threshold above the input, which is about when that output's input
  units leave saturation. In the layout they sit in a third ABBA row under the input units.
- Their load on x and y cost about 30 ps of SAE to DONE at ss, 0 C. A 28 um tail (20 um before)
  and a 6 um lower tail-gate device (3 um) win it back, and a 3 um tail-gate pull-up (1 um)
  turns the wider tail off after DONE as fast as before. Without the wider pull-up the slice drew
  about 70 fC more a read at tt, 1.8 V, with it about 22 fC (fixture estimates).
- Narrower or fewer input units, with or without a wider tail, stayed below 92 % at ss, 85 C in
  the same deck (1 um units with a 28 um tail kept 88.3 %, six 2 um units 84.1 %).

``signoff sim`` of sae_skew on the schematic: 98.9 % worst at ss, 0 C and 99.7 % at ss, 85 C
(every read right; figures above 100 % mean the neutralisers return more than the input loses),
100.4 % at sf. Trim tracking 2.89 mV (ss) and 3.62 mV (sf).

The resized and neutralised latch with the trim hold, on the schematic (``signoff sim``; the change
is in the history of main and was taken out again): offset at all five corners with 4 samples each,
2.38 mV worst trimmed and up to 9.0 mV untrimmed, access 6.96 ns at ss, 1.4 V, 0 C with 0.87 ns
from SAE to DONE, 256 bits in the checkerboard at tt and fs, and a read energy of 14.45 pJ at tt
against 13.03 pJ with the stage-2 latch. Its layout passed DRC and LVS (236 devices, 275 um tall).
On the schematic it gains 0.14 ns of access for 1.4 pJ a read, so the macro keeps the stage-2
latch until the drawn slice, which needs the resized latch for access, goes into the macro.

Read energy at the macro level
------------------------------

The energy bench reads all 64 words at tt, 1.8 V, 27 C with load code 2 and the slice schematic,
and gave 12.70 pJ a read word against the 6 pJ row. Before changing anything we looked at where a
read spends its energy, with scratch decks outside CI: a short run of the whole macro with eight
writes and sixteen reads, the same kind of run with a zero-volt meter on the supply of every gate
of the control logic (Sparse, four reads averaged), and the control block alone without a clock
for its static current.

- **Timing of a read at tt.** From the clock edge, CSA_EN rises at 0.68 ns and the wordline at
  0.82 ns, SAE at 2.14 ns, the last DONE at 2.60 ns and all_done at 2.75 ns. The reset of the cycle
  state then took until 3.18 ns to turn the precharge on again, 3.39 ns to drop CSA_EN and 3.60 ns
  to drop the wordline. The CSA ran 0.8 ns past the decision, and the precharge fought the raised
  row for 0.4 ns.
- **Bitlines.** The unselected bitlines fall to ground within 0.3 ns of the wordline, so their
  swing is full whatever the length of the wordline. The selected pair and IO sit near 0.9 V, where
  the CSA holds them. The replica bitline falls to 0.02 V in every read.
- **Control logic**, 2.21 pJ a read in all. The replica bitline precharge and detector take 0.38 pJ,
  the CSA_EN, PRE_N and SAE paths 0.28, 0.24 and 0.23 pJ and the column selects 0.17 pJ (their loads
  are mostly the slices' gates), the cycle state and busy buffers 0.31 pJ, the backstop 0.16 pJ, the
  input latch clock 0.14 pJ and the clock buffers and strobe 0.12 pJ. The rest takes 0.18 pJ.
- **Static current.** The control block draws 11.5 uA at tt once the boost copies are off, of which
  10.7 uA in the main reference cell, so 0.41 pJ over a 20 ns cycle.
- **Boost copies.** The twelve copies draw 126 uA until their header fades. At tt the fade ran from
  1.4 to 2.0 us after power-up, inside the bench's read window (1.38 to 2.66 us). In the metered run
  of the earlier control block, its share fell from 6.1 pJ a cycle in the first reads to 3.1 pJ
  after 2 us, which added 0.46 pJ to the average read.

We made three changes, each added to the one before and run as the energy bench at tt and the
access bench at ss, 1.4 V, 0 and 85 C (12.70 pJ, 7.10 and 6.58 ns before).

.. list-table::
   :header-rows: 1

   * - Change
     - Read energy (pJ)
     - Access, 0 and 85 C (ns)
     - Kept
   * - 1: WL_EN and CSA_EN end at all_done
     - 11.42
     - 7.093, 6.573
     - yes
   * - 2: fade capacitor 0.34 pF instead of 0.85 pF
     - 10.95
     - 7.093, 6.573
     - yes
   * - 3: all_done_n from one NAND4 of the DONE lines
     - 10.85
     - 7.094, 6.573
     - no

- **1. Read ends at DONE.** WL_EN and CSA_EN took busyg alone, so they fell only after the cycle
  state had been reset. Their NAND gates now take all_done_n as a third input. The NAND3 has
  1.68 um NMOS, a little stronger than the NAND2 it replaces, because the WL_EN rise is on the
  access path. The energy fell by 1.28 pJ, and by 1.3 pJ in the steady reads after the fade
  (10.95 pJ in the last 32 reads, about 12.25 pJ before). The unselected bitlines were at ground
  0.3 ns after the wordline anyway, so the saving comes from the CSA current after DONE and the
  shorter fight between precharge and wordline. The current-source error at SAE is 1.01 % after a
  write (0 C) and 0.76 % after idle cycles (85 C), against 0.98 and 0.79 % before and 2 % in the
  rows.
- **2. Faster fade of the boost copies.** Their header is turned off by a MOS capacitor charged with
  a fraction of a microampere, and most of the fade time went into charging it up to the header's
  threshold. With 0.34 pF instead of 0.85 pF, a scratch run of the control block alone has the
  copies off 0.9 to 1.3 us after the supply ramp at the five corners, against 1.3 to 2.2 us. The dip
  of VBN as they fade grows from 0.99 to 1.26 % at ss in the startup bench, inside its 2 % band, and
  settle_ns is 78.27 ns at ss (78.18 ns before), 60.62 at sf, 30.29 at tt, 30.94 at fs and 19.74 ns
  at ff. Every read cycle of the energy bench now costs 10.9 to 11.1 pJ. This change does not lower
  the steady cost of a read. It takes the copies' current out of the bench's read window, and the
  copies take 0.19 nJ after each power-up or power-down exit at tt instead of 0.32 nJ. The
  current-source error after idle cycles is 0.87 % at 85 C.
- **3. Faster all_done.** The end of WL_EN and CSA_EN went through two NAND2, a NOR2 and an
  inverter after the DONE lines. One NAND4 of the four DONE lines gave all_done_n, while the old
  chain still fed the reset of the cycle state. The energy fell by 0.10 pJ, but the NAND4 loads the
  DONE lines: SAE to DONE in the worst read at ss, 0 C grew from 0.970 to 1.005 ns, and access from
  7.0934 to 7.0943 ns (6.5732 to 6.5729 ns at 85 C). The change was taken back, since the row
  stays out of reach and access will lose margin with the extracted slice.

6 pJ is out of reach with the present slice. The slices took 8.1 pJ in the metered run, with the
CSA on for 2.7 ns. With the CSA on only from the wordline to the last DONE (1.8 ns at tt), the
four CSAs would still take about 2.6 pJ, the bitline and IO precharge up to 2.1 pJ (full swing on
twelve unselected bitlines, 0.9 V on the selected pairs and on IO) and the latches 1.6 pJ, about
6.7 pJ with the rest of the slices. The control logic (2.2 pJ, most of it the drivers of the
slices' enables and the replica bitline), the static current (0.41 pJ) and the row decoder
(0.55 pJ) bring the floor to about 10 pJ, so 10.95 pJ is close to what the control block can
reach. Further savings need the slice: a lower CSA current, IO precharged near the CSA's operating
point, or precharge held on in the unselected columns.

Two more control-block ideas were looked at and not tried. CSA_EN leads the wordline by only
0.14 ns at tt (at most 0.2 pJ), and the CSA needs that time to pull the selected bitline and IO to
their operating level, so a later start would cost signal at SAE. A main reference cell at half
the current would save about 0.2 pJ, but that cell alone absorbs the gate charge of the fading
copies, and the VBN dip would about double.

With changes 1 and 2 the startup bench met its row at the five corners (figures above), the backstop
bench at ss and ff gave 2.52 and 5.11 mV on the stuck wordline, 0.38 and 1.09 mV on CSA_EN and 16 of
16 bits, and the stuck read at ss ended 6.62 ns after CLK fell. The power-down bench at ff ran with
change 3 still in and gave 0.107 uA, 256 bits held and 13.9 mV on the highest wordline. The
checkerboard was not run on these changes, and the decoder bench carries only the row decoder and
the array, which did not change.

Changes 1 and 2 were later taken out again together with the resized slice, because the tree that
held them all lost checkerboard bits at tt and fs (see the next section). They were not run alone
on the checkerboard, so which change caused it is not known. Both are back since the cause was
found (Precharge after the wordline, The stage-2 gains back).

Drawn slice in the macro
------------------------

We ran the macro benches with the slice's layout key in a copy of the macro's configuration, so
that signoff simulated the extracted slice (wiring capacitance, and the junctions as drawn) in all
four slices. The first drawn slice missed access by far, and the slice and the replica delay were
changed as below. The resized slice met access extracted, but its offset trim did not work, its
wider input units missed the sae_skew row on the schematic, and together with the control-block
energy changes it lost bits in the checkerboard at tt and fs (see the end of this section). The
slice, the replica capacitor, the sense windows and the control block are therefore back as they
were in the stage-2 landing, the committed configuration simulates the slice schematic in the
macro, and the drawn slice is judged in its own configuration. Figures are from ``signoff sim`` of the access
bench at ss, 1.4 V (14.5 minutes a run) and from the one-slice read fixture with about 13 mV at
SAE.

.. list-table::
   :header-rows: 1

   * - Access bench, ss, 1.4 V, 0 C
     - Schematic
     - First drawn slice
     - Resized slice
     - Resized slice, replica 5 x 5 um
   * - access (ns)
     - 7.10
     - 8.89
     - 8.14
     - 7.56
   * - address to wordline (ns)
     - 2.34
     - 2.35
     - 2.35
     - 2.35
   * - wordline to SAE (ns)
     - 3.49
     - 3.64
     - 3.68
     - 3.09
   * - SAE to DONE (ns)
     - 0.98
     - 2.43
     - 1.78
     - 1.78
   * - latch input at SAE (mV)
     - 25.7
     - 22.5
     - 22.2
     - 21.1
   * - source current after a write (%)
     - 0.98
     - 2.45
     - 2.16
     - 6.70

At 85 C the last column gives 6.88 ns, 26.5 mV and 9.88 %.

- **Latch and decision wiring.** The first drawn slice put 26 fF of wire on each latch output (x,
  y) and on the input tail, 60 fF on so and sob, and 11 to 14 fF on every net of the decision
  detect and the DONE gate (high_x, low_x, set_n, reset_n, DONE, tail_n), where the schematic
  had 7 fF estimates on five nets and none on the rest. In the fixture at ss, 1.4 V, 0 C, SAE to
  DONE was 0.80 ns on the schematic and 2.12 ns extracted, and 0.72 ns with every wiring
  capacitor taken out of the extracted netlist, so the drawn devices were not the cause. With
  the 7 fF estimates back on x, y, the tail, so and sob alone it was 1.72 ns, and taking out the
  wiring of the decision detect, the DONE gate or the tail gate saved 0.35 to 0.5 ns each.
- Resized latch (taken out again, see the end of this section): the drivers sized for the drawn wiring. The NMOS pair of the latch is 3 um, the input
  units 2 um and the tail 20 um, the high and low detectors and their inverters twice as wide,
  the set and reset stacks 2.52 um, the DONE gate and its inverter explicit devices of 2 um and
  1.68/0.84 um, the tail gate 3 um, and the hold latch and Q driver about twice as wide. SAE to
  DONE in the fixture went to 1.51 ns extracted (0.74 ns on the schematic). The latch, decision
  and DONE devices still span eleven rows (43 to 105 um of the slice height), which sets their
  wiring. A floorplan that keeps them in fewer rows is the next step for access and energy.
- **Kickback of the wider input units.** On the schematic the resized latch keeps 86.9 % (ss,
  0 C) and 82.0 % (ss, 85 C) of its input through the split in the sae_skew bench, against 92.9
  and 90.1 % with 1 um input units, because the 2 um units couple twice the gate-drain charge
  into so and sob. The sf rows keep 91.1 %. The row sae_skew_kept is listed as missed. The other
  slice rows on the schematic with the resized latch: trimmed offset 5.01 mV worst of the 100
  samples (sf, sample 5; 3.72 mV before), headroom 13.9 mV or more, trim tracking 4.15 mV (ss)
  and 4.54 mV (sf), access 6.38 ns at ss, 0 C and 5.86 ns at 85 C with the earlier replica, and
  current-source errors of 1.60 and 1.87 % at 85 C (``signoff sim`` of offset, trim_track,
  sae_skew, rin, rin_select and access, 27 minutes on seven cores).
- **Kickback from the track order.** The sae_skew note above found 1.52 fF from so to x against
  0.19 fF from sob to x. x ran on the met2 track next to so in two channels of the latch. With
  the tail and the decision nets between them, so to x is 0.56 fF, sob to x 0.13 fF, so to y
  0.23 fF and sob to y 0.41 fF.
- **Replica delay.** The latch input at SAE was close to its settled value: a 5 x 5 um replica
  capacitor in place of 6 x 6 um fires SAE 0.6 ns earlier at ss, 0 C for 1.1 mV less signal.
  The sense windows of the time-step grid (benches/stimulus) now start 2.6 ns after the edge at
  1.4 V, because SAE at sf comes near 3.1 ns, and have 18 intervals, so the steps are no longer
  than before.
- **Current source at SAE.** With the slice extracted the CSA source carries more at SAE than
  at the end of the CAL cycle: 2.2 to 2.5 % at 0 C and about 6 % at 85 C with the first replica,
  6.7 and 9.9 % with the earlier SAE, against under 1 % on the schematic. Its current overshoots
  to about 50 uA within 1 ns of CSA_EN and falls to 42 uA over 3 to 4 ns, while the schematic
  settles within 2 ns. The sources keep their channel and CSA_EN switches their drains, so the
  step of the drain node couples into VBN, and the cancelling devices were sized on the
  schematic. They have not been sized again against the extracted VBN.
- **Trim tracking.** On the first drawn slice the trim_track bench at ss gave 8.57 mV for the die
  forced to +20 mV (untrimmed 19.3 mV, code 15 found at 1.8 V, 27 C), against 6 mV. On the resized
  slice with the first replica it gave 6.43 mV for the die forced to +30 mV.
- **Whole run with the resized slice extracted.** A ``signoff run`` of the copy (five jobs,
  stopped after 55 minutes) gave 256 of 256 bits in the checkerboard at all five corners (33 to
  37 minutes a run), access 7.58 ns at 0 C and 6.86 ns at 85 C with 21.2 and 26.3 mV at SAE, and
  a current-source error at SAE of 6.3 and 9.9 % after a write and 7.0 and 9.7 % after idle. The
  offset bench at tt found a trim step of 8.8 mV (about 4 mV on the schematic), and the CAL search
  chose codes 13, 5 and 13 for untrimmed offsets of 9.6, 12.7 and 13.6 mV, which left 30.0, 11.3
  and 24.6 mV. The fixture counts a CAL decision that is still open 2 ns after SAE as a vote for
  Q = 1, and the drawn latch decides slowly near balance, which would push the search upwards.
  Why the step doubled has not been found. The run was stopped there, and the energy, power-down,
  backstop and start-up benches did not finish on it.
- The one-slice fixture reads its decision 2 ns after SAE. On the first drawn slice at ss,
  inputs near the trip point took longer, and the trim tracking run stopped with no decision at
  zero injection; a run with 3.5 ns gave the figure above.
- The access bench is now a command. It finds the fingers of the CSA source by their nets in the
  netlist that signoff gives (two fingers of 4 um in the extracted slice, drawn with the drain
  towards ground), probes each of them and adds their currents, and the trim tracking bench
  shifts the gate of every finger. ngspice gives the drain current of such a finger positive, so
  no sign is applied. The rin bench of the macro prints node voltages beside the resistance, as
  the slice's own rin bench does.
- **Taken out again.** The clean-clone run of the tree with the resized slice, the 5 x 5 um
  replica capacitor, the 18-interval sense windows and the first two control-block energy changes
  (stopped after 37 minutes) read 244 of 256 bits in the checkerboard at tt and 248 at fs, and
  256 at ss, ff and sf. At tt the reads of words 31, 47 and 55 (rows 7, 11 and 13, column 3)
  returned 0xF for 0x0 in all four bits, with SAE at 1.94 ns as in every other read, which
  points at the wordline or the cells of those reads and not at one latch. The control-block
  change ends WL_EN and CSA_EN with the last DONE, and the resized latch decides sooner, but the
  cause was not found in the time left. The extracted run of the same slice and replica with the
  first energy change alone had read 256 bits at all five corners. All of these changes were
  reverted to the stage-2 landing, and the benches, tests and notes of the work stay. The read
  energy figure is therefore the stage-2 one, and the three energy attempts stand as recorded.

Offset trim on the drawn slice
------------------------------

The trim units are biased from VBN all the time, and CSA_EN switches their drains. While the CSA
is off the units pull their drains to ground and sit in triode with a full channel. When CSA_EN
rises, each bit's drain node is charged from so or sob, whichever its code selects, and the unit
gives up its triode channel charge on the way into saturation. The sense outputs take this charge
and settle it back with the time constant of the CSA. A read therefore sees the static trim
current plus a code-dependent kick that has not died out at SAE, while CAL decides at the falling
clock, 9.5 ns after the strobe, and sees the static part alone. The code found in CAL then
corrects too much in a read.

Differential v(so) - v(sob) in the one-slice read fixture at tt, 1.8 V, 27 C, load code 2, no
mismatch and no test current. Static is the operating point with every input at its final level.
SAE comes 1.3 to 1.5 ns after CSA_EN.

.. list-table::
   :header-rows: 1

   * - Slice
     - Code 0 (mV)
     - Code 8 (mV)
     - Code 15 (mV)
   * - schematic, static
     - -28.0
     - 0.0
     - 24.5
   * - schematic, at SAE
     - -31.3
     - 0.3
     - 27.3
   * - drawn, drains across the latch, at SAE
     - -70.2
     - 5.4
     - 59.4
   * - drawn, units under their switches, at SAE
     - -60.6
     - 6.7
     - 56.4
   * - resized latch, units under their switches, at SAE
     - -82.2
     - 8.8
     - 76.2
   * - resized latch, units under their switches, drain wiring removed, at SAE
     - -67.0
     - 11.4
     - 63.9

The static figures of the resized latch extracted agree with the schematic within 1 mV. On the
schematic the kick reaches -291 mV at code 0, 0.3 ns after CSA_EN, and has fallen to about 3 mV
beyond the static figure at SAE. The drawn so and sob carry about 70 fF of wire against the 7 fF
estimate, so the CSA settles more slowly and more than half of the read's trim step at SAE is the
kick. Moving the units under their switches cut the drain wiring from 207 to 63 fF, but the
channel charge remains.

- ``signoff sim`` of the offset bench on the resized latch extracted (three samples at tt) found
  steps of 6.9 and 7.2 mV, and the codes from CAL left 11.2 and 27.5 mV of 5.2 and 16.1 mV
  untrimmed. The third sample stopped with no flip within 80 uA at code 0, where the read sees
  about -84 mV. With the drains across the latch the step was 8.8 mV.
- A wider so-sob equalizer released by a delayed copy of CSA_EN did not remove the kick. With
  1 um devices and a 2 um long delay inverter the read saw -75 and +72 mV at codes 0 and 15. With
  2 um devices and a 4 um long inverter it saw -48 and +48 mV, and 0.3 ns after CSA_EN still
  -140 mV at code 0, because the kick is larger than the equalizer can carry.
- Holding both steering switches of every bit closed for a short time after CSA_EN, so that each
  bit charges from so and sob alike, removed the kick: with the hold released by a delayed copy
  of CSA_EN (a 4 um long inverter) the differential 0.3 ns after CSA_EN was under 26 mV at every
  code, against 290 mV, and at SAE it was -21 and +13 mV at codes 0 and 15. Released later (an
  8 um long inverter) it was near zero at SAE, because the static differential had no time to form.
  These runs put NAND gates of kit devices into a copy of the extracted netlist outside the
  project. The fixed unit needs the same treatment.
- The hold was drawn and simulated, and taken out again (last item). The drivers of each bit kept
  their two inverters, whose NMOS pulled down through one shared footer, and a small PMOS on each
  driver output held both steering switches closed while trim_go was low. trim_go is CSA_EN
  through an inverter with a 1.5 um long NMOS and a second inverter, so the hold ends 0.25 ns
  after CSA_EN at tt, 1.8 V, 0.39 ns at sf, 1.4 V, 85 C and 0.44 ns at ss, 1.4 V, 0 C, and it
  returned at once when CSA_EN fell. The fixed unit had no hold; its kick is common to every code
  and CAL trims it with the rest. The layout had a third driver row, 13 more devices and 7.7 um
  more height.

With the hold, the schematic reads -29.1, 0.0 and +25.4 mV at codes 0, 8 and 15 at SAE in the
fixture at tt (static -28.0, 0.0, +24.5 mV), -22.6, 0.1 and +19.8 mV at ss and -30.2, 0.1 and
+26.4 mV at sf. At tt the kick 0.3 ns after CSA_EN is under 21 mV at every code. ``signoff sim``
on the schematic with the hold: offset at all five corners with 4 samples each, trimmed 2.56 mV
worst (sf, sample 2), untrimmed up to 6.76 mV, range 20.5 mV or more beyond the untrimmed offset;
trim tracking 5.03 mV (ss) and 2.48 mV (sf); sae_skew 92.8 % (ss, 0 C), 90.4 % (ss, 85 C) and
95.0 % (sf) with every read right.

- On the resized latch with the hold, extracted (a copy of the configuration with the layout key,
  the 5 x 5 um replica capacitor and the units under their switches), the offset bench at tt with
  3 samples found steps of 2.3 to 2.8 mV and left 0.62, 3.25 and 7.56 mV of 5.8, 3.8 and
  27.0 mV untrimmed. The last sample needed more than code 15 and its range fell 7.7 mV short.
  The kick is gone (+0.5 mV at code 8 without mismatch, against +8.8 mV before the hold), but
  the read step at SAE is now smaller than the static step. In the fixture the extracted slice
  reads -14.1 and +8.3 mV at codes 0 and 15 at tt, -21.1 and +19.9 mV at ss and -14.0 and
  +10.7 mV at sf. The drawn CSA, with about 70 fF on so and sob, forms the differential of the
  trim current more slowly than SAE follows the end of the hold. With a 0.5 um long delay NMOS
  the read saw -23.4 and +24.3 mV at tt, -22.6 and +21.2 mV at ss, and -18.9 and +20.4 mV at
  sf, where the step at SAE is still short of the schematic's. A shorter hold therefore helps
  the drawn slice, while the schematic does not need it, and shorter so and sob wiring helps
  both the signal and the trim. On the drawn slice with the units under their switches, the
  largest differences in the coupling of so and sob are to the supplies (so 43.3 fF, sob
  40.2 fF in all), to iob (1.9 against 4.7 fF), to io (4.1 against 2.5 fF), to VBN (1.8 against
  0.1 fF) and to x (1.6 against 0.2 fF). With the hold, taking each of these out of the extracted
  netlist moved the code-8 reading by 1 mV or less.
- The access bench on the same extracted copy at ss, 1.4 V, 0 C gave 7.49 ns, SAE to DONE
  1.70 ns, 15.0 mV at the latch input at SAE (20.3 mV before the hold, where the code-8 kick
  added to the read, and 25.6 mV on the schematic), and a current-source error of 9.4 % after a
  write and 9.7 % after idle. The source current at SAE is within 1 % of the schematic's, but at
  the end of the CAL cycle it is 10 % lower (32.7 against 36.3 uA), so VBN has not recovered from
  the edges of the cycle. In the drawn wiring VBN couples to the trim drains (8.7 fF in all),
  csa_en_n (3.1 fF), trim_wait (1.8 fF) and the source drains (2.7 fF), which all switch with
  CSA_EN, while the cancelling devices were sized for the schematic. VBN tracks beside quiet
  nets and cancelling devices sized for the drawn couplings come with the so and sob rework.
- **Taken out again.** The clean-clone CI of the tree with the hold (stage-2 latch) read 252 of
  256 bits in the checkerboard at fs: the read of word 31 (row 7, column 3), right after the read
  of word 30, returned 0xF for 0x0 in all four slices, with SAE at most 1.89 ns after the edge.
  Word 31 was also among the words that failed in the trial of the resized slice (words 31, 47
  and 55, all in column 3 right after a read of column 2), so the cause may lie in the column-3
  read after a column-2 read and not in the hold. Every other row was met or on the open list
  (read energy 13.03 pJ). The same read of the resized latch with the hold had read
  256 bits at fs and tt in ``signoff sim``, and the hold alone 256 at tt. All four bits failing
  together points at the cycle and not at one latch. SAE came 1.886 ns after the edge, as in the
  reads before and after it, and Q kept 0xF, which is also what column 2 of the same row holds.
  A mux that still passes column 2 when the CSA starts would give exactly this read. A hold
  still on at SAE would join so and sob instead, but the hold ends 0.25 ns after CSA_EN at tt and
  0.44 ns at ss (fs was not measured), well before SAE. Neither was confirmed in the time left,
  so the slice went back to its netlist without the hold, which the stage-2 CI had passed, and to
  the layout with the units under their switches. The column-3 read after column 2 must be
  traced at fs (SEL, IO and the latch of each slice) before the hold returns. The CI took 5731 s.
  The cause was the return of precharge before the wordline fell, and the hold is back with the
  fix (Precharge after the wordline).

Precharge after the wordline
----------------------------

The column-3 reads that failed in the clean-clone runs of stage 2 came from the end of the cycle
before them. PRE_N followed the cycle state directly, while the wordline fell through WL_EN, the
row decoder and its driver about 0.35 ns later. In that time the precharge device of every
half-selected column pulled its discharged bitline up through the still open access device of its
cell, and at fs, where the PMOS is strong and the NMOS weak, it lifted the cell's low node towards
its trip point. The review of stage 2 found, on the landed stage-2 tree at fs, that at the end of
the read of word 30 (row 7, column 2) BL3 rose to 1.50 V with WL7 still at 1.48 V, and that cell
(7, 3) kept its state with its high-side bitline down to 1.70 V. The trim hold and the resized
latch changed the end of the read, and in the clean-clone run of the tree with the hold the same
read flipped cell (7, 3) in all four bits. The read of word 31
that follows then returned 0xF for 0x0, which is the 252 of 256 bits at fs. The tree with the
resized latch and the energy changes lost words 31, 47 and 55 at tt and fs, each the column-3 word
read right after the column-2 word of its row, which is the same pattern.

- **Fix.** Precharge of the bitlines, IO and the replica bitline returns only once the replica
  wordline WLR is low, in reads, writes and CAL cycles. WLR is driven by a row of its own from
  WL_EN, with the load of a real row, so it falls with the selected wordline. PRE_N is now a NAND
  of not-busy and wlr_low, and wlr_low comes through three inverters from WLR, the first with a
  1 um NMOS against a 0.42 um PMOS for a low switch point. The NAND's pull-down is at half
  strength, so its input loads busyg_n as the inverter before did; with the full-strength NAND,
  access at ss, 0 C was 7.17 ns against 7.10 ns, because busyg and WL_EN rose later.
- **overlap bench.** A short macro deck of our own reads words 30 and 31, writes the complement
  into word 30 and reads both again, from a checkerboard set by .ic, with every pin launched
  0.5 ns after the previous edge. For each cycle it takes the time in which the wordline is above
  0.3 V, below the access device's threshold at every corner, and finds how far the discharged
  bitline of each half-selected column (and of the written column in the write) rises above its
  lowest value before. The row precharge_after_wordline holds this to 100 mV at fs and ff. A rise
  through a conducting access device lifts the cell's low node by about 0.4 of it (cell ratio
  1.5), so 100 mV keeps the lift near 40 mV.
- **First read-out.** It counted both bitlines of the written column, and at ff it gave 105.7 mV
  on BLB2, the side of the written column that the write does not pull down. That bitline dips to
  1.70 V as the wordline rises on the old value, is pulled back to 1.78 V by the flipped cell and
  takes a kick of about 30 mV as WR_EN and the column select fall, all next to the cell's high
  node. The read-out now takes the lower bitline of each pair, and the driven side (BL2) rose
  8.6 mV. In a read, the selected column's bitlines rise by about 0.2 V while the wordline falls
  through 0.5 V, as the CSA turns off and its diodes lift IO. That column is held near 1 V by the
  CSA through the whole read and is not counted.

Timing at ff from a run of the overlap deck that also saved the control nets (ns):

.. list-table::
   :header-rows: 1

   * - Cycle
     - busy falls
     - WR_EN falls
     - SEL2 falls
     - WL7 at 0.3 V
     - WLR at 0.3 V
     - PRE_N at half supply
   * - write of word 30
     - 150.341
     - 150.620
     - 150.739
     - 150.869
     - 150.898
     - 151.069
   * - read of word 30
     - 102.256
     -
     - 102.655
     - 102.496
     - 102.520
     - 102.694

Results of ``signoff sim`` of the overlap bench (largest rise of a discharged bitline while the
wordline is above 0.3 V, mV):

.. list-table::
   :header-rows: 1

   * - Tree
     - Corner
     - Reads, half-selected
     - Write, half-selected
     - Write, written column
     - Reads right
   * - tree with the trim hold (17ccd5d)
     - fs
     - 1736
     - 1753
     - 1724
     - 16 of 16
   * - tree with the resized latch and the energy changes (2e2a4fa)
     - tt
     - 820
     - 1531
     - 1497
     - 16 of 16
   * - this tree
     - fs
     - 11.6
     - 13.7
     - 7.9
     - 16 of 16
   * - this tree
     - ff
     - 7.3
     - 10.6
     - 8.8
     - 16 of 16

On both earlier trees the row fails by more than a volt. In this short deck the reads of word 31
were right on both, so the flips of the checkerboard runs were not reproduced, although the
bitline rose to 1.3 V and more with the wordline fully on. The checkerboard of the resized tree
was not rerun with the fix, so for that tree the cause rests on the overlap run and on the failing
words. On the landed stage-2 tree at fs the overlap bench, with the first read-out, gave the same
1753 mV (1749 mV in the reads), with the reads right, as its clean-clone checkerboard had been.

CAL through the input latches
-----------------------------

CAL was taken from its pin with no latch, while A, WE, D and CE pass the transparent-low input
latches. The trim logic launches CAL just after a clock edge, as any synchronous logic launches
its outputs, so on the landed tree the change reached the cycle in progress. CAL now passes an
input latch of its own with a buffer in front, as the other pins do, and has their 0.5 ns setup
and hold.

The cal_entry bench, a short macro deck of our own, launches every pin, CAL included, 0.5 ns
after the previous rising edge. From the address-coded pattern set by .ic it reads word 9, runs
CAL cycles, reads word 46, writes 0xD into word 23, runs CAL cycles and reads word 23. The row
cal_entry_reads needs all 12 bits right at ss and sf.

- On the landed stage-2 tree at ss the read of word 9 became a CAL decision (SAE 10.68 ns after
  the edge, Q = 0xF for 0x9), the last CAL cycle before each read became a read of word 0 (SAE
  5.4 ns after the edge), the write of word 23 became a CAL cycle and was lost, and the last read
  returned the old 0x2. The read-out stopped with no figure, because SAE did not rise in the read
  at 100 ns, which fails the row.
- On this tree: 12 of 12 bits at ss and 12 of 12 at sf, with the latest SAE 5.33 and
  3.50 ns after the edge.

The stage-2 gains back
----------------------

Three changes that stage 2 had taken out because of the column-3 reads are back with the fix
above.

- **Wordline and CSA end at the last DONE.** WL_EN and CSA_EN take all_done_n as a third input,
  so the wordline and the CSA turn off as soon as every slice has decided, and the cycle state
  resets after them. On the earlier tree this took the read energy from 12.70 to 11.42 pJ at tt.
- **Faster fade of the boost copies.** The fade capacitor is 0.34 pF instead of 0.85 pF, so the
  copies of the reference are off about a microsecond after the boost window. On the earlier tree
  this gave 10.95 pJ with the change before.
- **Hold of the trim steering switches.** Both switches of every trim bit stay closed until a
  delayed copy of CSA_EN, so the drain charge of the units splits evenly between so and sob, in
  the slice schematic and in its layout (layout/lean_column_slice.tcl, as drawn before). Its
  layout passes DRC, LVS and rin_every_code in the slice's configuration. The offset benches were
  not run on this drawn slice extracted; the extracted hold was last run on the resized latch
  (Offset trim on the drawn slice), and the extracted offset runs come with the redrawn sense
  core.

Figures of this tree on the schematic, from ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - This tree
     - Landed stage 2
   * - checkerboard (bits)
     - tt, ss, ff, fs, sf
     - 256, 256, 256, 256, 256
     - 256 at every corner
   * - energy (pJ a read word, bits of the address-coded pattern)
     - tt
     - 11.32, 256
     - 12.70, 256
   * - access (ns)
     - ss, 0 and 85 C
     - 7.091, 6.571
     - 7.10, 6.58
   * - address to wordline, wordline to SAE, SAE to DONE, DONE to Q (ns)
     - ss, 0 C
     - 2.325, 3.492, 0.987, 0.288
     - 2.34, 3.49, 0.98, 0.29
   * - latch input at SAE (mV)
     - ss, 0 C
     - 25.6
     - 25.7
   * - current source at SAE after a write, after idle cycles (%)
     - ss, 0 and 85 C
     - 0.82 and 0.78, 0.37 and 1.01
     - 0.98, 0.79
   * - startup settle_ns
     - tt, ss, ff, fs, sf
     - 30.31, 78.27, 17.85, 30.94, 60.63
     - up to 78.1 (ss)
   * - sae_skew kept (%), wrong reads
     - ss at 0 and 85 C, sf
     - 92.8, 90.4, 95.0, none
     - 92.9, 90.1, 95.2, none
   * - trim_track residual (mV)
     - ss, sf
     - 5.03, 2.48
     - 5.01, 2.92
   * - backstop wordline, CSA_EN (mV), bits
     - ss
     - 3.32, 0.50, 16
     - 5.25 (worst of ss and ff), 1.13, 16
   * - backstop wordline, CSA_EN (mV), bits
     - ff
     - 9.09, 1.32, 16
     - as above
   * - powerdown current (uA), bits held, highest wordline (mV)
     - ff
     - 0.080, 256, 12.7
     - 0.083, 256, 14.2

The read energy is 11.32 pJ a word against 6 pJ and stays open. The two control-block changes gave
10.95 pJ on the earlier tree and the hold about 0.3 pJ more in an earlier run, and the last
0.07 pJ was not split further. The offset rows on the 100 samples of the sign-off are in the CI figures below.


CI time
-------

The clean-clone run of the tree with the trim hold took 5731 s for make test, and the landing
before it 5992 s, against the 80 minutes that the sign-off must keep before the model, the logic
flow and two more faults are added. The sign-off is bound by core time: about 460 core-minutes on
six job slots, of which the five checkerboards take about 160 and the 100 offset samples about
157. Nothing that a decision needs changed (patterns, sample counts, corners, the CAL majority,
time steps, the resolution of every search).

- **Seven jobs.** A whole-macro run peaks at 2.74 GB (the largest resident size seen in the
  checkerboard, energy, powerdown and access runs of this work), so seven fit in memory. The runs
  share the memory bandwidth: three quarters of a macro run's time goes into loading its devices,
  and each device carries its own copy of the kit's binned models. In the clean-clone runs of this
  tree the checkerboards took 36.6 to 41.5 minutes of analysis with seven macro jobs and 33.3 to
  39.5 with six, 8 % less, and the energy run 41.4 against 38.2. Seven runs at 92 % of the speed
  still do more than six, so the Makefile gives the macro's sign-off one job per 3.2 GB and keeps
  one core free. The run with seven jobs kept its seven slots 98 % busy (518 core-minutes).
- **The slice beside the macro.** The drawn slice's configuration (DRC, LVS, extraction,
  rin_every_code at every corner and code, the layout fault) took 7.4 minutes with one job. It
  now runs on a core of its own while the macro's sign-off runs, and its log is printed after.
- **Guided offset searches.** Every offset sample runs three flip searches (code 8, the found
  code and the end of the range). The second and third now place their first probes where the
  latch-input level of the earlier searches puts the flip, and then walk and bisect as before.
  Every probe lies on the grid of the last halving, so each search ends in the same bracket of
  0.25 uA (1 uA at the end of the range). In 15 samples at the five corners the printed figures
  were the same to every digit, with 19 to 27 transients a sample instead of 25 to 32, and about
  22 % less time. trim_track at ss went from 120 to 92 transients (404 to 310 s) with the same
  residuals.
- **Decoder bench.** Its checkerboard is set by .ic on one storage node a cell, and the cell's
  own inverter sets the other. Each .ic entry slows every iteration of the initial solution, and
  a run at tt fell from 176 to 160 s with the same figures.
- **Python tests beside the sign-off.** make test runs pytest beside the sign-off and prints its
  result after it, which takes its two minutes off the serial path.
- **Left alone.** The startup bench's idle stretches take 24 % of its time points at about two
  iterations a point. Shortening each event from 4 to 3 us saved 3 to 5 % of its analysis time
  and moved vbn_pd_v by 6 %, so the events keep their length. A clock parked through power-down,
  with its first edge 100 ns after PD falls, took 10 % of the time points off (19,626 against
  21,674 at tt) but moved settle_pd_ns by up to 9 ns (19.5 to 28.7 ns at fs, 78.3 to 79.7 ns at
  ss), so the clock windows are unchanged too. The CAL cycles of an offset sample (8 of 4 to
  4.8 s each) are set by the SAR and the majority vote.
- **Device bypass, tried and not used.** ngspice's bypass of devices whose terminals have not
  moved made the backstop bench at ff 38 % faster in analysis time (170 against 274 s) with the
  stuck read's end 38 ps later, but the powerdown bench at ff gave 0.097 uA against 0.080 uA for
  the same run without it and only 10 % less time, so the leakage figures would no longer be the
  simulator's full answer. The decks keep full device evaluation.

The offset rows of this tree, with the hold, from the 100 samples of the clean-clone CI run:
trimmed offset 3.91 mV worst (ss, sample 15), untrimmed up to 17.9 mV, and a trim range of 9.6 mV
or more beyond each sample's untrimmed offset (fs, sample 8). The stage-2 landing gave 3.72, 18.4
and 8.9 mV.

The clean-clone CI of this tree (commit 6ab26da, seven macro jobs, the slice and pytest beside
them) passed in 4712 s for make test: the macro's spec rows 4553 s and its fault 149 s, the
slice's configuration 11 minutes on its own core, and pytest 4.6 minutes. During its first hour
single-core layout work (Magic builds and the slice's DRC, LVS and extraction) ran beside it on
the same machine, which the eighth core mostly absorbed; the checkerboards took 40.2 to 43.8
minutes against 36.6 to 41.5 in the earlier run with seven jobs. Wall time of each bench, from
the first to the last file of its run folders:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - Core-minutes
     - From - to (minutes into the sign-off)
   * - checkerboard
     - 5
     - 40.2 - 43.8
     - 209.5
     - 0.0 - 43.8
   * - energy
     - 1
     - 43.1
     - 43.1
     - 0.0 - 43.1
   * - powerdown
     - 1
     - 31.6
     - 31.6
     - 0.0 - 31.6
   * - access
     - 2
     - 14.0 - 15.0
     - 29.0
     - 31.6 - 54.2
   * - offset
     - 100
     - 0.8 - 2.0
     - 123.5
     - 40.8 - 63.2
   * - rin
     - 40
     - 0.1 - 0.3
     - 7.1
     - 61.4 - 63.5
   * - rin_select
     - 5
     - under 0.1
     - 0.2
     - 63.4 - 63.5
   * - startup
     - 5
     - 6.1 - 7.0
     - 32.8
     - 63.4 - 70.4
   * - trim_track
     - 2
     - 4.2 - 4.6
     - 8.8
     - 63.5 - 68.1
   * - sae_skew
     - 3
     - 0.7 - 1.1
     - 2.7
     - 67.7 - 69.4
   * - backstop
     - 2
     - 4.9 - 5.0
     - 9.9
     - 69.2 - 74.4
   * - overlap
     - 2
     - 3.9
     - 7.7
     - 69.5 - 73.5
   * - cal_entry
     - 2
     - 4.8 - 5.2
     - 10.0
     - 70.2 - 75.4
   * - decoder
     - 2
     - 2.6 - 2.9
     - 5.4
     - 70.4 - 75.9
   * - predecoder fault
     - 1
     - 2.5
     - 2.5
     - after the spec rows
   * - slice rin (own configuration)
     - 40
     - 0.2 - 0.8
     - 19.9
     - 0.0 - 10.1

Sense core redrawn
------------------

layout/lean_column_slice.tcl now draws the slice in the order of the architecture's Slice
floorplan, from the array down: bitline precharge, mux, write driver with the CAL switches and
the load-code gates, cal_res, the CSA loads, the cancelling devices, the CSA sources, the trim
drivers, the two rows of trim units, their drain switches, and then the sense core in consecutive
rows: the steering switches, the NMOS diodes with the source switches, the fixed unit's switch
and the NMOS equalizer, the difference resistor, the cross pair, the PMOS loads and the two rows
of latch input units, followed by the latch, the tail gate, the decision detect, the set, reset
and DONE gates and the hold latch. The script names each group of rows and puts them in the
floorplan's order, and stops with an error where a row belongs to no group.

- **Trim units.** The 18 biased units stand upright in two rows of nine, 0.69 um apart (one
  diffusion space), with poly between their gates so that only the last unit of a row needs a
  gate contact; the rows used to hold five units each between dummies at 1.32 um. A ground-gated
  dummy ends each row (the fixed unit's dummy is one of them). The second row is the point mirror
  of the first: 3 2 3 1 3 2 3 0 H over D F 3 2 3 1 3 2 3, with H the CAL unit, D its dummy and F
  the fixed unit, so every bit shares one centroid. Each row's drains are strapped in the channel
  under it.
- **Difference resistor.** The 12 um resistor, drawn upright beside cal_res in a row 19 um tall,
  is now two halves of 5.5 um in series (12.61 kohm at tt against 12.62 kohm, from two heads more), drawn lengthwise one over
  the other in a row 3.4 um tall; a met1 strap inside the row joins their inner heads, so the
  middle node needs no track.
- **Latch logic.** The latch, the tail gate, the decision detect, the set, reset and DONE gates
  and the hold latch are drawn as PMOS over NMOS with one gate: the PMOS carries the gate
  contact, a poly strap crosses the channel to the NMOS under it, and the PMOS sources and drains
  strap down and the NMOS ones up into that channel, where each output joins both devices. The
  two reset devices of the latch, alone in their column, have their gate contact below.
- **Wiring tables.** The riser order, trunk positions and track orders were filled again from a
  greedy channel assignment with doglegs (a net may use several trunk segments that meet on its
  track in a shared channel), run once outside the project on this placement. so and sob, x and
  y, and io and iob take mirrored trunk positions about the middle of the row (7 and 10, 5 and
  12, 2 and 15 on the 0.64 um grid).

The slice is 12.0 x 225.0 um (2700 um2, against 252.4 um tall before) in 36 rows, and LVS
matches 232 devices. DRC (KLayout deck and Magic), LVS and rin_every_code (268 to 1399 ohm) pass
in its own configuration, and the layout fault is still caught (LVS fails). The wiring below is
from ``make wiring`` (lean_column/wiring.py) on the netlist that signoff extracts from the slice,
against the floorplan's targets:

.. list-table::
   :header-rows: 1

   * - Net (target)
     - First drawn slice
     - 1: compact rows, ground beside so and sob
     - 2: positions beside so and sob empty
     - 4: logic as PMOS over NMOS
     - 5: trim lines kept off the trim drains
   * - so, sob (30 fF, within 1 fF)
     - 71.2, 66.9
     - 46.9, 47.8
     - 41.2, 42.3
     - 41.9, 41.8
     - 41.6, 41.4
   * - x, y (12 fF)
     - 22.9, 23.5
     - 25.1, 24.0
     - 21.6, 20.8
     - 20.6, 18.3
     - 22.3, 19.2
   * - decision and DONE nets, tail_n (6 fF)
     - 11 to 14
     - 5.6 to 13.0
     - 6.0 to 12.5
     - 4.7 to 9.0
     - 4.9 to 8.7
   * - trim switched drains (4 fF)
     - 63 in all, 13.4 on trim_d3
     - 6.5 to 12.4
     - 5.5 to 10.5
     - 4.7 to 10.8
     - 6.4 to 10.8

Attempt 3, the resistor drawn lengthwise, took 6.6 um off the height and 0.4 fF off so and sob
(40.8 and 41.2 fF). In the last layout so and sob differ by 0.25 fF and x and y by 3.1 fF; so
couples 1.36 fF to x and 0.31 fF to y, sob 0.94 fF to x and 0.48 fF to y (1.52 against 0.19 fF
from so and sob to x before). Most of the wiring of so and sob is now in the fingers themselves
and their straps: the met3 trunk of each is about 31 um long, and the met1 straps of its more than
30 device terminals and its met2 tracks in six channels carry the rest, a fifth of it to the
n-wells of the PMOS rows (VDD). None of the targets is met at 12 um.

- **Ground beside so and sob** (attempt 1, VSS trunk segments at both sides of each and between
  them) added 6 fF to each against empty positions (attempt 2), so the positions beside so and
  sob stay empty over the sense core instead. The 18 positions of the 12 um grid do not also
  hold a ground trunk on each side of VBN (two nets left over in every search) or a second trim
  row turned over so that both rows' drains meet in one channel (one net left over in every
  search of 1,500 orders a seed).
- **The trim kick on the drawn slice.** In the one-slice read fixture at tt, 1.8 V, 27 C (load
  code 2, no mismatch, no cell current), the latch input at SAE at codes 0, 8 and 15 is -29.1,
  0.0 and +25.4 mV on the schematic. Attempt 4 extracted gave -61.9, -27.2 and +60.0 mV, so a
  read saw twice the trim step and 27 mV of offset at code 8. Every wiring capacitor taken out of
  the extracted netlist gave -0.02 mV at code 8, and the couplings of the eight trim driver
  lines (trim_n, trim_p) moved to ground gave -2.5 mV: when the hold ends, the lines that fall
  couple into the trim drains and steering nodes of other bits (up to 1.77 fF, trim_p3 to
  trim_d3, and trim_n0 to trim_d1), whose charge reaches so or sob through the switches left on.
  Without the hold the same layout read -53.8, -5.1 and +33.0 mV, with a hold ended sooner
  (0.5 um delay NMOS) -49.0, -12.6 and +45.2 mV, and with drivers three times as wide -60.5,
  -27.3 and +52.7 mV. Attempt 5 keeps the trunks of the trim lines, trim_go and trim_wait off the
  positions next to the trunks of the trim drains and steering nodes, and reads -31.6, -15.2 and
  +31.1 mV: the step is back to 4.2 mV, and 15 mV of offset remains at code 8. Of these, CSA_EN
  and csa_en_n give 9 mV (3.0 fF from CSA_EN to iob against 2.1 fF to io, 2.5 fF to sob against
  1.7 fF to so, 5.1 and 5.9 fF from CSA_EN and csa_en_n to the two source drains) and the trim
  lines the rest (trim_n0 carries 5.1 fF to io). Keeping CSA_EN, csa_en_n and the trim lines off
  the positions next to io, iob, so, sob and the source drains as well left two to four nets
  without a position in every search.

The rows of the slice with the redrawn slice extracted in all four slices, from ``signoff sim`` of
a copy of the macro's configuration that gives lean_column_slice its layout key (access at ss, 0
and 85 C; offset with 20 samples at ss and sf and 4 at tt, ff and fs). The macro's own
configuration still simulates the slice schematic.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Schematic (CI)
     - First drawn slice
     - Attempt 4 extracted
     - Attempt 5 extracted
   * - access at ss, 0 / 85 C (8 ns, 7.5 ns asked here)
     - 7.09 / 6.57 ns
     - 8.89 / 8.05 ns
     - 8.18 / 7.47 ns
     - 8.21 / 7.52 ns
   * - address to wordline, wordline to SAE, SAE to DONE, DONE to Q at ss, 0 C
     - 2.33, 3.49, 0.99, 0.29 ns
     - 2.35, 3.64, 2.43, (not kept)
     - 2.33, 3.58, 1.80, 0.46 ns
     - 2.34, 3.59, 1.79, 0.48 ns
   * - latch input at SAE, ss, 0 / 85 C
     - 25.6 mV
     - 22.5 mV
     - 1.8 / 0.01 mV
     - 8.5 / 6.9 mV
   * - current source at SAE after a write, 0 / 85 C (2 %)
     - 0.82 / 0.78 %
     - 2.45 / 6.04 %
     - 6.36 / 9.50 %
     - 11.2 / 13.0 %
   * - current source at SAE after idle, 0 / 85 C (2 %)
     - 0.37 / 1.01 %
     -
     - 5.56 / 8.63 %
     - 8.62 / 10.4 %
   * - trimmed offset, worst sample (6 mV)
     - 3.91 mV
     -
     - 27.8 mV (ff, 4 samples)
     - 9.49 mV (sf, sample 15)
   * - offset runs that ended without a figure
     - none of 100
     -
     - 16 of the 40 at ss and sf
     - 10 of 52, all at ss

- **Access** is 8.21 ns at ss, 0 C with the redrawn slice (8.89 ns on the first drawn slice),
  against 8 ns and the 7.5 ns that the redrawn slice was to reach. SAE to DONE is 1.79 ns against
  0.99 ns on the schematic and the 0.6 ns of the plan, and the latch input at SAE is 8.5 mV
  against 25.6 mV: the 17 mV lost is close to the 15 mV that the drawn trim network gives a read
  at code 8 in the fixture at tt above (the fixture was not run at ss). The resized latch and the 5 x 5 um replica capacitor
  were not brought back for this layout: while the kick takes most of the signal at SAE, an
  earlier SAE loses the read.
- **Current source.** The CSA source carries 11 to 13 % more at SAE than settled, against under
  1 % on the schematic. VBN couples 8.1 fF to csa_en_n, 2.4 fF to a trim driver line and 1.6 fF
  to io, and carries no ground trunk beside it (no room on the 12 um grid, above). The cancelling
  devices are the schematic's and were not sized again on this extraction.
- **Offset.** At ss, 10 of the 20 samples stopped with the latch still undecided at zero
  injection and one stride either side: the fixture reads the decision 2 ns after SAE, and the
  drawn latch near balance at ss needs longer. Of the samples that finished, the trimmed offset
  reaches 9.49 mV (sf, sample 15) with 9.12 mV untrimmed, and the CAL search keeps code 8 at
  fs (sample 2) where the read sees 9.22 mV. The read step is 2.6 to 5.9 mV, against the 5 mV
  at most that the plan allows a step.
- **sae_skew** on the same copy keeps 91.9 % of the latch input through the split at ss, 0 C,
  80.5 % at ss, 85 C and 76.9 % at sf (92.8, 90.4 and 95.0 % on the schematic, 90 % asked), with
  all 18 reads right; the latch input at SAE in its fixture is 22.5 to 25.3 mV.
- **trim_track** at sf gives a residual of 9.53 mV for the die forced to +20 mV, which code 15
  over-corrects (2.48 mV on the schematic); at ss it stopped with the latch undecided at zero
  injection, as the offset samples did.

Where this leaves the slice: the compact floorplan cut so and sob from 71 to 41 fF and the
decision nets from 11 to 14 fF to 5 to 9 fF, but at the 12 um pitch the trunk grid is full (the
trim drivers, drains and steering nodes cross the unit rows on 18 positions), which is what
leaves the trim lines, CSA_EN and csa_en_n next to the trim drains, io and iob, and keeps every
wiring target out of reach. The layout key stays out of the macro's configuration. The next step
is the plan's fallback: the bitline part (precharge, mux, write driver, CAL switches) as a column
cell at 12 um, and the sense part as lean_column_slice at 24 um, stacked two high and fed by the
IO lines, which doubles the trunk positions of the sense core. It is listed in signoff/pending
(sense_core_floorplan) with the extracted rows above.

The runs of this section took, on seven cores beside each other: access 16 to 19 minutes a
temperature, the 52 offset samples 18 minutes, trim_track and sae_skew 6 minutes, the slice's
configuration 4 minutes with two jobs; each check of a layout change (Magic, DRC, LVS, extraction
and the wiring report) about 40 s, and the one-slice read fixture at three codes 15 s.

The clean-clone CI of this tree (commit 3f169bf) passed in 4586 s for make test, with nothing
else running: checkerboards 38.8 to 43.6 minutes a corner, energy 43.3, power-down 30.2, access
13.7 to 15.9 a temperature, the 100 offset samples 0.8 to 1.5 minutes each (115.7 core-minutes),
start-up 5.5 to 7.3 a corner, trim_track 4.3 to 4.5, backstop 4.6 to 4.7, cal_entry 4.2 to 4.8,
overlap 3.2 to 3.7, decoder 2.2 to 2.9, sae_skew 0.7 to 1.0, and the slice's own configuration
(DRC, LVS, extraction, rin at every corner and code, the layout fault) 8.4 minutes on its core.
The difference resistor now has two halves in the schematic, so every mismatch sample draws
differently: the offset rows give 3.12 mV trimmed (sf, sample 2), up to 19.3 mV untrimmed and a
range of 5.0 mV or more beyond it (fs, sample 13), trim tracking 5.21 mV (ss) and 2.27 mV (sf),
where the tree before gave 3.91, 17.9, 9.6, 5.03 and 2.48 mV. Access, energy, start-up and the
other macro rows are the same to their printed digits, precharge_after_wordline at ff moved from
10.6 to 9.6 mV and sae_skew at ss, 85 C from 90.4 to 90.3 %.

Column cell and sense cell
--------------------------

At 12 um the trunk grid of the sense core was full, so we took the fallback of the
architecture's Slice floorplan. The bitline part of the slice (bitline precharge and equalize,
IO precharge and equalize, the column mux, the write driver, the CAL switches and cal_res) is now
the column cell lean_column_col, drawn at 12 um under the array. The sense part keeps the name
lean_column_slice, so the locked row stands, and is drawn at 24 um: two sense cells sit side by
side under the four column cells, in two tiers, each fed by its column cell's io and iob. No
device changed in the split. The macro netlist puts 5 fF on each IO line of the near tier
(slices 0 and 1) and 28 fF on the far tier's, about 32 fF on the nets that reach all four sense
cells, and 29 fF on DONE of the far tier. On the schematic this moved access at ss from 7.09 to
7.23 ns at 0 C and from 6.57 to 6.67 ns at 85 C (SAE to DONE 1.01 against 0.99 ns, the latch
input at SAE 25.5 against 25.6 mV), and the checkerboard at fs still reads 256 bits.

One script, layout/lean_column_slice.tcl, draws both cells; LAYOUT_CELL names the cell, and each
cell has its own floorplan and wiring tables. The column cell keeps the rows of the 12 um slice
from the precharge to cal_res (12.0 x 54.9 um, 44 devices). The sense cell uses the double width
to halve the rows of the sense core:

- The CSA loads in one row, the cancelling devices beside the sources, the trim drivers in two
  rows and the 18 trim units in one row (the two point-mirrored halves side by side, so each bit
  keeps one centroid).
- The steering switches between the source switches and NMOS diodes in one row, the resistor
  with its heads at the middle of the cell under the so and sob trunks, the cross pair beside
  the PMOS loads in one row, and the 16 latch input units in one ABBA row: every device on so
  and sob is in four rows.
- The latch with its tail gate, and the decision detect with the set, reset, DONE and hold
  gates, each as one pair of PMOS-over-NMOS rows.
- so and sob on trunks 17 and 19 with ground trunks at 16, 18 and 20 from the latch to the
  steering row, x and y on 15 and 21 with 14 and 22 kept free over the latch, io and iob on
  metal4 at 13 and 23 between ground trunks over the VBN rows, and VBN between two ground trunks.
- A second tap at the right end of every row, because a tap reaches 15 um of diffusion.
- No risers: a net that joins two neighbouring channels gets a trunk near its pins, since a riser
  at the end of a 24 um row put up to 15 fF on a decision net.

The sense cell passes DRC (KLayout deck and Magic), LVS and rin_every_code (268 to 1399 ohm) in
its own configuration, and the layout fault is still caught. The column cell has its own
configuration, signoff/lean_column_col.toml, with DRC, LVS and the row col_write: a 1 written
through the extracted column cell into a cell of column 0 that holds 0, at fs, with the wordline
from the row decoder's output stage and io and iob loaded with the far tier's wire and the sense
cell's input. The cell flips 0.237 ns after the wordline's 50 % (0.172 ns on the schematic),
against 5.0 ns, half of the 10.2 ns for which the control block holds the wordline of a write at
fs.

The wiring of the sense cell, from ``make wiring`` on the netlist that signoff extracts, in the
attempts at 24 um (a to c change only the layout, f also widens the latch's logic and the hold
latch in the schematic and the layout):

.. list-table::
   :header-rows: 1

   * - Net (target)
     - 12 um, attempt 5
     - a: first 24 um
     - b: no risers
     - c: trim lines apart
     - f: logic and hold widened
   * - so, sob (30 fF, within 1 fF)
     - 41.6, 41.4
     - 58.9, 53.3
     - 57.9, 52.3
     - 56.8, 49.7
     - 56.8, 49.7
   * - x, y (12 fF)
     - 22.3, 19.2
     - 22.5, 24.9
     - 21.1, 23.3
     - 21.2, 23.2
     - 21.6, 23.7
   * - decision and DONE nets, tail_n (6 fF)
     - 4.9 to 8.7
     - 6.9 to 15.0
     - 4.2 to 9.0
     - 4.3 to 9.0
     - 5.4 to 10.2
   * - trim switched drains (4 fF)
     - 6.4 to 10.8
     - 3.8 to 10.4
     - 2.7 to 12.0
     - 2.9 to 11.5
     - 4.2 to 11.5

The double width did not shorten so and sob. Each of them joins more than 30 device terminals,
and the rows that hold them are now 20 to 23 um long, so their met2 tracks are as long as the
trunk that the 12 um slice needed; a fifth of their wiring is to the n-wells under the PMOS rows
(VDD), and 8.7 fF is between so and sob. The decision nets gained from the risers' removal, and
x and y stay near 21 to 23 fF, of which 4 to 6 fF is to the tail.

- **Trim kick.** In the one-slice read fixture at tt, 1.8 V, 27 C (no mismatch, load code 5,
  the latch input at SAE), codes 0, 8 and 15 read -45.0, -13.4 and +59.7 mV on attempt b, against
  -34.3, +0.1 and +29.8 mV on the schematic. Grounding the extracted couplings of one group of
  nets at a time at code 8 moved the -13.4 mV to +2.5 mV for the trim driver lines, -3.6 mV for
  the CSA source drains and -10.1 mV for the trim drains: trim_n2 ran beside src_d_sob (4.1 fF)
  and iob (4.0 fF), and the falling trim_p lines beside the fixed unit's drain and src_d_so.
  Attempt c keeps the trunks of the trim driver lines, trim_go, trim_wait, CSA_EN and csa_en_n
  off the positions beside the trim drains, steering nodes, source drains, io, iob, so, sob and
  VBN (the 12 um grid had no room for that): -40.9, -3.3 and +38.6 mV, a step 1.24 times the
  schematic's. What remains at code 8 comes from the trim drains and the trim lines' met2 tracks
  (+4.7 and +4.9 mV when grounded), against +3.4 mV the other way from so and sob's own
  couplings.
- **Latch decision.** In the same fixture at ss, 1.4 V, 0 C with a cell current of 20 uA either
  way at code 8 (about 14 mV at SAE), SAE to DONE took 1.72 to 1.75 ns extracted (attempt c)
  against 0.89 to 0.91 ns on the schematic. Along the chain, the rising output reached 0.7 V
  0.69 ns after SAE (0.48 ns), high_n fell at 1.00 ns (0.61), high at 1.25 ns (0.69), the losing
  output fell below 0.2 V at 1.34 ns (0.80), set_n at 1.43 ns (0.78) and DONE at 1.72 ns (0.89):
  every stage is 1.5 to 2.6 times slower on its drawn wiring.
- **Latch attempts.** (d1) The NMOS pair at 3 um in place of 1.5 um: 1.80 to 1.84 ns, slower,
  and not kept. (d2) The resized and neutralised latch (2 um input units, 28 um tail, three
  neutralisers a side in a row of their own, 3 um NMOS pair, wider logic and hold latch),
  drawn: at tt, 1.8 V the fixture read -29.2, -6.8 and +21.0 mV at codes 0, 8 and 15 with the
  neutraliser row centred (+11.8 mV at code 8 with it at the left end), SAE to DONE 0.92 ns at
  code 8 against 0.89 ns for attempt c, and x and y at 31.3 and 32.1 fF; not kept. (e) Only the
  decision detect and its inverters, the set and reset stacks, the DONE gate and its inverter
  widened as in the resized latch (2 um detectors, 2.52 um stacks, 2 um DONE gate): 1.50 to 1.59
  ns extracted, 0.93 to 0.94 ns on the schematic. Kept. In the macro, DONE to Q then grew from
  0.06 to 0.44 ns, because the hold latch still had its stage-2 sizes. (f) The hold latch and the
  Q driver widened as well (3 um hold PMOS, 2.52 um stacks, 4 um Q PMOS): 1.55 to 1.64 ns in the
  fixture, since the hold latch loads set_n and reset_n, and DONE to Q 0.18 ns in the macro.
  Kept.

The macro with the sense cell extracted in all four slices, from ``signoff sim`` of a copy of the
macro's configuration with the sense cell's layout key (access at ss, 0 and 85 C; offset with 20
samples at ss and sf; trim_track and sae_skew at their corners). The column cells stay schematic
in the macro here.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Schematic
     - 12 um slice
     - 24 um, c
     - 24 um, e
     - 24 um, f
   * - access at ss, 0 C / 85 C (8 ns; 7.5 ns asked of the drawn slice)
     - 7.23 / 6.67 ns
     - 8.21 / 7.52 ns
     - 8.24 / 7.55 ns
     - 8.12 / 7.43 ns
     - 7.92 / 7.27 ns
   * - SAE to DONE, 0 C / 85 C
     - 1.01 / 0.91 ns
     - 1.79 ns at 0 C
     - 2.21 / 1.90 ns
     - 1.71 / 1.50 ns
     - 1.76 / 1.55 ns
   * - DONE to Q, 0 C
     - 0.31 ns
     -
     - 0.06 ns
     - 0.44 ns
     - 0.18 ns
   * - latch input at SAE, 0 C / 85 C
     - 25.5 / 26.5 mV
     - 8.5 mV at 0 C
     - 9.5 / 13.6 mV
     - 9.5 / 13.6 mV
     - 9.5 / 13.6 mV
   * - current source after a write, 0 C / 85 C (2 %)
     - 0.82 / 0.86 %
     - 11.2 / 13.0 %
     - 4.8 / 8.2 %
     - 4.8 / 8.2 %
     - 4.9 / 8.2 %

The first 24 um layout (attempt a, before the trim lines were kept apart) gave 8.26 and 7.57 ns
with 5.0 and 8.4 mV at SAE: the kick of the trim lines took the signal of one polarity, which is
the figure printed. The schematic column is the split slice before the logic was widened.

Offset and the rows of the one-slice fixture on the sense cell of attempt e (the hold latch does
not take part in them):

- **Offset at sf** (20 samples): untrimmed 1.2 to 23.2 mV, trimmed 0 to 7.21 mV, against 6 mV,
  with a step of 3.98 to 4.66 mV and a headroom of 9.4 mV or more. On attempt c it was 0 to
  11.7 mV trimmed.
- **Offset at ss** (20 samples): 15 of the 20 runs stopped with the latch still undecided 2 ns
  after SAE at zero injection (19 of 20 on attempt a, 17 on c). The fixture reads DONE 2 ns after
  SAE, and the drawn latch takes about 1.6 ns to decide from 14 mV at ss, longer near balance.
- **Offset at tt, ff and fs** (4 samples each): trimmed up to 11.5, 12.5 and 13.7 mV (untrimmed
  up to 19.1, 28.6 and 21.5 mV), with steps of 4.8 to 5.1, 5.3 to 5.9 and 5.1 to 5.6 mV. The
  codes that the CAL search finds at these corners leave several steps of residual in the read,
  so the read and CAL still see different trim networks on the drawn cell.
- **trim_track**: at sf the die forced to +20 mV keeps 6.59 mV after the code found at 1.8 V,
  27 C, against 6 mV; at ss the run stopped undecided at zero injection.
- **sae_skew**: 92.0 % kept at ss, 0 C, 91.3 % at ss, 85 C and 87.3 % at sf, against 90 %; every
  read right.

Where this leaves the sense cell: with the fallback drawn, access at ss is 7.92 ns extracted,
inside the 8 ns row but not the 7.5 ns that leaves the extraction allowance, and the offset is
missed wherever it was measured (7.21 mV at sf, up to 13.7 mV at fs) and unmeasured at ss, where
the latch decides too slowly near balance on its drawn wiring. None of the wiring targets is met: so and sob join more than 30 device
terminals each, which the double width spreads over rows twice as long. The sense cell's layout
key stays out of the macro's configuration, and the rows are listed in signoff/pending with
these figures. Every attempt is recorded above: five at 12 um, and a to f at 24 um.

The runs of this section took, on up to eight cores beside each other: access 17 to 19 minutes
a run of both temperatures with two jobs, the 40 offset samples at ss and sf 13 to 16 minutes with
three or four jobs, trim_track and sae_skew 5 minutes with two, the sense cell's configuration 4
minutes with two jobs, the column cell's 30 s; each check of a layout change (Magic for both
cells, DRC, LVS, extraction and the wiring report) about 20 s, and the fixture at three codes or
three currents 11 s.

The clean-clone CI of commit fe20787 passed (exit 0) in 6012 s for make test, against 4586 s
for commit 3f169bf and the 80 minutes asked: checkerboards 46.8 to 53.0 minutes a corner (38.8 to
43.6 before), energy 52.1 (43.3), power-down 37.2 (30.2), access 17.2 to 18.1 a temperature
(13.7 to 15.9), the 100 offset samples 1.1 to 2.4 minutes each (157.9 core-minutes against
115.7), start-up 10.9 to 14.4 a corner (5.5 to 7.3), trim_track 8.3 to 8.5 (4.3 to 4.5),
backstop 6.2 to 6.8, cal_entry 6.3 to 6.9, overlap 4.9 to 5.3, decoder 3.0 to 3.7, sae_skew 1.2
to 1.8, rin 40 runs of 0.2 to 0.3, the macro's fault 172 s, the sense cell's configuration 8.3
minutes and the column cell's 1 minute on their cores. Every macro run and every fixture run
took 20 to 100 % longer than in that run. The design change does not account for it: the
start-up bench at tt, run side by side on the tree before the split (3ea4bc7), on the split tree
(487509a) and on this tree, took 471, 477 and 472 s with the same figure (30.3 ns), so the same
runs are slower on this machine now than in the earlier CI. On the
schematic with the widened logic, access at ss is 7.13 ns at 0 C and 6.58 ns at 85 C (SAE to DONE
0.97 ns, the latch input at SAE 25.5 mV), read energy 12.16 pJ (11.32 before the split), the
trimmed offset 3.31 mV (sf, sample 2), trim tracking 5.02 mV (ss), sae_skew 90.9 % (ss, 85 C),
and the other rows are met as the README lists them.

The clean-clone CI of commit 59cdc01 (the crossed corners, with the sae_skew bench's wider early
element) passed (exit 0) in 1961 s for make test, and that of commit 660a40d, whose blocks are
the same, in 2106 s. In the first of these the checkerboards took 17.8 to 20.0 minutes a corner,
energy 19.6, power-down 14.2, access 7.0 to 7.2 a temperature, the 100 offset samples 0.3 to 0.5
minutes each (40.0 core-minutes), start-up 2.0 to 2.4 a corner, trim_track 1.6, backstop 2.4,
cal_entry 2.6 to 2.7, overlap 2.0, decoder 0.9 to 1.2, sae_skew 0.4, the 40 rin runs about 0.1
each, the macro's fault 63 s, and the spec rows of the sense cell's and the column cell's
configurations 189 s and 22 s on their cores (file times of the run folders, and ngspice's
elapsed time for the macro runs). Every figure is the one of the 6012 s run, so the runs are about
2.5 times faster on this machine than on the one of that run. The sign-off keeps the 80 minutes
here with room, and would take about 100 minutes again on a machine as slow as that one.

The clean-clone CI of commit bc75118 (the latch's neutralisers and 18 um tail, the fs rows at
1.4 V) passed (exit 0) in 4374 s for make test: the macro's spec rows 4238 s and its fault 122 s,
the sense cell's configuration 520 s and the column cell's 56 s of spec rows on their cores, and
pytest 295 s beside them. Checkerboards 38.2 to 43.3 minutes a corner, energy 42.7, power-down
29.4, access 12.9 to 15.8 a temperature, the 100 offset samples 0.7 to 1.3 minutes each (98
core-minutes), start-up 6.0 to 7.3 a corner, trim_track 4.6 to 5.0, cal_entry 4.8, backstop 4.5 to
4.6, overlap 3.5 to 3.7, decoder 2.1 to 2.6, sae_skew 0.7 to 1.2 a run (five runs with the two fs
rows at 1.4 V), the 40 rin runs 0.1 to 0.2 each (file times of the run folders). The runs took
about twice as long as in the 1961 s run of commit 59cdc01 (checkerboards 17.8 to 20.0 minutes
there); the two added sae_skew runs take about 2 core-minutes of it, so the machine was slower on
this day, as in the 6012 s run. The sign-off stayed within the 80 minutes.
