# nought-flip: build, run and check.
#   make            the whole macro at typical: power-up, search, bits (prints DONE, code, entropy)
#   make check      everything CI checks: builds from source, unit tests, the logic smoke test,
#                   signoff run of each drawn cell's configuration and of signoff/trng.toml
#                   whole; prints signoff/pending
#   make layout     the drawn cells' GDS under build/layout (never committed)
#   make runs       the design-review runs recorded under runs/ (outside CI)
#   make crossings  each block's shortest bench at the crossing corners, under runs/crossings/
#   make snapshots  the layout PNGs in doc/ from build/layout
# signoff is the project's sign-off command (installed on the machine; `signoff help`).

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/trng.toml

# the included file's first target must not become the default
.DEFAULT_GOAL := all

include mk/cosim.mk

.PHONY: all macro check tools unit layout snapshots signoff-run cell-runs runs crossings residual-trace clean

all: macro

# tools every target needs; a missing one stops with its name
TOOLS := ngspice verilator yosys iverilog magic $(SIGNOFF) $(PYTHON) g++ make
tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null 2>&1 || { echo "missing tool: $$t"; exit 1; }; done
	@echo "tools: all present ($(TOOLS))"

macro: tools cosim
	$(SIGNOFF) sim $(CONFIG) macro_tt --corner tt

unit: tools
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff-run: tools cosim
	@mkdir -p build; set -o pipefail; $(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-run.log; \
	rc=$$?; echo "--- signoff/pending (open items, printed by make check) ---"; cat signoff/pending; \
	tail -n 1 build/signoff-run.log | grep -q '^SIGNOFF FAIL' && exit 1; \
	tail -n 1 build/signoff-run.log | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; exit $$rc

# drawn cells: one Magic script each
LAYOUTS := $(wildcard layout/trng_*.tcl)
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: tools
	@mkdir -p build/layout
	@for s in $(LAYOUTS); do echo "layout: $$s"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$s < /dev/null > build/layout/$$(basename $$s .tcl).log 2>&1 \
	    || { tail -n 20 build/layout/$$(basename $$s .tcl).log; exit 1; }; \
	  tail -n 1 build/layout/$$(basename $$s .tcl).log; done

# layout pictures for the documents
PYTHON_EXE ?= python3
snapshots: layout
	@for s in $(LAYOUTS); do n=$$(basename $$s .tcl); \
	  $(PYTHON_EXE) layout/snapshot.py build/layout/$$n.gds doc/layout_$$n.png || exit 1; done

# each drawn cell's own configuration (kind analog)
CELL_CONFIGS := $(filter-out $(CONFIG) signoff/trng.limits.toml,$(wildcard signoff/*.toml))
cell-runs: tools layout
	@mkdir -p build; for c in $(CELL_CONFIGS); do n=$$(basename $$c .toml); \
	  $(SIGNOFF) run $$c > build/signoff-run.$$n.log 2>&1; tail -n 3 build/signoff-run.$$n.log; \
	  tail -n 1 build/signoff-run.$$n.log | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; done

check: tools cosim unit cosim-smoke cell-runs signoff-run

clean: cosim-clean
	rm -rf build

# The design review's recorded runs (outside CI), each written to runs/<bench>.<corner>.txt with
# the command that made it on its first line.
REVIEW := runs/review.toml
runs: tools
	@mkdir -p runs
	@run() { f=runs/$$1.txt; echo "# $(SIGNOFF) sim $(REVIEW) $$2 --corner $$3 $$4" > $$f; \
	  $(SIGNOFF) sim $(REVIEW) $$2 --corner $$3 $$4 --out build/signoff/review.$$1 >> $$f 2>&1; tail -n 2 $$f; }; \
	run delay.tt delay tt; run delay.ss_cold delay ss_cold; run delay.ff_hot delay ff_hot; \
	run codestep.tt codestep tt; run codestep.ss_cold codestep ss_cold; run codestep.ff_hot codestep ff_hot; \
	run legs.tt legs tt; run energy.tt energy tt; \
	run trip_mid.tt trip_mid tt; run trip_mid.tt.mismatch trip_mid tt "--samples 20 -j 2"; \
	run margin.tt margin tt; run margin.ss_cold margin ss_cold; run margin.ff_hot margin ff_hot; \
	run saff_offset.ss_cold.mismatch saff_offset ss_cold "--samples 20 -j 2"; \
	$(PYTHON) runs/codestep_core.py; \
	run codestep_core.tt codestep_core tt; run codestep_core.ss_cold codestep_core ss_cold; \
	run codestep_core.ff_hot codestep_core ff_hot; \
	run residual.tt residual tt; run residual.ss_cold.mismatch residual ss_cold "--samples 5 -j 1"; \
	run residual_win5.tt residual_win5 tt; \
	run residual_win5.ss_cold.mismatch residual_win5 ss_cold "--samples 5 -j 5"; \
	run skew.tt.mismatch skew tt "--samples 20 -j 2"; run skew.ss_cold.mismatch skew ss_cold "--samples 20 -j 2"; \
	run skew.ff_hot.mismatch skew ff_hot "--samples 20 -j 2"; \
	run ramp.ss_cold ramp ss_cold; \
	for c in tt ff_hot; do run codestep_sar.$$c codestep_sar $$c "--at step=1,2,3,4,5,6,7,8,9,10,11,12,13,14 -j 3"; done; \
	run codestep_sar.ss_cold codestep_sar ss_cold "--at step=1,2,3,4,5,6,7,8,9,10,11,12,13,14 --at tmax=20p -j 3"; \
	run staircase.tt staircase tt "--at tol_case=0,1,2,3 -j 2"; \
	run staircase.ss_cold staircase ss_cold "--at tol_case=1,2,0 --at span=0.4m -j 1"

# Row 1's residual runs traced cycle by cycle (outside CI), from the run folders of a signoff run
# of signoff/trng.toml (TRACE_OUT, for example build/signoff/trng after make check).
TRACE_OUT ?= build/signoff/trng
TRACE_RUNS ?= ss_cold_sample_1 ss_cold_sample_2 ss_cold_sample_3 ss_cold_sample_4 ss_cold_sample_5 tt_sample_4
residual-trace:
	@for r in $(TRACE_RUNS); do f=runs/residual_trace.$$r.txt; \
	  echo "# $(PYTHON) runs/residual_trace.py $(TRACE_OUT) $$r" > $$f; \
	  $(PYTHON) runs/residual_trace.py $(TRACE_OUT) $$r | grep "^$$r: " >> $$f; tail -n 1 $$f; done

# Crossing corners (outside CI), each written to runs/crossings/<bench>.<corner>.txt with the
# command that made it on its first line.
CROSS := runs/crossings.toml
CROSS_CORNERS := ss_hv_cold ss_lv_hot ff_lv_hot ff_hv_cold sf fs
CROSS_BENCHES := latch trim_cell delay clkgen saff
crossings: tools
	@mkdir -p runs/crossings
	@run() { f=runs/crossings/$$1.$$2.txt; echo "# $(SIGNOFF) sim $(CROSS) $$1 --corner $$2" > $$f; \
	  $(SIGNOFF) sim $(CROSS) $$1 --corner $$2 --out build/signoff/crossings.$$1.$$2 >> $$f 2>&1; tail -n 2 $$f; }; \
	for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do run $$b $$c; done; done; \
	run trim ff_hot_rc_high; run trim ss_cold_rc_low; run trim sf; run trim fs
