PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF := signoff

.PHONY: all library install cells views arrays extract liberty lib block check-block compare check-devices check-full-deck check-margins check-contacts test signoff testrows signoff-run pending check size check-sizing clean

all: library block

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/installed

cells: install
	$(PY) -m etchloop.build

views: cells
	cp build/views/*.spice build/views/*.lef build/views/*.v cells/

arrays: cells
	$(PY) -m etchloop.arrays

library: cells arrays liberty

extract: cells
	rm -rf build/extracted
	$(SIGNOFF) extract signoff/etchloop.toml

# every cell at tt, ss and fs on the extracted netlists, into build/lib, one
# ngspice process a cell and corner, two at a time
liberty: extract
	rm -rf build/lib build/characterise
	$(PY) -m etchloop.characterise --corners tt,ss,fs --workers 2

lib: liberty
	cp build/lib/*.lib lib/

# the release 1 block, placed and routed by OpenROAD from the committed LEF
# views on a platform written from the kit's technology LEF, then streamed
# with the cells' own GDS
BLOCK := build/block
block: cells
	rm -rf $(BLOCK)
	$(PY) block/platform.py $(BLOCK)/platform
	$(PY) block/netlist.py $(BLOCK)/comparator.v
	openroad -exit -no_init -threads 2 block/flow.tcl > $(BLOCK)/flow.log 2>&1 || { tail -n 20 $(BLOCK)/flow.log; exit 1; }
	grep -E '^Design area' $(BLOCK)/flow.log
	$(PY) block/gds.py $(BLOCK)/final.def $(BLOCK)/comparator.gds --top comparator --lef $(BLOCK)/platform/etchloop_hv.tlef $(patsubst %,--lef %,$(filter-out cells/etchloop_hv_site.lef,$(wildcard cells/*.lef)))

# the comparison with the kit's thick-oxide cells: the extracted cells and the
# kit's netlists on one ngspice bench at tt and ss, both libraries' tables and
# OpenSTA chains, and the block synthesised onto the kit's cells beside the
# routed one, joined into doc/results.rst, whose figures name this run
COMMIT = $(shell git describe --always --dirty --abbrev=7)
compare: extract block
	$(PY) -m etchloop.compare --workers 2 --rst build/compare/samebench.rst --commit $(COMMIT)
	$(PY) -m etchloop.kitliberty --check
	$(PY) -m etchloop.libcompare --command "make compare" --commit $(COMMIT)
	$(PY) -m etchloop.blockcompare --command "make compare" --commit $(COMMIT)
	$(PY) -m etchloop.results doc/results.rst --command "make compare" --commit $(COMMIT)

# the block's own checks: complementary DCVSL pairs, taps within 12 um of every
# diffusion in the placed and the routed DEF, every input vector against the
# behavioural model, and the worst path at tt and ss with ngspice on the first
# two stages of the tt one; each runs, and the target fails if any does
check-block: block extract
	status=0; \
	$(PY) -m etchloop.checks.pairs $(BLOCK)/final.v --top comparator || status=1; \
	$(PY) -m etchloop.checks.taps $(BLOCK)/placed.def --cells build/gds || status=1; \
	$(PY) -m etchloop.checks.taps $(BLOCK)/final.def --cells build/gds || status=1; \
	$(PY) -m etchloop.checks.blocklogic $(BLOCK)/final.v || status=1; \
	$(PY) -m etchloop.checks.blocktiming --netlist $(BLOCK)/final.v --top comparator \
		--corner tt=lib/etchloop_hv__tt_025C_3v30.lib,$(BLOCK)/final_tt.spef \
		--corner ss=lib/etchloop_hv__ss_100C_3v00.lib,$(BLOCK)/final_ss.spef || status=1; \
	exit $$status

# a cell whose extraction fails is reported missing by the device check, so
# the other cells are still checked, and the target fails if either step does
check-devices: cells
	rm -rf build/extracted
	$(SIGNOFF) extract signoff/etchloop.toml; extracted=$$?; \
	$(PY) -m etchloop.checks.devices; checked=$$?; \
	exit $$(( extracted || checked ))

# the kit's full KLayout deck with its front-end rules switched on, on every cell
# alone, the test layouts, the abutment array and the routed block, one KLayout
# run a layout
check-full-deck: cells arrays block
	$(PY) -m etchloop.checks.fulldeck
	$(PY) -m etchloop.checks.drc build/drc/sky130A_feol.lydrc --workers 2

# the licons on every diffusion node of the built cells, written to the committed reports/contacts.md
check-contacts: cells
	$(PY) -m etchloop.checks.contacts --report reports/contacts.md

# the second opinions of the Liberty figures simulate the extracted cells
test: cells arrays extract
	$(PY) -m pytest -q tests

testrows: arrays
	$(SIGNOFF) run signoff/testrows.toml --only drc,lvs

# the margin deck holds every cell alone, the test layouts, the abutment array
# and the routed block to the drawn values of etchloop/rules.toml
check-margins: cells arrays block
	$(PY) -m etchloop.margins build/drc/margins.drc && $(PY) -m etchloop.checks.drc build/drc/margins.drc --workers 2

signoff: library block signoff-run

# sign-off of the library as it is built, which make check builds in its first step
signoff-run:
	$(SIGNOFF) run signoff/etchloop.toml

# the sizing loop over its whole grid, which writes cells/sizes.toml,
# reports/sizing/CELL.csv and doc/sizing.rst, then the views and Liberty files
# of the chosen sizes, the Verilog last since its delays come from the new tt
# Liberty file; not run by CI
SIZE_WORKERS ?= 8
size: install
	$(PY) -m etchloop.sizing --workers $(SIZE_WORKERS)
	$(MAKE) views lib
	$(MAKE) views

# CI's re-check of the committed choices: each with its grid neighbours, drawn
# and extracted in run folders of their own under build/sizing
check-sizing: install
	$(PY) -m etchloop.sizing --check --workers 2

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# each step prints its minutes, so the budget of the design's build, test and CI
# table can be followed; the block and its own checks share one row of it
BLOCK_BUDGET_MINUTES := 6
SIZING_BUDGET_MINUTES := 6
check: install
	@block=0; \
	for step in cells arrays check-sizing liberty test check-devices testrows block check-block compare check-full-deck check-margins check-contacts signoff-run pending; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		took=$$(( $$(date +%s) - start )); \
		echo "step $$step took $$(( took / 60 )) min $$(( took % 60 )) s"; \
		case $$step in block|check-block) block=$$(( block + took ));; esac; \
		if [ $$step = check-block ]; then \
			echo "block place and route and own block checks took $$(( block / 60 )) min $$(( block % 60 )) s of the budget's $(BLOCK_BUDGET_MINUTES) min on 2 cores"; \
		fi; \
		if [ $$step = check-sizing ]; then \
			echo "sizing re-check took $$(( took / 60 )) min $$(( took % 60 )) s of the budget's $(SIZING_BUDGET_MINUTES) min on 2 cores"; \
		fi; \
	done

clean:
	rm -rf build
