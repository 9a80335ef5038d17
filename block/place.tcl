# jl_lanes repeater placement

source [file join [file dirname [info script]] lanes.tcl]

set block [ord::get_db_block]
set rows [$block getRows]
# Place FIRM in the row's orientation
foreach {lane row_index pitch} $jl_lanes {
  set row [lindex $rows $row_index]
  set origin [$row getOrigin]
  set site_width [[$row getSite] getWidth]
  for {set rep 0} {$rep < 3} {incr rep} {
    set name "l${lane}_r${rep}"
    set inst [$block findInst $name]
    if { $inst == "NULL" } {
      error "place.tcl: no instance $name"
    }
    set x [expr { [lindex $origin 0] + ($jl_first_site + $rep * $pitch) * $site_width }]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [lindex $origin 1]
    $inst setPlacementStatus FIRM
    puts "place.tcl: $name at [expr { $x / 1000.0 }] [expr { [lindex $origin 1] / 1000.0 }] [$row getOrient]"
  }
}
