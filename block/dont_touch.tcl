# jl_lanes pair nets and lane cells made dont_touch

# Mark the nets and cells before the first repair step
set pair_pins {A A_N Z Z_N}
set nets 0
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match "jl_*" [[$inst getMaster] getName]] } {
    continue
  }
  set_dont_touch [get_cells [$inst getName]]
  incr cells
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && [lsearch -exact $pair_pins [[$iterm getMTerm] getName]] >= 0 } {
      set_dont_touch [get_nets [$net getName]]
      incr nets
    }
  }
}
if { $nets == 0 } {
  error "dont_touch.tcl: no jibeline pair pin found"
}
puts "dont_touch.tcl: $cells lane cells and $nets pair pin connections marked dont_touch"
