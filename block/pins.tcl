# jl_lanes pin regions

source [file join [file dirname [info script]] lanes.tcl]
source [file join [file dirname [info script]] pairs.tcl]

# Leave out the pins of low-swing pairs, which the shielded routes place
set low_swing {}
foreach pair [jl_low_swing_pairs [ord::get_db_block]] {
  foreach net [lrange $pair 1 2] {
    foreach bterm [$net getBTerms] {
      lappend low_swing [$bterm getName]
    }
  }
}

# Inputs left and outputs right of each lane's row
set rows [[ord::get_db_block] getRows]
foreach {lane row_index pitches} $jl_lanes {
  set y [expr { [lindex [[lindex $rows $row_index] getOrigin] 1] / 1000.0 }]
  set region "[expr { $y - 6.0 }]-[expr { $y + 10.0 }]"
  set_io_pin_constraint -pin_names "in${lane}_p in${lane}_n" -region left:$region
  set outputs {}
  foreach pin "out${lane}_p out${lane}_n" {
    if { [lsearch -exact $low_swing $pin] < 0 } {
      lappend outputs $pin
    }
  }
  if { [llength $outputs] > 0 } {
    set_io_pin_constraint -pin_names $outputs -region right:$region
  }
}
puts "pins.tcl: [llength $low_swing] low-swing pins left to the shielded routes"
