# List the supply pins of every instance of the final chain5 database, for the tests.
# Run by ../Makefile after the flow:  openroad -exit supply_pins.tcl  with
#   CHAIN5_ODB     the final database (6_final.odb)
#   CHAIN5_REPORT  the file to write
# One line per instance and supply pin (VPWR VPB VGND VNB):
#   instance master pin net sigtype dont_touch
# where net is "-" (and sigtype "-") for a pin left unconnected.  Exits non-zero when a logic
# instance (master class CORE) has an unconnected supply pin.

read_db $::env(CHAIN5_ODB)
set block [ord::get_db_block]
set out [open $::env(CHAIN5_REPORT) w]
puts $out "# chain5 supply pins: instance master pin net sigtype dont_touch"
set unconnected {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  foreach iterm [$inst getITerms] {
    set pin [[$iterm getMTerm] getName]
    if { [lsearch -exact {VPWR VPB VGND VNB} $pin] < 0 } {
      continue
    }
    set net [$iterm getNet]
    if { $net == "NULL" } {
      set name "-"
      set type "-"
      if { [$master getType] == "CORE" } {
        lappend unconnected "[$inst getName]/$pin"
      }
    } else {
      set name [$net getName]
      set type [$net getSigType]
    }
    puts $out "[$inst getName] [$master getName] $pin $name $type [$inst isDoNotTouch]"
  }
}
close $out
if { [llength $unconnected] > 0 } {
  puts stderr "chain5: unconnected supply pins: $unconnected"
  exit 1
}
