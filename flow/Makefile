# Runs the OpenROAD flow (ORFS, in $FLOW_HOME) on the designs of this folder.
#
#   make -C flow chain5            the spine design of the specification, section 11
#   make -C flow clean-chain5      remove its work folders and outputs
#
# Work folders go under build/flow/<design>/ (WORK_HOME of ORFS, FLOW_VARIANT base); the flow
# is started from there, so nothing is written into $FLOW_HOME or this folder.  The outputs the
# rest of nadro reads are copied, each through a temporary name, to build/flow/chain5/out/:
#   chain5.v     the final routed netlist (6_final.v, written by the flow's write_verilog)
#   chain5.spef  the final SPEF (6_final.spef, OpenRCX at the nominal corner)
#   chain5.odb   the final database (6_final.odb) and
#   chain5.def   the final DEF (6_final.def), for power-grid work
#   chain5.supply_pins.txt  every instance's VPWR/VPB/VGND/VNB net and dont_touch mark, read
#                from chain5.odb by chain5/supply_pins.tcl (the run fails on an unconnected one)
# Any change to the inputs below reruns the whole flow from an empty work folder; earlier
# outputs stay in place until the new run has finished.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(FLOW_DIR)/..)

# Where the work folders go (git-ignored) and how many threads OpenROAD may use.
BUILD_FLOW ?= $(REPO_DIR)/build/flow
NUM_CORES ?= 2
OPENROAD ?= openroad

ifeq ($(strip $(FLOW_HOME)),)
  $(error FLOW_HOME is not set: it must name the flow/ folder of the OpenROAD flow scripts)
endif
ifeq ($(wildcard $(FLOW_HOME)/Makefile),)
  $(error FLOW_HOME=$(FLOW_HOME) holds no Makefile of the OpenROAD flow scripts)
endif

# The flow's helper scripts run `python3` and import yaml, which the project venv does not
# hold: drop an active venv's bin folder from PATH for the flow.
ifneq ($(strip $(VIRTUAL_ENV)),)
  export PATH := $(subst $(VIRTUAL_ENV)/bin:,,$(PATH))
endif

SHELL := /usr/bin/env bash
.SHELLFLAGS := -o pipefail -ec

ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile

# Tools of the flow keep state under XDG folders (Yosys: its command history; the OpenROAD GUI
# that saves the final images: a runtime folder).  Point them into the work folder so that the
# run writes nothing under HOME and works with an empty one.
xdg = XDG_STATE_HOME=$(1)/xdg/state XDG_CACHE_HOME=$(1)/xdg/cache XDG_RUNTIME_DIR=$(1)/xdg/runtime

# ------------------------------------------------------------------------------------------
# chain5
CHAIN5_WORK := $(BUILD_FLOW)/chain5
CHAIN5_RESULTS := $(CHAIN5_WORK)/results/sky130hd/chain5/base
CHAIN5_OUT := $(CHAIN5_WORK)/out
CHAIN5_EXTS := v spef odb def
CHAIN5_INPUTS := $(FLOW_DIR)/chain5/chain5.v $(FLOW_DIR)/chain5/constraint.sdc \
                 $(FLOW_DIR)/chain5/config.mk $(FLOW_DIR)/chain5/dont_touch.tcl \
                 $(FLOW_DIR)/chain5/supply_pins.tcl $(FLOW_DIR)/Makefile
CHAIN5_ORFS_VARS := DESIGN_CONFIG=$(FLOW_DIR)/chain5/config.mk WORK_HOME=$(CHAIN5_WORK) \
                    FLOW_VARIANT=base NUM_CORES=$(NUM_CORES)

.PHONY: all chain5 clean-chain5 check-python
all: chain5

chain5: $(foreach e,$(CHAIN5_EXTS),$(CHAIN5_OUT)/chain5.$(e)) $(CHAIN5_OUT)/chain5.supply_pins.txt

check-python:
	@python3 -c 'import yaml' || { echo "flow: python3 on PATH cannot import yaml," \
	  "which the OpenROAD flow scripts need"; exit 1; }

$(foreach e,$(CHAIN5_EXTS),$(CHAIN5_OUT)/chain5.$(e)) $(CHAIN5_OUT)/chain5.supply_pins.txt &: \
    $(CHAIN5_INPUTS) | check-python
	rm -rf $(CHAIN5_WORK)/results $(CHAIN5_WORK)/logs $(CHAIN5_WORK)/reports $(CHAIN5_WORK)/objects
	rm -rf $(CHAIN5_WORK)/xdg
	mkdir -p $(CHAIN5_WORK) $(CHAIN5_OUT) $(CHAIN5_WORK)/xdg/state $(CHAIN5_WORK)/xdg/cache
	mkdir -m 700 $(CHAIN5_WORK)/xdg/runtime
	cd $(CHAIN5_WORK) && $(call xdg,$(CHAIN5_WORK)) $(ORFS) $(CHAIN5_ORFS_VARS) $(CHAIN5_RESULTS)/6_final.v
	for f in $(foreach e,$(CHAIN5_EXTS),6_final.$(e)); do \
	  test -s $(CHAIN5_RESULTS)/$$f || { echo "flow: chain5: $(CHAIN5_RESULTS)/$$f missing"; exit 1; }; \
	done
	$(call xdg,$(CHAIN5_WORK)) CHAIN5_ODB=$(CHAIN5_RESULTS)/6_final.odb \
	  CHAIN5_REPORT=$(CHAIN5_OUT)/.chain5.supply_pins.txt.part \
	  $(OPENROAD) -no_init -no_splash -exit $(FLOW_DIR)/chain5/supply_pins.tcl \
	  || { rm -f $(CHAIN5_OUT)/.chain5.supply_pins.txt.part; exit 1; }
	for ext in $(CHAIN5_EXTS); do \
	  cp $(CHAIN5_RESULTS)/6_final.$$ext $(CHAIN5_OUT)/.chain5.$$ext.part; \
	  mv -f $(CHAIN5_OUT)/.chain5.$$ext.part $(CHAIN5_OUT)/chain5.$$ext; \
	done
	mv -f $(CHAIN5_OUT)/.chain5.supply_pins.txt.part $(CHAIN5_OUT)/chain5.supply_pins.txt
	cd $(CHAIN5_WORK) && $(call xdg,$(CHAIN5_WORK)) $(ORFS) $(CHAIN5_ORFS_VARS) elapsed

clean-chain5:
	rm -rf $(CHAIN5_WORK)
