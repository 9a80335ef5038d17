# jl_lanes pair nets made dont_touch

# Mark the nets before the first repair step. The cells are left unmarked,
# because global_connect skips a dont_touch instance and would leave its
# VBN, VDD and VSS pins open.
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
