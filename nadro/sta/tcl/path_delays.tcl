# nadro correlate --interpolate: the chosen paths timed again with another SDF (the interpolated
# one), each pinned to the route and edges of the path that was run in ngspice (-rise_through /
# -fall_through every pin between its start and end), and listed as sta_paths.tcl lists paths.
# Variables: nadro_libs, nadro_netlist, nadro_top, nadro_sdc, nadro_spef, nadro_sdf,
#   nadro_chosen (list of {index start start_edge end end_edge {{pin edge} ...}}; edges rise or
#   fall), nadro_paths_out (output: the listing).

set sta_preset_clear_arcs_enabled 1
foreach lib $nadro_libs { read_liberty $lib }
read_verilog $nadro_netlist
link_design $nadro_top
read_sdc $nadro_sdc
if {$nadro_spef ne ""} { read_spef $nadro_spef }
read_sdf $nadro_sdf

proc nadro_pin_of {name} {
  set p [get_ports -quiet $name]
  if {$p eq ""} { set p [get_pins $name] }
  return $p
}

set fh [open $nadro_paths_out w]
foreach c $nadro_chosen {
  lassign $c k start sedge end eedge throughs
  set path_args [list -path_delay max -${sedge}_from [nadro_pin_of $start] \
    -${eedge}_to [nadro_pin_of $end] -group_path_count 1 -endpoint_path_count 1]
  foreach t $throughs {
    lassign $t pin edge
    lappend path_args -${edge}_through [nadro_pin_of $pin]
  }
  set path_ends [find_timing_paths {*}$path_args]
  if {[llength $path_ends] != 1} {
    error "nadro: path $k ($start $sedge -> $end $eedge): [llength $path_ends] paths found"
  }
  set pe [lindex $path_ends 0]
  set p [$pe path]
  set st [$p start_path]
  puts $fh [join [list P $k [get_full_name [$st pin]] [get_full_name [$p pin]] \
    [$pe end_transition] [$st arrival] [$pe data_arrival_time] -1 [$st edge]] "\t"]
  foreach pt [get_property $pe points] {
    set pin [$pt pin]
    set iname [expr {[$pin is_top_level_port] ? "" : [get_full_name [$pin instance]]}]
    puts $fh [join [list T [get_full_name $pin] [$pt edge] [$pt arrival] $iname] "\t"]
  }
}
close $fh
puts "nadro: path delays listed"
