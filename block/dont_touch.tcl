# PRE_FLOORPLAN_TCL of jl_lanes: before the flow's first repair step, mark
# every net on a jibeline pair pin dont_touch, so the resizer never buffers a
# pair net (architecture, "Block"). The cells themselves are not marked:
# global_connect skips a dont_touch instance, which would leave its VDD, VSS
# and VBN pins open. place.tcl places them FIRM, and no other library cell
# has their function, so the resizer has nothing to swap them for.
set pair_pins {A A_N Z Z_N}
set count 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match "jl_*" [[$inst getMaster] getName]] } {
    continue
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && [lsearch -exact $pair_pins [[$iterm getMTerm] getName]] >= 0 } {
      set_dont_touch [get_nets [$net getName]]
      incr count
    }
  }
}
if { $count == 0 } {
  error "dont_touch.tcl: no jibeline pair pin found"
}
puts "dont_touch.tcl: $count pair pin connections marked dont_touch"
