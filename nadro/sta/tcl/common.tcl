# Procedures shared by nadro's OpenSTA templates (the runner pastes this file into scripts that use it).

# The multi-supply session: kit-named link libraries, supply libraries with step-suffixed cells,
# the netlist linked and each instance moved onto its step's cell, then SDC and SPEF.
proc nadro_multi_supply_session {link_libs step_libs netlist top assign sdc spef} {
  foreach lib $link_libs { read_liberty $lib }
  foreach lib $step_libs { read_liberty $lib }
  read_verilog $netlist
  link_design $top
  nadro_assign_cells $assign
  if {$sdc ne ""} { read_sdc $sdc }
  if {$spef ne ""} { read_spef $spef }
}

# Read a tab-separated assignment file: instance, library, cell.  Replace each instance's cell by
# the named library cell (the supply-suffixed twin of its kit cell).
proc nadro_assign_cells {assign_file} {
  set fh [open $assign_file r]
  set want [dict create]
  while {[gets $fh line] >= 0} {
    if {$line eq ""} { continue }
    lassign [split $line "\t"] inst lib cell
    dict set want $inst [list $lib $cell]
  }
  close $fh
  set done 0
  foreach inst [get_cells *] {
    set name [get_full_name $inst]
    if {![dict exists $want $name]} {
      error "nadro: instance $name has no library assignment"
    }
    lassign [dict get $want $name] lib cell
    set lc [get_lib_cells -quiet "$lib/$cell"]
    if {[llength $lc] != 1} {
      error "nadro: instance $name: library cell $lib/$cell not found"
    }
    replace_cell $inst $lc
    set got [get_full_name [get_property $inst liberty_cell]]
    if {$got ne "$lib/$cell"} {
      error "nadro: instance $name: replace_cell left $got, not $lib/$cell"
    }
    incr done
  }
  if {$done != [dict size $want]} {
    error "nadro: [dict size $want] instances assigned but $done found in the design"
  }
}

# Write every timing edge of every leaf instance with its arcs and their min/max delays (s).
#   I <tab> instance <tab> liberty cell
#   E <tab> from port <tab> to port <tab> role <tab> sense <tab> sdf_cond
#   A <tab> from edge <tab> to edge <tab> min delay <tab> max delay
proc nadro_dump_arcs {filename} {
  set fh [open $filename w]
  foreach inst [get_cells *] {
    set lc [get_property $inst liberty_cell]
    if {$lc eq ""} {
      error "nadro: instance [get_full_name $inst] has no liberty cell"
    }
    array unset setof
    foreach s [$lc timing_arc_sets] {
      foreach a [$s timing_arcs] { set setof($a) $s }
    }
    puts $fh [join [list I [get_full_name $inst] [get_full_name $lc]] "\t"]
    foreach e [concat {*}[get_timing_edges -of_objects $inst]] {
      set arcs [$e timing_arcs]
      set s $setof([lindex $arcs 0])
      puts $fh [join [list E [get_name [$e from_pin]] [get_name [$e to_pin]] [$e role] [$e sense] [$s sdf_cond]] "\t"]
      foreach a $arcs {
        lassign [$e arc_delays $a] dmin dmax
        puts $fh [join [list A [$a from_edge_name] [$a to_edge_name] $dmin $dmax] "\t"]
      }
    }
  }
  close $fh
}

# Roles whose arcs are delays (IOPATH in SDF), as OpenSTA names them.
set nadro_delay_roles {combinational {tristate enable} {tristate disable} {Reg Clk to Q} \
  {Reg Set/Clr} {Latch En to Q} {Latch D to Q}}

# Write every delay arc of every leaf instance that carries no SDF annotation, min or max:
#   instance <tab> from port <tab> to port <tab> role <tab> from edge <tab> to edge <tab> min|max
proc nadro_list_unannotated {filename} {
  global nadro_delay_roles
  set scene [sta::cmd_scene]
  set fh [open $filename w]
  set n 0
  foreach inst [get_cells *] {
    foreach e [concat {*}[get_timing_edges -of_objects $inst]] {
      if {[lsearch -exact $nadro_delay_roles [$e role]] < 0} { continue }
      foreach a [$e timing_arcs] {
        foreach mm {min max} {
          incr n
          if {![$e delay_annotated $a $scene $mm]} {
            puts $fh [join [list [get_full_name $inst] [get_name [$e from_pin]] \
              [get_name [$e to_pin]] [$e role] [$a from_edge_name] [$a to_edge_name] $mm] "\t"]
          }
        }
      }
    }
  }
  close $fh
  puts "nadro: delay arcs checked: $n"
}
