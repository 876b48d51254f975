# sram32x8 build, benches and tests
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: check-generated all generate array stimulus demo test pytest signoff pending avt pattern-cpu bitcell-margins energy-split layout kit-lvs clean

all: generate

generate: array stimulus

# typed-out netlists and bench inputs, committed beside their generators
array:
	$(PYTHON) cells/gen_array.py

stimulus: array
	$(PYTHON) benches/gen_stimulus.py

# a read and write demo of the whole macro at one corner
demo:
	signoff sim signoff/sram32x8.toml read --corner $(CORNER) || echo "demo: a row above is missed or did not run (signoff/pending lists the known ones)"

test: check-generated pytest signoff pending

# CI builds from source: the committed typed-out files must match their generators
check-generated: generate
	git diff --exit-code -- cells/array.sp benches/*.inc

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# pair mismatch benches and the A_VT fit (doc/avt_fit.md)
avt:
	$(PYTHON) -m sizing.pairs
	$(PYTHON) -m sizing.avt_fit build/avt/pairs.csv --sigma-mv 3.25 --inversion 45

# pattern bench CPU time at one corner (recorded in doc/cpu.md)
pattern-cpu:
	signoff sim signoff/sram32x8.toml pattern --corner $(CORNER)

# bitcell margins under mismatch, two runs of 40 cells at tt; signoff run judges
# the fs 105 C and sf -40 C rows at their own corners (doc/bitcell_margins.md)
bitcell-margins:
	signoff sim signoff/sram32x8.toml bitcell_mismatch --corner tt --samples 2

# drawn cells into build/layout (doc/layout.md), then the kit's own LVS on them
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout:
	$(KLAYOUT_PYTHON) layout/bitcell.py
	$(KLAYOUT_PYTHON) layout/column_slice.py
	$(KLAYOUT_PYTHON) layout/own_rules.py build/layout/bitcell.gds build/layout/column_slice.gds

kit-lvs: layout
	PYTHON_EXE=$(KLAYOUT_PYTHON) sh layout/kit_lvs.sh

# read energy by block and stage on a diagnostic copy of the top (doc/energy.md)
energy-split:
	$(PYTHON) benches/energy_split.py $(CORNER)

clean:
	rm -rf build .pytest_cache
