# lean-column: build, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all stimulus check-generated pytest signoff test checkerboard sim clean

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
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: check-generated pytest signoff

# MAIN JOB: the checkerboard at typical
checkerboard:
	signoff sim signoff/lean_column.toml checkerboard --corner tt

# one bench at one corner: make sim BENCH=access CORNER=ss
sim:
	signoff sim signoff/lean_column.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
