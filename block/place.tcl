# jl_lanes repeater placement

source [file join [file dirname [info script]] lanes.tcl]

set block [ord::get_db_block]
set rows [$block getRows]

# Place lN_r0, lN_r1 and on FIRM in the row's orientation
foreach {lane row_index pitches} $jl_lanes {
  if { $row_index >= [llength $rows] } {
    error "place.tcl: lane $lane needs row $row_index, and the core has [llength $rows] rows"
  }
  set row [lindex $rows $row_index]
  set origin [$row getOrigin]
  set site_width [[$row getSite] getWidth]
  set row_end [[$row getBBox] xMax]
  set previous_end 0
  set site $jl_first_site
  for {set rep 0} {[set inst [$block findInst "l${lane}_r${rep}"]] != "NULL"} {incr rep} {
    set name [$inst getName]
    if { $rep > 0 } {
      incr site [lindex $pitches [expr { min($rep, [llength $pitches]) - 1 }]]
    }
    set x [expr { [lindex $origin 0] + $site * $site_width }]
    set width [[$inst getMaster] getWidth]
    if { $x < $previous_end } {
      error "place.tcl: $name would overlap the repeater before it"
    }
    if { $x + $width > $row_end } {
      error "place.tcl: $name would end past row $row_index"
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $x [lindex $origin 1]
    $inst setPlacementStatus FIRM
    set previous_end [expr { $x + $width }]
    puts "place.tcl: $name ([[$inst getMaster] getName]) at [expr { $x / 1000.0 }] [expr { [lindex $origin 1] / 1000.0 }] [$row getOrient]"
  }
  if { $rep == 0 } {
    error "place.tcl: lane $lane has no instance l${lane}_r0"
  }
}

# Check every jibeline cell is placed
foreach inst [$block getInsts] {
  if { [string match "jl_*" [[$inst getMaster] getName]] && [$inst getPlacementStatus] != "FIRM" } {
    error "place.tcl: [$inst getName] is in no lane of lanes.tcl"
  }
}
