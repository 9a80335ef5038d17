# jl_lanes pin regions

source [file join [file dirname [info script]] lanes.tcl]

# Inputs left and outputs right of each lane's row
set rows [[ord::get_db_block] getRows]
foreach {lane row_index pitch} $jl_lanes {
  set y [expr { [lindex [[lindex $rows $row_index] getOrigin] 1] / 1000.0 }]
  set region "[expr { $y - 6.0 }]-[expr { $y + 10.0 }]"
  set_io_pin_constraint -pin_names "in${lane}_p in${lane}_n" -region left:$region
  set_io_pin_constraint -pin_names "out${lane}_p out${lane}_n" -region right:$region
}
