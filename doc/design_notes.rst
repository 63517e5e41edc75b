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
  control block now holds SAE about 1.5 ns after the wordline at tt. The delay still follows the
  cell current at the other corners, because the replica cell discharges it.

Bias
----

- VBN carries 3.3 pF (decoupling, the eight current-source gates and wire). A single unit diode at
  5 uA needed 120 to 290 ns to settle it, against the start-up limit of 100 ns. The reference now has
  a boost of twelve copies of its own cell, which regulate VBN during a window after power-up or PD
  and then fade out over about 1 us.
- A supply ramp of 1 us fails the start-up row at every corner, because the reference moves about
  22 %/V without cascodes and the last 10 % of the ramp alone moves it 3 to 20 %. The startup bench
  ramps VDD in 200 ns.
- The trapezoidal rule gave false spikes on the switching nodes of the start-up circuit, so the
  startup bench integrates with Gear.

Simulation time
---------------

- ngspice caps its time step at the print step when no maximum step is given. A first whole-macro
  run with a 20 ps print step advanced about 20 ns a minute. The macro benches use a 0.5 ns print
  step and leave the step to the truncation-error control.
- Each instance of the kit's MOSFET carries its own copy of the binned models, so building a netlist
  of the whole macro (about 3,300 devices) takes 5 to 6 minutes of every macro run before the
  transient starts.
