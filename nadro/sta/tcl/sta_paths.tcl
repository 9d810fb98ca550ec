# nadro correlate (b): SDF-annotated STA of the original netlist (kit-named libraries, the droop
# SDF, SDC and SPEF) and the candidate setup paths, listed point by point, worst first, with the
# constant value of every input pin of every instance on them (case analysis, tie-offs), so that
# nadro can choose the N worst paths and each stage's side inputs (nadro.sta.sensitise).
# Variables: nadro_libs, nadro_netlist, nadro_top, nadro_sdc, nadro_spef, nadro_sdf,
#   nadro_candidates (how many paths to list at most), nadro_paths_out (output: path listing).

set sta_preset_clear_arcs_enabled 1
foreach lib $nadro_libs { read_liberty $lib }
read_verilog $nadro_netlist
link_design $nadro_top
read_sdc $nadro_sdc
if {$nadro_spef ne ""} { read_spef $nadro_spef }
read_sdf $nadro_sdf

# Every path to every endpoint, one per start point and start edge (-unique_paths_to_endpoint),
# at most nadro_candidates, worst first.
set path_ends [find_timing_paths -path_delay max -group_path_count $nadro_candidates \
  -endpoint_path_count $nadro_candidates -unique_paths_to_endpoint -sort_by_slack]
if {[llength $path_ends] == 0} { error "nadro: no setup paths found" }

#   P <tab> index <tab> start pin <tab> end pin <tab> end edge <tab> start arrival <tab> end arrival
#     <tab> end port load (F; -1 when the end is no port) <tab> start edge
#   T <tab> pin <tab> edge <tab> arrival (s) <tab> instance ('' for ports)
#   S <tab> instance <tab> input pin <tab> constant value (0, 1 or X)
set fh [open $nadro_paths_out w]
set k 0
foreach pe $path_ends {
  incr k
  set p [$pe path]
  set start [$p start_path]
  set end_pin [$p pin]
  set load -1
  if {[$end_pin is_top_level_port]} {
    set port [get_ports [get_full_name $end_pin]]
    set load [expr {[sta::port_ext_pin_cap $port max] + [sta::port_ext_wire_cap $port max]}]
  }
  puts $fh [join [list P $k [get_full_name [$start pin]] [get_full_name $end_pin] \
    [$pe end_transition] [$start arrival] [$pe data_arrival_time] $load [$start edge]] "\t"]
  set seen {}
  foreach pt [get_property $pe points] {
    set pin [$pt pin]
    set iname [expr {[$pin is_top_level_port] ? "" : [get_full_name [$pin instance]]}]
    puts $fh [join [list T [get_full_name $pin] [$pt edge] [$pt arrival] $iname] "\t"]
    if {$iname ne "" && [lsearch -exact $seen $iname] < 0} {
      lappend seen $iname
      foreach ip [get_pins -of_objects [$pin instance] -filter "direction == input"] {
        puts $fh [join [list S $iname [get_name $ip] [sta::pin_sim_logic_value $ip]] "\t"]
      }
    }
  }
}
close $fh
puts "nadro: setup paths listed: $k"
