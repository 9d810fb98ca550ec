# nadro: the main job and the tests.  See README.md.
#
#   make main    characterise the cells of cells.txt (hd, hdll, tt, six steps), lay out chain5,
#                droop, correlate chain5 and mix7
#   make test    the main job, the proof runs (unseen supplies, capacitance), then pytest
#   make bench   the benchmarks of the specification, section 12 (not a test)
#   make unmet   print the list of unmet figures
SHELL := /usr/bin/env bash
.SHELLFLAGS := -o pipefail -ec
.DELETE_ON_ERROR:

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
NADRO := $(VENV)/bin/nadro
B := build
CELLS := cells.txt
KITS := hd,hdll
CORNER := tt_025C_1v80
STEP := 40mV
UNSEEN := 1.78,1.74,1.70,1.66,1.63
# The unseen-supply proof runs characterise each table at these positions of its index_1 and
# index_2 (first, middle, last: 9 of the 49 entries of a 7 x 7 table), every arc and table kind
# of every cell, so that the whole test run fits the CI budget (see docs/results.md).
UNSEEN_INDICES := 0,3,-1
JOBS ?= $(shell nproc)
FLOW_CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
CHAIN5 := $(B)/flow/chain5/out
DESIGN := flow/chain5
MIX7 := flow/mix7
# mix7's paths in ngspice: every pair of start and end pins that has a path which can be
# correlated (20: each of i0..i7 and s0 to out0 and out1, te0 to out0, te1 to out1; te1's worst
# path goes through einvp_1's disable arc, so its enable path is taken: nadro/sta/correlate.py)
MIX7_PATHS := 20

SRC := $(shell find nadro -name '*.py' -o -name '*.sp' -o -name '*.tcl' -o -name '*.lark' -o -name '*.ys') pyproject.toml

.PHONY: setup main test char unseen cap flow droop correlate correlate-mix7 unmet bench clean

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info[:2] == (3, 11), sys.version'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# --- characterisation: one library per kit and step (section 5), and the unseen supplies ----
char: $(B)/vdd/.done
$(B)/vdd/.done: $(VENV)/.done $(CELLS) $(SRC)
	$(NADRO) char --kit $(KITS) --cells $(CELLS) --corner $(CORNER) --vdd-steps $(STEP) --jobs $(JOBS) -o $(B)/vdd/
	touch $@

unseen: $(B)/unseen/.done
$(B)/unseen/.done: $(VENV)/.done $(CELLS) $(SRC)
	$(NADRO) char --kit $(KITS) --cells $(CELLS) --corner $(CORNER) --supplies $(UNSEEN) --table-indices $(UNSEEN_INDICES) --jobs $(JOBS) -o $(B)/unseen/
	touch $@

cap: $(B)/cap/steps.json $(B)/cap/unseen.json
$(B)/cap/steps.json: $(VENV)/.done $(CELLS) $(SRC)
	$(NADRO) cap --kit hdll,hd --cells $(CELLS) --corner $(CORNER) --vdd-steps $(STEP) --jobs $(JOBS) -o $@
$(B)/cap/unseen.json: $(VENV)/.done $(CELLS) $(SRC)
	$(NADRO) cap --kit hdll,hd --cells $(CELLS) --corner $(CORNER) --supplies $(UNSEEN) --jobs $(JOBS) -o $@

# --- layout of chain5 (section 11) ----------------------------------------------------------
flow: $(CHAIN5)/chain5.spef
$(CHAIN5)/chain5.spef $(CHAIN5)/chain5.v &: $(filter-out %.csv,$(wildcard flow/chain5/*)) flow/Makefile
	$(MAKE) -C flow chain5 NUM_CORES=$(FLOW_CORES)

# --- droop and correlation (sections 7 and 8) -----------------------------------------------
droop: $(B)/droop/chain5.sdf
$(B)/droop/chain5.sdf: $(B)/vdd/.done $(CHAIN5)/chain5.spef $(DESIGN)/drops.csv
	$(NADRO) droop $(CHAIN5)/chain5.v $(DESIGN)/drops.csv --libs $(B)/vdd/ --sdc $(DESIGN)/constraint.sdc --spef $(CHAIN5)/chain5.spef --corner $(CORNER) -o $@

correlate: $(B)/correlate/.done
$(B)/correlate/.done: $(B)/droop/chain5.sdf
	$(NADRO) correlate $(CHAIN5)/chain5.v $(DESIGN)/constraint.sdc --libs $(B)/vdd/ --drops $(DESIGN)/drops.csv --spef $(CHAIN5)/chain5.spef --paths 5 --interpolate --corner $(CORNER) --jobs $(JOBS) -o $(B)/correlate/
	touch $@

# mix7: the seven cells on drooped paths in ngspice, no layout (no SPEF)
correlate-mix7: $(B)/correlate-mix7/.done
$(B)/correlate-mix7/.done: $(B)/vdd/.done $(MIX7)/mix7.v $(MIX7)/constraint.sdc $(MIX7)/drops.csv
	$(NADRO) correlate $(MIX7)/mix7.v $(MIX7)/constraint.sdc --libs $(B)/vdd/ --drops $(MIX7)/drops.csv --paths $(MIX7_PATHS) --interpolate --corner $(CORNER) --jobs $(JOBS) -o $(B)/correlate-mix7/
	touch $@

main: char droop correlate correlate-mix7

# --- tests ----------------------------------------------------------------------------------
test: main unseen cap
	rm -rf $(B)/reports
	$(PY) -m pytest -q -p no:cacheprovider --durations=30 tests
	@for f in $(B)/reports/*.txt; do echo "=== $$f"; cat "$$f"; done

unmet: $(VENV)/.done
	$(NADRO) unmet

bench: $(VENV)/.done $(CELLS)
	$(VENV)/bin/pip install -q -e '.[bench]'
	$(PY) -m nadro.bench --cells $(CELLS) --out bench/report.txt

clean:
	rm -rf $(B)
