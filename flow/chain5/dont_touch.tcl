# POST_PDN_TCL hook of chain5 (config.mk): keep the netlist as written.
# It runs at the end of the PDN step, after pdngen's global_connect has tied every cell's
# VPWR/VPB to VDD and VGND/VNB to VSS (a dont_touch instance is skipped by global_connect, so the
# mark must come after it).  Nothing before this step edits the logic: floorplan.tcl only runs
# remove_buffers (REMOVE_ABC_BUFFERS=1) and the netlist holds no buffer.
#
# Every logic instance (master class CORE: the 25 sky130_fd_sc_hd__nand3_4, not the CORE WELLTAP
# tap cells) and every signal net is marked dont_touch.  The mark is stored in the database, so
# the resizer (repair_design, repair_timing, buffer_ports, remove_buffers) leaves them alone in
# every later stage.  The fill cells added after routing are new instances, connected to the
# supplies by the final report's global_connect.

set chain5_block [ord::get_db_block]
set chain5_insts {}
foreach inst [$chain5_block getInsts] {
  if { [[$inst getMaster] getType] == "CORE" } {
    lappend chain5_insts $inst
  }
}
if { [llength $chain5_insts] != 25 } {
  error "chain5 dont_touch.tcl: expected 25 logic instances, found [llength $chain5_insts]"
}
set chain5_nets {}
foreach net [$chain5_block getNets] {
  if { [$net getSigType] == "SIGNAL" } {
    lappend chain5_nets $net
  }
}
foreach inst $chain5_insts {
  $inst setDoNotTouch 1
}
foreach net $chain5_nets {
  $net setDoNotTouch 1
}
puts "chain5: dont_touch on [llength $chain5_insts] instances and [llength $chain5_nets] signal nets"
