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

Sweeps outside CI
-----------------

- ``make offset-sweep`` moves a known offset across two trim steps in 0.25 mV increments, with a
  stand-in bias, and needs every residual within half a step plus 1 mV. It passed for all 33
  offsets from 0 to 8 mV in 22 minutes. The run overlapped the change of the CSA shared source
  described above, so its first offsets used the slice before that change. It has not been
  repeated since.


Drawn slice
-----------

The sense slice is drawn by layout/lean_column_slice.tcl (``make layout``) from the kit's device
generators, one finger a device, in rows across four array columns. Gates are strapped up and
sources and drains down on met1 into a channel of met2 tracks beside each row, and trunks on met3
or met4 join the channels. Every row has its own substrate or well tap. The column pitch is
3.0 um, the width of a 6T cell under logic rules, so the slice is 12.0 um wide and 243 um tall.

The wiring is written into the script as three tables: the nets that climb on met1 past the free
end of the rows between neighbouring channels, the trunk position and layer of every other net
that joins several channels, and the met2 track order of every channel. The script draws what
the tables give and stops with an error where a pin has no track, two nets on one track come
within 0.2 um, a gate strap would cross a strap from above, or two trunks or a trunk and a via3
pad meet. A change of row order or device count therefore means editing the tables by hand.

- The first placement of the stage-1 netlist put the trim drivers under the latch input array.
  Their eight outputs, the latch outputs and the supplies then needed more than the 18 trunk
  positions that 12 um gives. Nets that join only neighbouring channels now climb through the
  free end of the rows, and the drivers sit next to the switches they drive.
- With the offset-trim units between the trim switches and the latch, so and sob ran 140 um
  from the CSA to the latch inputs, and the extracted wiring was 72.6 fF on so and 72.5 fF on
  sob, against the schematic's estimate of 7 fF. The units now sit at the bottom of the slice,
  below the latch, and so and sob carry 62.8 fF and 60.4 fF. Their eight drains cross the latch
  on met4, because met3 has no free position there. x, y and tail went from 22.6, 23.3 and
  23.4 fF to 26.7, 26.1 and 26.1 fF with the keeper supply switch of the latch.
- so and sob still pass the CSA source pair, its cancellation row, the trim drivers and the
  19 um resistor row. Moving the source pair and cancellation row below the latch as well needed
  more than the 18 trunk positions at the trim drivers, so it was not done.
- With the so and sob trunks side by side their coupling was 22.7 fF. Two trunk positions
  between them cut it to 8.0 fF, and it is 8.5 fF with the units below the latch.
- A met4 trunk lands on a met3 pad of 0.34 x 0.72 um under each via3, because a smaller pad
  fails the met3 minimum area (met3.6).
- benches/rin.sp and benches/access.sp read device currents by the schematic's instance names
  (``@m.xslice.xsource_so...``). The extracted slice has no such names, so once the slice has a
  layout every rin run ends in ngspice errors. The slice's own configuration therefore runs
  layout/rin_slice.sp, which prints node voltages beside the resistance and includes the control
  block's schematic for VBN, since that block is not drawn.
