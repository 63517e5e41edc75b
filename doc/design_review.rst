Design review of the plan
=========================

The plan of lean-column was read by reviewers who had only the specification and the plan, each
looking for one kind of failure. Every finding below came with a concrete failing case. The plan was
fixed before any circuit was drawn, and no limit of the specification was eased. A second reading
added cases C1 to C4, and the first circuit work added R13. The review of the landed stage 1
added R14 to R20, and the review of stage 2 in progress R21 to R28.

The last column names the testbench, test or run that covers each row. A stage number means the
covering run does not exist yet, and the item is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reference leg ran only while CSA_EN was high. VBN carries about 150 fF and settles in
       5 to 9 ns at ss, 1.4 V, 0 C, against 2.7 ns from CSA_EN to SAE, so the latch fired before the
       current sources conducted.
     - high
     - The reference runs whenever PD is low, VBN is decoupled, and CSA_EN switches series devices
       in the slice. Two MOS capacitors a slice, switched against the sources, take most of the
       channel charge that the sources draw from VBN at each enable.
     - access bench at ss, 0 and 85 C: source_error_pct_after_write and source_error_pct_after_idle
       (current-source current at SAE against its value at the end of a 10 ns CAL cycle), rows
       access_source_after_write and access_source_after_idle.
   * - R2
     - A long PMOS with its gate at 0 V biased the CSA. Its current falls about four times from tt
       to ss at 1.4 V, 1/gmN rises to 2.5 kohm and no load code reaches 600 ohm there.
     - high
     - Constant-gm reference on res_high_po with a start-up circuit, and the locked start-up row.
     - rin bench at every corner and code (prints the CSA current and 1/gm of the load), rin_select,
       startup bench from a supply ramp and from PD falling.
   * - R3
     - With IO and IOB shorted by a low resistance in CAL, the PMOS mismatch is multiplied by
       r/(1 - r), so a code found in CAL leaves about 30 mV in a read. A bench measuring with IO
       shorted would only see the trim step.
     - high
     - A resistive CAL switch of about 20 kohm. The offset is measured in the read configuration
       (mux on, CAL switch open, wordlines low) as the change of the latch-input differential from
       zero injection to the flip.
     - offset bench; tests/test_offset.py (a 5 mV shift on one CSA device moves the reported offset
       by the expected amount within 10 %).
   * - R4
     - A half-step shift applied in both reads and search still leaves up to one step. An offset of
       +2.6 mV keeps code 6 and leaves 4.9 mV, and with step error and common-mode shift 7 mV.
     - high
     - A half-step finger on only in CAL, so that the sign-only search rounds to the nearest code.
       Code 8 adds no trim.
     - tests/test_offset.py (search over a known offset swept across two steps).
   * - R5
     - SAE, the fall of CSA_EN and the return of precharge came from one RBL event. The latch input
       difference decays in 45 to 150 ps once the CSA is off, while the latch needs about 0.5 ns.
     - high
     - SAE first. WL_EN, CSA_EN and SAE fall and precharge returns only when all four slices report
       DONE.
     - checkerboard at every corner (end of cycle on DONE); sae_skew bench at ss (0 and 85 C) and
       sf (rows sae_skew_kept, sae_skew_reads and their sf rows), and at fs and 1.4 V, 0 and 85 C
       (rows sae_skew_kept_fs_low and sae_skew_reads_fs_low), with SAE on time and moved about
       100 ps each way.
   * - R6
     - A row NAND followed by two inverters gives fifteen wordlines high, and in PD the second
       inverter floated.
     - high
     - Active-high predecode and one inverting driver. The row NANDs sit on a footer and the
       drivers on a header, each gated on the rail of the device that is off in PD.
     - decoder bench at every corner (wrong_lines, pd_wl_max_mv); powerdown bench (wl_max_mv).
   * - R7
     - WR_EN from CLK and a registered WE kept the previous write enable, data and column select
       about 1 ns into the next cycle. Writing word 63 and then reading word 0 pulled column 3 low
       before WL[0] rose and flipped cell (0, 3).
     - high
     - WR_EN and the precharge release start from a strobe taken after the input latches close.
     - access bench at ss, 0 and 85 C: stale_write_drop_mv before WL[0] rises, and the read of
       word 3 that follows.
   * - R8
     - The cycle state, switch drivers and Q latches sat behind the header. Q was lost, the switches
       could not be held and the state woke at random, possibly as a read on floating bitlines.
     - high
     - Switch drivers, cycle state and Q hold latches on the ungated VDD. PD clears the state,
       precharge returns as PD falls and a delay on the ungated supply releases the state about
       50 ns later.
     - powerdown bench at ff, 85 C: diagonal data, the state set busy at start, PD entered in a
       write and in a read with CLK parked high (current_ua, wl_max_mv, q_held_bits, bits_held).
   * - R9
     - Every checkerboard word is 0xF or 0x0, so a predecoder that ignores A[5], or swapped D or Q
       bits, still reads 256 of 256.
     - medium
     - The energy bench writes and reads the address-coded pattern D = A[3:0] xor {A5, A4, A5, A4}
       and prints bits_right as a row of its own. The access bench reads words with unequal bits.
     - energy bench (energy_bits row); tests/test_readback.py shows the checkerboard blind to a
       bit swap that the address-coded pattern catches. The planted fault on A[5] comes with the
       faults of stage 2.
   * - R10
     - The kit's sf section moves the NMOS fast and the PMOS slow, against its label, and the plan
       had put the strong-PMOS conditions on sf.
     - medium
     - fs at 1.95 V and 0 C, sf at 1.4 V and 85 C.
     - drain-current check of both skews in the design notes.
   * - R11
     - The kit's cells at ss, 1.4 V give 1.9 ns for a clock buffer and flip-flop, against 0.8 ns
       budgeted.
     - medium
     - Transparent-low input latches, custom output hold latch, budget redone from simulated
       delays with 0.5 ns for extraction.
     - access bench at ss, 0 and 85 C, which prints address to wordline, wordline to SAE, SAE to
       DONE and DONE to Q.
   * - R12
     - The macro is about 2,800 transistors and a checkerboard run is nearer 18 than 12 minutes.
     - medium
     - The tt checkerboard is timed and the CI budget redone from it. Benches save only measured
       nodes.
     - wall times in the CI log, recorded in the design notes.
   * - C1
     - The input latches reopened when CLK fell at the end of a write, while the old wordline was
       still up, so new data or a new column could reach the open row.
     - high
     - The input latches open only when CLK is low, the cycle state is clear and the replica
       wordline WLR, which follows the selected wordline, is down.
     - checkerboard at every corner, whose inputs change 0.5 ns after each rising edge.
   * - C2
     - The offset row searched the trim code afresh at each corner, while a die keeps one
       production code.
     - high
     - The offset bench finds the code at the production condition (1.8 V, 27 C) with the same
       process section and mismatch sample, and measures the trimmed offset with that code at the
       corner's supply and temperature.
     - offset bench at every corner.
   * - C3
     - ngspice may start a 6T cell at its balanced point, so a write that cannot overcome a settled
       opposite value still passes.
     - medium
     - Every checkerboard and energy run starts with each cell set by .ic to the opposite of its
       pattern value, and the read-back check fails the run unless all 256 cells are there before
       the first write.
     - checkerboard and energy benches (initial_cells_opposite).
   * - C4
     - The trim polarity was not stated, so the SAR controller and the latch could disagree and
       drive the code to an end of its range.
     - high
     - A higher OFFSET_TRIM code favours Q = 1, stated in the port table. The controller keeps a
       bit when the CAL decision is Q = 0.
     - The check of the controller's decisions against the transistor latch comes with the SAR
       controller in stage 3.
   * - R13
     - A 4-bit code centred on 8 reaches 8 steps down and 7 up. With a step of 5 mV or less the
       plan's range of 37 mV each way cannot be met on the upper side.
     - low
     - None to the circuit. The row that judges the range is trim_headroom_mv, which compares the
       measured range in the needed direction with each sample's own untrimmed offset.
     - offset bench (trim_headroom_mv, step_mv).
   * - R14
     - The read energy was 12.08 pJ a word at tt against 6 pJ, and the budget had never been
       checked against a breakdown.
     - high
     - A metered copy of the top level splits the energy by block. At tt the four slices take
       8.1 pJ (CSA 0.99, precharge 0.53 and latch 0.39 pJ in one slice) and the control block with
       its reference 3.6 pJ. The slice now switches fewer latch units and cuts the latch tail at
       DONE. The row is still missed and stays open.
     - energy bench at tt (row read_energy), energy_split bench run by hand for the breakdown.
   * - R15
     - Access was 7.48 ns at ss, 1.4 V, 0 C on the schematic, with 1.36 ns from SAE to DONE and
       0.52 ns left for extraction.
     - high
     - The input units drive the latch outputs directly, 8 a side, with NMOS regeneration, and the
       trim fingers left the latch. SAE to DONE fell to 0.98 ns in the macro. Wire estimates of
       7 fF sit on so, sob, x, y and the tail. With the slice drawn and extracted, access is
       8.89 ns, from the wiring of the latch and its logic, and is open.
     - access bench at ss, 0 and 85 C (row access, its stages and the latch input at SAE); the same
       bench on a copy of the configuration with the slice's layout key for the extracted figure.
   * - R16
     - The trim step was a width ratio in the latch pair and followed its overdrive, so a code found
       at 1.8 V, 27 C under-corrected a large offset at ss.
     - high
     - The offset is trimmed in the CSA by alike low-threshold units biased from VBN and steered to
       SO or SOB, so the step follows the output resistance as a source mismatch does.
     - trim_track bench at ss and sf (row offset_trim_tracking) with a CSA source shifted to force
       about -30, -20, +20 and +30 mV, and the offset bench at every corner.
   * - R17
     - The macro benches ran load code 4 in every slice, a code that production never selects.
     - medium
     - The generated trims.inc reads the skew class from the kit's threshold shifts, as production
       reads the process monitor, and applies the production table. An unknown class stops the run.
     - checkerboard, access, energy and powerdown benches, which print load_code.
   * - R18
     - The offset bench fired SAE 2.5 ns after CSA_EN at every corner and injected a DC current that
       flowed during precharge.
     - medium
     - The offset fixture raises a wordline through the row decoder, fires SAE through a copy of the
       replica path, and draws a one-sided current that follows the wordline.
     - offset bench at every corner.
   * - R19
     - A replica that never fired held the wordline and the CSA until RBL recovered, and a later read
       returned the data of the stuck one.
     - medium
     - A backstop ends a read or CAL cycle that is still busy a fixed RC delay after CLK falls,
       after the CAL decision and before the next rising edge.
     - backstop bench at ss and ff (rows backstop_wordline, backstop_csa, backstop_bits).
   * - R20
     - The landing CI of stage 1 took 98 of the 120 minutes.
     - medium
     - The project's benches follow the order of the locked rows, the startup bench parks its
       clock while nothing moves, and the offset fixture ends each read a fixed time after SAE.
     - the clean-clone CI of commit 6ab26da: make test 4712 s, with each bench's wall time in the
       design notes (CI time).
   * - R21
     - Precharge came straight from the cycle state and returned about 0.35 ns before the wordline
       fell. At fs the precharge device pulled the discharged bitline of every half-selected
       column up through the still open access device: at the end of the read of word 30, BL3
       rose to 1.50 V with WL7 at 1.48 V, and on the tree with the trim hold cell (7, 3) flipped in
       all four bits, so the read of word 31 returned 0xF for 0x0.
     - high
     - Break before make. PRE_N, which drives the bitline, IO and replica-bitline precharge,
       returns only once the replica wordline WLR, which falls with the selected row, is below
       the switch point of a low-threshold inverter, in reads, writes and CAL cycles.
     - overlap bench at fs and ff (row precharge_after_wordline), which fails on the tree with the
       trim hold; checkerboard at every corner.
   * - R22
     - CAL came from its pin with no latch. Launched 0.5 ns after a clock edge, as synchronous
       logic launches it, it turned the read in progress into a CAL decision and a write into a
       CAL cycle, so the write was lost.
     - high
     - CAL passes the transparent-low input latches with A, WE, D and CE, with their setup and
       hold.
     - cal_entry bench at ss and sf (row cal_entry_reads), which fails on the landed stage-2 tree.
   * - R23
     - The drawn slice put the CSA about 130 um from the latch. so and sob carried 71 and 67 fF of
       wire against a 7 fF estimate, access was 8.89 ns extracted, and cal_res sat 140 um from its
       CAL switches.
     - high
     - A compact sense core in consecutive rows next to the latch inputs, the long VBN devices on
       the IO side and cal_res beside its switches.
     - make wiring on the sense cell's extracted netlist, and signoff sim of access on a copy of
       the macro's configuration with the sense cell's layout key (design notes, Sense core
       redrawn, and Column cell and sense cell): at 12 um so and sob 41.6 and 41.4 fF and access
       8.21 ns at ss, 0 C; with the fallback (12 um column cell, 24 um sense cell) so and sob 56.8
       and 49.7 fF and access 7.92 ns. Wiring and the 7.5 ns are missed and listed in
       signoff/pending (sense_core_floorplan, slice_extracted).
   * - R24
     - Every gate of the latch logic was split into a PMOS row and an NMOS row, so the decision and
       DONE nets carried 11 to 14 fF, and SAE to DONE was 2.43 ns extracted against 0.98 ns.
     - high
     - Gates drawn as PMOS over NMOS with a shared poly gate next to the latch pair, or the kit's
       standard cells.
     - The same access runs: SAE to DONE 1.79 ns extracted at 12 um (2.43 ns before), 1.76 ns in
       the sense cell with the logic widened for its wiring, decision and DONE nets 5.4 to
       10.2 fF. Missed against 0.6 ns and listed (latch_decision_time).
   * - R25
     - so and sob, and x and y, were not routed as mirrored pairs (so beside VDD, sob beside VDDG,
       so to x 1.52 fF against 0.19 fF from sob). Extracted, sae_skew kept 79 to 82 % and the slice
       favoured Q = 1 at code 8.
     - medium
     - so/sob, x/y and io/iob as mirrored pairs between ground shields.
     - The offset run (20 samples at ss and sf, 4 at tt, ff and fs) and sae_skew on the same
       copy (design notes, Column cell and sense cell): in the sense cell so and sob sit between
       ground trunks, sae_skew keeps 92.0 and 91.3 % at ss and 87.3 % at sf, the trimmed offset
       reaches 7.21 mV at sf and 13.7 mV at fs and stays undecided at ss. With the latch's
       neutralisers sae_skew keeps 95.2 and 97.0 % at ss and 91.1 % at sf, but 85.5 % at fs,
       1.4 V, 85 C (design notes, Neutralisers for the crossings). Missed and listed
       (sense_pairs_mirrored).
   * - R26
     - VBN ran between switching drains, and the cancelling devices were sized on the schematic.
       Extracted, the source current at SAE was 2.45 % off after a write at 0 C and 6.04 % at 85 C.
     - medium
     - VBN shielded by ground in every channel, decoupled locally, and the cancelling devices
       sized on the extracted netlist.
     - The same access runs: 11.2 and 13.0 % after a write at 0 and 85 C at 12 um, 4.9 and
       8.2 % in the sense cell, where VBN's trunk lies between ground trunks. Its met2 tracks
       are not shielded, no local decoupling device is drawn and the cancelling devices keep
       their schematic sizes; listed (vbn_shielded).
   * - R27
     - The trim units filled four rows and each bit's switched drain ran through all of them (63 fF
       of drain wire). The code-dependent drain charge made the read see about twice the static
       trim step, and the codes found in CAL left 11 to 28 mV.
     - high
     - The hold of both steering switches of every bit is back in the slice and its layout. The
       units go into at most two mirrored rows with each bit's drains strapped in a row.
     - Hold: offset and trim_track benches on the schematic. Rows of units: the one-slice read
       fixture at codes 0, 8 and 15 on the extracted sense cell (one row of 18 units, -40.9,
       -3.3 and +38.6 mV against -34.3, +0.1 and +29.8 mV on the schematic) and the offset run
       on the copy (design notes, Column cell and sense cell); the step is 1.24 times the
       schematic's and the drains carry 4.2 to 11.5 fF, listed (trim_unit_rows).
   * - R28
     - The last landing's CI took 5,992 s against 90 minutes, before the model, the logic flow and
       two more faults are added.
     - medium
     - Seven macro jobs, from the measured 2.74 GB peak of a macro run, with the drawn slice's
       configuration and the Python tests beside the macro's sign-off, offset searches guided by
       the earlier searches of the same sample on the grid of the last halving, the decoder's
       cells set by .ic on one node. No pattern, sample count, time step or resolution changed.
     - the clean-clone CI of commit 6ab26da: make test 4712 s, with each bench's wall time in the
       design notes (CI time).

