# nadro droop: per-instance delays from the library of each instance's supply step, written as SDF.
# Variables (set by the header):
#   nadro_link_libs  kit-named libraries (renamed nadro_link_<kit>) that link the netlist
#   nadro_step_libs  supply libraries whose cells carry the step's suffix (_1v76)
#   nadro_netlist nadro_top  the design
#   nadro_assign     tab-separated: instance, library, suffixed cell
#   nadro_sdc nadro_spef     constraints and parasitics ("" when not given)
#   nadro_sdf_raw    OpenSTA's write_sdf output (interconnect and timing checks are taken from it)
#   nadro_arcs       every cell arc with its min/max delay (see nadro_dump_arcs)

# Asynchronous preset/clear arcs take part like every other cell arc.
set sta_preset_clear_arcs_enabled 1

nadro_multi_supply_session $nadro_link_libs $nadro_step_libs $nadro_netlist $nadro_top \
  $nadro_assign $nadro_sdc $nadro_spef

write_sdf -no_timestamp -no_version -digits 6 $nadro_sdf_raw
nadro_dump_arcs $nadro_arcs
puts "nadro: droop delays written"
