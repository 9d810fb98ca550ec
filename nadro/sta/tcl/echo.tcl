# Prints the variables the runner set (a smoke test of nadro.tools.opensta) and, on request, an
# OpenSTA warning or error.
# Variables: nadro_values (a list), nadro_provoke ("", "warning" or "error").
foreach v $nadro_values { puts "nadro value: <$v>" }
if {$nadro_provoke eq "warning"} {
  # reading a netlist whose cell no library defines: OpenSTA warns and makes a black box
  set fh [open nadro_echo.v w]
  puts $fh "module top (a); input a; nocell u1 (.A(a)); endmodule"
  close $fh
  read_verilog nadro_echo.v
  link_design top
}
if {$nadro_provoke eq "error"} {
  read_liberty nadro_no_such_file.lib
}
puts "nadro: echo done"
