# nadro correlate (b): each chosen path written with write_path_spice: the worst path from its
# start pin and edge to its end pin and edge of the SDF-annotated STA (the session of
# sta_paths.tcl), one deck per path, listed point by point again so that nadro can check that the
# deck is the path it chose.
# Variables: nadro_libs, nadro_netlist, nadro_top, nadro_sdc, nadro_spef, nadro_sdf,
#   nadro_chosen (list of {index start start_edge end end_edge}; edges rise or fall),
#   nadro_paths_out (output: the written paths' listing, as sta_paths.tcl writes it),
#   nadro_spice_prefix, nadro_lib_subckts, nadro_model_file, nadro_power, nadro_ground.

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
  lassign $c k start sedge end eedge
  set path_args [list -path_delay max -${sedge}_from [nadro_pin_of $start] \
    -${eedge}_to [nadro_pin_of $end] -group_path_count 1 -endpoint_path_count 1]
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
  write_path_spice -path_args $path_args -spice_file "${nadro_spice_prefix}_$k" \
    -lib_subckt_file $nadro_lib_subckts -model_file $nadro_model_file \
    -power $nadro_power -ground $nadro_ground -simulator ngspice
}
close $fh
puts "nadro: write_path_spice done"
