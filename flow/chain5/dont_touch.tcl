# PRE_FLOORPLAN_TCL hook of chain5 (config.mk): keep the netlist as written.
# Every instance (the 25 sky130_fd_sc_hd__nand3_4) and every signal net is marked dont_touch
# before any optimisation runs.  The mark is stored in the OpenROAD database, so the resizer
# (repair_design, repair_timing, buffer_ports, remove_buffers) leaves them alone in every later
# stage; tap and fill cells added by the flow are new instances and are not affected.

set chain5_cells [get_cells *]
set chain5_nets [get_nets *]
if { [llength $chain5_cells] != 25 } {
  error "chain5 dont_touch.tcl: expected 25 instances, found [llength $chain5_cells]"
}
set_dont_touch $chain5_cells
set_dont_touch $chain5_nets
puts "chain5: dont_touch on [llength $chain5_cells] instances and [llength $chain5_nets] nets"
