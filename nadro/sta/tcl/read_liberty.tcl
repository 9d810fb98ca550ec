# Read Liberty files in OpenSTA (the readers gate).  Variables: liberty (list of files).
foreach lib $liberty {
  read_liberty $lib
}
puts "nadro: read [llength $liberty] libraries"
