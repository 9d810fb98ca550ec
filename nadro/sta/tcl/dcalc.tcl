# nadro correlate (a): report_dcalc -digits 6 for every cell arc of the design, each instance at
# the library of its supply step (the multi-supply session of droop_sdf.tcl).
# Variables: as droop_sdf.tcl, and nadro_report (output file).

set sta_preset_clear_arcs_enabled 1
nadro_multi_supply_session $nadro_link_libs $nadro_step_libs $nadro_netlist $nadro_top \
  $nadro_assign $nadro_sdc $nadro_spef

set fh [open $nadro_report w]
set n 0
foreach inst [get_cells *] {
  set pairs [dict create]
  foreach e [concat {*}[get_timing_edges -of_objects $inst]] {
    dict set pairs [list [get_full_name [$e from_pin]] [get_full_name [$e to_pin]]] 1
  }
  foreach pair [dict keys $pairs] {
    lassign $pair from to
    # (with_output_to_variable would run the body in its own scope and swallow its errors)
    sta::redirect_string_begin
    set failed [catch {report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 6} msg]
    set out [sta::redirect_string_end]
    if {$failed} { error "nadro: report_dcalc $from -> $to: $msg" }
    puts $fh "=== nadro report_dcalc [get_full_name $inst] ([get_full_name [get_property $inst liberty_cell]]) $from -> $to"
    puts $fh $out
    incr n
  }
}
close $fh
puts "nadro: report_dcalc pin pairs: $n"
