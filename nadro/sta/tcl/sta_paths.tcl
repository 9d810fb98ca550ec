# nadro correlate (b, c): SDF-annotated STA of the original netlist (kit-named libraries, the
# droop SDF, SDC and SPEF), the N worst setup paths listed point by point, and each path written
# with write_path_spice.
# Variables: nadro_libs, nadro_netlist, nadro_top, nadro_sdc, nadro_spef, nadro_sdf, nadro_paths,
#   nadro_paths_out (output: path listing), nadro_spice_prefix, nadro_lib_subckts,
#   nadro_model_file, nadro_power, nadro_ground.

set sta_preset_clear_arcs_enabled 1
foreach lib $nadro_libs { read_liberty $lib }
read_verilog $nadro_netlist
link_design $nadro_top
read_sdc $nadro_sdc
if {$nadro_spef ne ""} { read_spef $nadro_spef }
read_sdf $nadro_sdf

set path_args [list -path_delay max -group_path_count $nadro_paths -endpoint_path_count 1 \
  -sort_by_slack]
# -group_path_count is per path group: keep the N worst overall (write_path_spice numbers its
# decks in the same order, path_1 the worst).
set path_ends [lrange [find_timing_paths {*}$path_args] 0 [expr {$nadro_paths - 1}]]
if {[llength $path_ends] == 0} { error "nadro: no setup paths found" }

#   P <tab> index <tab> start pin <tab> end pin <tab> end edge <tab> start arrival <tab> end arrival
#     <tab> end port load (F; -1 when the end is no port)
#   T <tab> pin <tab> edge <tab> arrival (s) <tab> instance ('' for ports)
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
    [$pe end_transition] [$start arrival] [$pe data_arrival_time] $load] "\t"]
  foreach pt [get_property $pe points] {
    set pin [$pt pin]
    set iname [expr {[$pin is_top_level_port] ? "" : [get_full_name [$pin instance]]}]
    puts $fh [join [list T [get_full_name $pin] [$pt edge] [$pt arrival] $iname] "\t"]
  }
}
close $fh
puts "nadro: setup paths listed: $k"

write_path_spice -path_args $path_args -spice_file $nadro_spice_prefix \
  -lib_subckt_file $nadro_lib_subckts -model_file $nadro_model_file \
  -power $nadro_power -ground $nadro_ground -simulator ngspice
puts "nadro: write_path_spice done"
