# lean-column: build, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO_CONFIG := signoff/lean_column.toml
BESIDE_CONFIGS := $(filter-out $(MACRO_CONFIG),$(CONFIGS))
CORNER ?= tt
# A whole-macro ngspice run peaks at 2.75 GB, so the macro's sign-off runs one job per 3.2 GB of
# memory and leaves one core for the drawn slice's configuration. Seven macro runs share the memory
# bandwidth and each took 8 % longer than with six, which still finishes the sign-off sooner.
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemTotal/ { jobs = int($$2 / 3200000); free = cores > 1 ? cores - 1 : 1; print (jobs < free ? jobs : free) }' /proc/meminfo)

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

# The small configurations log to build/ and are printed once the macro's sign-off is done.
signoff:
	@mkdir -p build; status=0; pids=""; \
	for config in $(BESIDE_CONFIGS); do \
	  signoff run -j 1 $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run -j $(JOBS) $(MACRO_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BESIDE_CONFIGS); do cat build/$$(basename $$config .toml).log; done; \
	exit $$status

# The Python tests run beside the sign-off and are printed after it.
test: check-generated
	@mkdir -p build; status=0; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || status=1; cat build/pytest.log; exit $$status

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
# The drawn slice: Magic writes the column cell and the sense cell into build/layout/ from the
# layout script, one run a cell.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := lean_column_col lean_column_slice
LVS_NETLISTS := $(LAYOUT_CELLS:%=layout/%_lvs.sp)

layout: $(LVS_NETLISTS)
	rm -rf build/layout
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  (cd build/layout && LAYOUT_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/lean_column_slice.tcl </dev/null >$$cell.log 2>&1) || { tail -5 build/layout/$$cell.log; exit 1; }; \
	  grep -a "^$$cell:" build/layout/$$cell.log; \
	  test -s build/layout/$$cell.gds || exit 1; \
	done

# LVS compares the layout with the cell's netlist less its wire-load capacitors
layout/%_lvs.sp: spice/%.sp layout/lvs_netlist.py
	$(PYTHON) layout/lvs_netlist.py $< $@

check-layout-netlist:
	mkdir -p build
	@for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON) layout/lvs_netlist.py spice/$$cell.sp build/$${cell}_lvs.sp && diff layout/$${cell}_lvs.sp build/$${cell}_lvs.sp || exit 1; \
	done

# the picture in doc/, from the GDS; KLayout's Python module is needed
layout-image: layout
	$(PYTHON_EXE) layout/slice_image.py build/layout/lean_column_slice.gds build/layout/lean_column_slice.log doc/slice_layout.png 2
	$(PYTHON_EXE) layout/slice_image.py build/layout/lean_column_col.gds build/layout/lean_column_col.log doc/column_layout.png 1

# the extracted sense cell's wiring against the floorplan's targets, after its sign-off has run
wiring:
	$(PYTHON) -m lean_column.wiring build/signoff/lean_column_slice/netlists/lean_column_slice.spice

signoff: layout
test: check-layout-netlist

.PHONY: layout layout-image check-layout-netlist wiring
