# report_dcalc -digits 6 for every timing arc of every instance of a linked design.
# Variables: liberty (list of Liberty files), netlist, top, sdc, report (output file).
foreach lib $liberty {
  read_liberty $lib
}
read_verilog $netlist
link_design $top
read_sdc $sdc

# report_dcalc prints; its text goes to the report file through OpenSTA's redirection.
sta::redirect_file_begin $report
set arcs 0
set names {}
foreach cell [get_cells *] {
  lappend names [get_full_name $cell]
}
foreach inst [lsort $names] {
  set cell [get_cells $inst]
  foreach edge [concat {*}[get_timing_edges -of_objects $cell]] {
    puts "=== $inst [get_name [$edge from_pin]] -> [get_name [$edge to_pin]] ([$edge role])"
    report_dcalc -from [$edge from_pin] -to [$edge to_pin] -digits 6
    incr arcs
  }
}
sta::redirect_file_end
puts "nadro: dcalc arcs $arcs"
