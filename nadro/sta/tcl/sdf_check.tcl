# nadro droop check: the droop SDF read onto the original netlist with a kit-named library;
# every cell arc, net arc and timing check must be annotated.
# Variables: nadro_libs (kit-named libraries), nadro_netlist, nadro_top, nadro_sdc, nadro_spef,
#   nadro_sdf, nadro_unannotated (output: one unannotated arc a line), nadro_arcs (output: every
#   cell arc with the delay it now carries, see nadro_dump_arcs).

set sta_preset_clear_arcs_enabled 1

foreach lib $nadro_libs { read_liberty $lib }
read_verilog $nadro_netlist
link_design $nadro_top
if {$nadro_sdc ne ""} { read_sdc $nadro_sdc }
if {$nadro_spef ne ""} { read_spef $nadro_spef }
read_sdf $nadro_sdf

puts "nadro: report_annotated_delay begin"
report_annotated_delay -constant_arcs -report_unannotated -max_lines 100000
puts "nadro: report_annotated_delay end"
puts "nadro: report_annotated_check begin"
report_annotated_check -constant_arcs -report_unannotated -max_lines 100000
puts "nadro: report_annotated_check end"

# Arc by arc: report_annotated_delay counts a timing edge, this looks at each of its arcs.
nadro_list_unannotated $nadro_unannotated

# The delays the SDF put on each arc, to compare with the ones the droop session computed.
nadro_dump_arcs $nadro_arcs
