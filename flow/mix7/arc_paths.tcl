# mix7: every timing arc of every instance lies on a constrained path from an input port to an
# output port (OpenSTA, max paths).  Run by tests/test_droop_mix7.py, which sets before sourcing:
#   mix7_libs     liberty files that link the netlist (kit cell names)
#   mix7_netlist  flow/mix7/mix7.v
#   mix7_sdc      flow/mix7/constraint.sdc
# Prints one "mix7: no path" line per arc that no path goes through, then the totals:
#   mix7: timing edges <E> timing arcs <A> arcs without a path <N>

foreach lib $mix7_libs { read_liberty $lib }
read_verilog $mix7_netlist
link_design mix7
read_sdc $mix7_sdc

set edges 0
set arcs 0
set missing 0
foreach inst [get_cells *] {
  foreach e [concat {*}[get_timing_edges -of_objects $inst]] {
    incr edges
    set from [$e from_pin]
    set to [$e to_pin]
    foreach a [$e timing_arcs] {
      incr arcs
      set fe [$a from_edge_name]
      set te [$a to_edge_name]
      # the arc's own input and output transitions: a non-unate pin pair has one arc per pair
      set paths [find_timing_paths -${fe}_through $from -${te}_through $to -path_delay max \
                   -group_path_count 1]
      if {[llength $paths] == 0} {
        incr missing
        puts "mix7: no path [get_full_name $inst] [get_name $from] $fe -> [get_name $to] $te ([$e role])"
      }
    }
  }
}
puts "mix7: timing edges $edges timing arcs $arcs arcs without a path $missing"
