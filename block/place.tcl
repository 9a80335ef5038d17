# jl_lanes repeater placement

# Lane, row and repeater pitch in 0.48 um sites
set lanes {
  0 5 211
  1 12 278
  2 19 347
  3 26 416
}
# First repeater's site
set first_site 42

set block [ord::get_db_block]
set rows [$block getRows]
# Place FIRM in the row's orientation
foreach {lane row_index pitch} $lanes {
  set row [lindex $rows $row_index]
  set origin [$row getOrigin]
  set site_width [[$row getSite] getWidth]
  for {set rep 0} {$rep < 3} {incr rep} {
    set name "l${lane}_r${rep}"
    set inst [$block findInst $name]
    if { $inst == "NULL" } {
      error "place.tcl: no instance $name"
    }
    set x [expr { [lindex $origin 0] + ($first_site + $rep * $pitch) * $site_width }]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [lindex $origin 1]
    $inst setPlacementStatus FIRM
    puts "place.tcl: $name at [expr { $x / 1000.0 }] [expr { [lindex $origin 1] / 1000.0 }] [$row getOrient]"
  }
}
