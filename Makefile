# lean-column: build, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
# A whole-macro ngspice run holds about 2.9 GB, so sign-off runs at most one job per 3.6 GB of memory.
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemTotal/ { jobs = int($$2 / 3600000); print (jobs < cores ? jobs : cores) }' /proc/meminfo)

.PHONY: all stimulus check-generated pytest signoff test checkerboard sim offset-sweep clean

all: stimulus

# GENERATED STIMULUS
stimulus:
	$(PYTHON) -m lean_column.stimulus benches/stimulus

check-generated:
	rm -rf build/stimulus
	$(PYTHON) -m lean_column.stimulus build/stimulus
	diff -r benches/stimulus build/stimulus

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

test: check-generated pytest signoff

# MAIN JOB: the checkerboard at typical
checkerboard:
	signoff sim signoff/lean_column.toml checkerboard --corner tt

# one bench at one corner: make sim BENCH=access CORNER=ss
sim:
	signoff sim signoff/lean_column.toml $(BENCH) --corner $(CORNER)

# trim search over a known offset swept across two steps, about 10 minutes of CPU
offset-sweep:
	LEAN_COLUMN_SLOW=1 $(PYTHON) -m pytest -q tests/test_offset.py -k two_steps

clean:
	rm -rf build

# LAYOUT
# The drawn slice: Magic writes build/layout/lean_column_slice.gds from the layout script.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: layout/lean_column_slice_lvs.sp
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/lean_column_slice.tcl </dev/null >magic.log 2>&1 || { tail -5 magic.log; exit 1; }
	@grep -a "^lean_column_slice:" build/layout/magic.log
	@test -s build/layout/lean_column_slice.gds

# LVS compares the layout with the slice netlist less its wire-load capacitors
layout/lean_column_slice_lvs.sp: spice/lean_column_slice.sp layout/lvs_netlist.py
	$(PYTHON) layout/lvs_netlist.py spice/lean_column_slice.sp $@

check-layout-netlist:
	mkdir -p build
	$(PYTHON) layout/lvs_netlist.py spice/lean_column_slice.sp build/lean_column_slice_lvs.sp
	diff layout/lean_column_slice_lvs.sp build/lean_column_slice_lvs.sp

# the picture in doc/, from the GDS; KLayout's Python module is needed
layout-image: layout
	$(PYTHON_EXE) layout/slice_image.py build/layout/lean_column_slice.gds doc/slice_layout.png

signoff: layout
test: check-layout-netlist

.PHONY: layout layout-image check-layout-netlist
