# POST_FLOORPLAN_TCL of jl_lanes: place each repeater FIRM in its lane's row,
# so that every cell that carries a VBN strip is placed before global
# routing and the repeaters of a lane stay 100 um to 200 um apart.
#
# lane: row index, repeater pitch in sites (CoreSite is 0.48 um wide)
set lanes {
  0 5 211
  1 12 278
  2 19 347
  3 26 416
}
# The first repeater of each lane sits this many sites from the core's edge
set first_site 42

set block [ord::get_db_block]
set rows [$block getRows]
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
