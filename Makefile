# sram32x8 build, benches and tests
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: check-generated all generate array stimulus demo test pytest signoff pending avt pattern-cpu bitcell-margins energy-split sense-amp-split layout kit-lvs crossings slice-passives clean bist flow setup-hold screen-corners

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

test: check-generated pytest layout signoff pending

# CI builds from source: the committed typed-out files must match their generators
check-generated: generate
	git diff --exit-code -- cells/array.sp benches/*.inc

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, because the
# macro's pattern bench sets the wall time and the drawn cells need one core.
MACRO_JOBS := $(shell n=$$(nproc); if [ $$n -gt 4 ]; then echo $$((n - 2)); else echo $$n; fi)

signoff:
	@mkdir -p build/logs; status=0; jobs=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cores=1; \
	    [ $$name = sram32x8 ] && cores=$(MACRO_JOBS); \
	    signoff run $$config -j $$cores > build/logs/$$name.log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# pair mismatch benches and the A_VT fit (doc/avt_fit.md)
avt:
	$(PYTHON) -m sizing.pairs
	$(PYTHON) -m sizing.avt_fit build/avt/pairs.csv --sigma-mv 3.6 --inversion 11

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
	$(PYTHON) layout/bitcell.py
	$(PYTHON) layout/column_slice.py
	$(PYTHON) layout/row_decoder.py
	$(PYTHON) layout/sae_chain.py
	$(PYTHON) layout/control.py
	$(PYTHON) layout/own_rules.py build/layout/bitcell.gds build/layout/column_slice.gds build/layout/row_decoder.gds build/layout/sae_chain.gds build/layout/control.gds
	$(PYTHON) layout/sram32x8.py
	$(PYTHON) layout/own_rules.py build/layout/sram32x8.gds

kit-lvs: layout
	PYTHON_EXE=$(KLAYOUT_PYTHON) sh layout/kit_lvs.sh

# read energy by block and stage on a diagnostic copy of the top (doc/energy.md)
energy-split:
	$(PYTHON) benches/energy_split.py $(CORNER)

# one sense amplifier's charge a read by device group, for three tails and
# with and without the inner-node reset (doc/energy.md)
sense-amp-split:
	$(PYTHON) benches/sense_amp_split.py $(CORNER)

# each block bench once at the crossings of the ranges (doc/crossings.md)
CROSSING_BENCHES ?= precharge write_driver sae_chain row_decoder control bitcell sense_amp
crossings:
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/sram32x8.toml $$bench --corner ss_cold --at temp=105 --out build/crossings/$$bench-ss_1v08_105 -j 1 > build/crossings/$$bench-ss_1v08_105.log 2>&1 & first=$$!; \
	    signoff sim signoff/sram32x8.toml $$bench --corner ff_hot --at vdd=1.08 --out build/crossings/$$bench-ff_1v08_105 -j 1 > build/crossings/$$bench-ff_1v08_105.log 2>&1 & second=$$!; \
	    signoff sim signoff/sram32x8.toml $$bench --corner ss_cold --at vdd=1.32 --out build/crossings/$$bench-ss_1v32_m40 -j 1 > build/crossings/$$bench-ss_1v32_m40.log 2>&1 & third=$$!; \
	    for job in $$first $$second $$third; do wait $$job || { echo "crossings: a $$bench run failed"; status=1; }; done; \
	done; \
	grep -h "^[a-z_]* [a-z_0-9]* [a-z0-9=.-]*:" build/crossings/*.log; exit $$status

# the extracted slice with low wiring capacitance on slow transistors and high
# on fast ones (doc/crossings.md)
slice-passives: layout
	signoff sim signoff/crossings/column_slice_passives.toml slice_sense --corner ss_cap_bcs,ff_cap_wcs --out build/crossings/slice_passives -j 2

clean:
	rm -rf build .pytest_cache

# self-test controller: its Icarus benches on the macro model (doc/bist.md)
# and the stock OpenROAD flow (doc/flow.md), run by hand into build/
bist:
	python3 tb/run_bist.py

flow:
	python3 flow/run_flow.py

# setup and hold of every input by bisection, at the two cold corners
# (doc/setup_hold.md)
setup-hold:
	signoff sim signoff/sram32x8.toml setup_hold --corner ss_cold,fs_cold --out build/setup_hold/run -j 2

# the margin-mode screen at the corners beside CI's tt (doc/margin_screen.md)
screen-corners:
	signoff sim signoff/sram32x8.toml screen --corner ss_cold,ff_hot --out build/screen/corners -j 2

# model bench (block decks, the model in Icarus, a short transistor read) at one corner (doc/model.md)
.PHONY: model-bench
model-bench:
	signoff sim signoff/sram32x8.toml model --corner $(CORNER)
