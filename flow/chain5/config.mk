# OpenROAD flow (ORFS) configuration of the spine design chain5 (the specification, section 11).
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; run it through ../Makefile (`make -C flow chain5`),
# which sets WORK_HOME under build/ and NUM_CORES.  Paths are relative to this file.

CHAIN5_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = chain5
export DESIGN_NICKNAME = chain5
export PLATFORM        = sky130hd

# --- No synthesis --------------------------------------------------------------------------
# SYNTH_NETLIST_FILES: "Skips synthesis and uses the supplied netlist files" (ORFS
# variables.yaml).  synth_preamble.tcl copies the file to 1_2_yosys.v and exits before any
# Yosys mapping; VERILOG_FILES is only there because the synth rules list it.
export SYNTH_NETLIST_FILES = $(CHAIN5_DIR)/chain5.v
export VERILOG_FILES       = $(CHAIN5_DIR)/chain5.v
export SDC_FILE            = $(CHAIN5_DIR)/constraint.sdc

# --- Floorplan -----------------------------------------------------------------------------
# 25 nand3_4 are 438 um2; a 49 um square core holds them with the tap cells and leaves room for
# two met4/met5 straps of the platform's pdn.tcl (pitch 27.14/27.2 um).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# --- Keep the 25 nand3_4 as written --------------------------------------------------------
# dont_touch.tcl runs after the PDN step has connected the supplies and marks the 25 nand3_4
# and every signal net dont_touch; the mark is stored in the database and holds for every later
# stage, so no repair_design, repair_timing (resize, pin swap, clone, buffer) or buffer_ports
# edits them.  The switches below also leave those steps out where ORFS has a switch for them.
# (Without DONT_BUFFER_PORTS the flow puts a clkdlybuf4s50_1 on each in<i> and out<i>.)
export POST_PDN_TCL = $(CHAIN5_DIR)/dont_touch.tcl
# no input/output port buffers (global_place.tcl: buffer_ports unless DONT_BUFFER_PORTS=1)
export DONT_BUFFER_PORTS = 1
# floorplan.tcl, before the dont_touch mark: remove_buffers (the netlist has none) instead of
# repair_timing
export REMOVE_ABC_BUFFERS = 1
# repair_timing options, should it run anyway: no pin swap (B/C stay on en, A on the chain),
# no gate cloning, no last gasp
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_LAST_GASP = 1
# no repair_timing after CTS and no repair_design/repair_timing after global route
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
# no timing-driven placement (its virtual repair_design is not needed for 25 cells)
export GPL_TIMING_DRIVEN = 0
# no antenna diodes on the chain nets (they would add pins and capacitance); drt_antennas.log
# in the reports folder says whether any net violates
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
# no constant nets, so no tie cells to repair
export SKIP_REPAIR_TIE_FANOUT = 1

# --- Corner and RC (the specification, section 11: tt with the platform's nominal RC rules) ---
# Liberty: the sky130hd platform's LIB_FILES is sky130_fd_sc_hd__tt_025C_1v80.lib (tt).
# SPEF: final_report.tcl runs OpenRCX `extract_parasitics -ext_model_file $(RCX_RULES)` after
# `define_process_corner -ext_model_index 0 X`, and writes 6_final.spef.  RCX_RULES is set by
# the platform (platforms/sky130hd/config.mk) to $(PLATFORM_DIR)/rcx_patterns.rules, the one
# rules file the platform ships; it holds a single model (DensityModel 0), the nominal one.
# It is not overridden here.
