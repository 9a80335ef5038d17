# jl_lanes low-swing pairs

# The masters whose Z and Z_N drive low-swing levels, from the level table of
# the jibeline library
proc jl_low_swing_masters {} {
  if { ![info exists ::env(JL_LOW_SWING_CELLS)] || $::env(JL_LOW_SWING_CELLS) == "" } {
    error "pairs.tcl: JL_LOW_SWING_CELLS is not set; run `make block` from the project's root"
  }
  return $::env(JL_LOW_SWING_CELLS)
}

# List the low-swing pairs as {driver true_net complement_net}
proc jl_low_swing_pairs { block } {
  set masters [jl_low_swing_masters]
  set pairs {}
  foreach inst [$block getInsts] {
    if { [lsearch -exact $masters [[$inst getMaster] getName]] < 0 } {
      continue
    }
    set nets {}
    foreach pin {Z Z_N} {
      set iterm [$inst findITerm $pin]
      if { $iterm == "NULL" || [$iterm getNet] == "NULL" } {
        error "pairs.tcl: [$inst getName]/$pin is not connected"
      }
      lappend nets [$iterm getNet]
    }
    lappend pairs [list $inst {*}$nets]
  }
  return $pairs
}

# Name the one load of a low-swing net, an ITerm or a BTerm
proc jl_low_swing_load { net driver } {
  set loads {}
  foreach iterm [$net getITerms] {
    if { [$iterm getInst] != $driver } {
      lappend loads $iterm
    }
  }
  set loads [concat $loads [$net getBTerms]]
  if { [llength $loads] != 1 } {
    error "pairs.tcl: low-swing net [$net getName] has [llength $loads] loads; the shielded routes join exactly two pins"
  }
  return [lindex $loads 0]
}
