# jl_lanes shielded low-swing routes

source [file join [file dirname [info script]] pairs.tcl]

set ::jl_block [ord::get_db_block]
set ::jl_tech [[ord::get_db] getTech]

# Reference wire on Metal5 in DBU: line width, spacing and the offsets of the
# lines and shields from the middle of the row
set ::jl_width 200
set ::jl_space 210
set ::jl_line_offset 205
set ::jl_shield_offset 615
set ::jl_tie_pitch 45000
set ::jl_tie_search 4000
# Keep every centre on the kit's 5 nm grid, with the via arrays' cuts
set ::jl_step 5
set ::jl_escape 5000
set ::jl_layers {Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5}
set ::jl_cut_space 220
set ::jl_wide 390
set ::jl_wide_space 240
set ::jl_bin 10000

# Transform a rectangle of a placed master into the block
proc jl_place_rect { inst x1 y1 x2 y2 } {
  set box [$inst getBBox]
  set ox [$box xMin]
  set oy [$box yMin]
  set master [$inst getMaster]
  set w [$master getWidth]
  set h [$master getHeight]
  switch [$inst getOrient] {
    R0 { return [list [expr { $ox + $x1 }] [expr { $oy + $y1 }] [expr { $ox + $x2 }] [expr { $oy + $y2 }]] }
    MX { return [list [expr { $ox + $x1 }] [expr { $oy + $h - $y2 }] [expr { $ox + $x2 }] [expr { $oy + $h - $y1 }]] }
    MY { return [list [expr { $ox + $w - $x2 }] [expr { $oy + $y1 }] [expr { $ox + $w - $x1 }] [expr { $oy + $y2 }]] }
    R180 { return [list [expr { $ox + $w - $x2 }] [expr { $oy + $h - $y2 }] [expr { $ox + $w - $x1 }] [expr { $oy + $h - $y1 }]] }
    default { error "routes.tcl: [$inst getName] has orientation [$inst getOrient], not one of a row cell" }
  }
}

# Die y of a height in the cell's own frame
proc jl_local_y { inst y } {
  lassign [jl_place_rect $inst 0 $y 0 $y] x1 y1 x2 y2
  return $y1
}

# Add a shape to the obstruction bins
proc jl_add { layer owner x1 y1 x2 y2 } {
  global jl_shapes jl_bin jl_layers
  if { [lsearch -exact $jl_layers $layer] < 0 } {
    return
  }
  for {set bin [expr { $x1 / $jl_bin }]} {$bin <= $x2 / $jl_bin} {incr bin} {
    lappend jl_shapes($layer,$bin) [list $x1 $y1 $x2 $y2 $owner]
  }
}

# Collect the shapes of placed cells, special nets and placed pins
proc jl_collect { block } {
  foreach inst [$block getInsts] {
    if { ![$inst isPlaced] } {
      continue
    }
    set master [$inst getMaster]
    foreach mterm [$master getMTerms] {
      set iterm [$inst findITerm [$mterm getName]]
      set owner "[$inst getName]/[$mterm getName]"
      if { $iterm != "NULL" && [$iterm getNet] != "NULL" } {
        set owner [[$iterm getNet] getName]
      }
      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          set layer [$box getTechLayer]
          if { $layer != "NULL" } {
            jl_add [$layer getName] $owner {*}[jl_place_rect $inst [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
          }
        }
      }
    }
    foreach box [$master getObstructions] {
      set layer [$box getTechLayer]
      if { $layer != "NULL" } {
        jl_add [$layer getName] "[$inst getName]/OBS" {*}[jl_place_rect $inst [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
  }
  foreach net [$block getNets] {
    foreach swire [$net getSWires] {
      foreach sbox [$swire getWires] {
        if { [$sbox isVia] } {
          set via [$sbox getTechVia]
          if { $via == "NULL" } {
            set via [$sbox getBlockVia]
          }
          lassign [$sbox getViaXY] vx vy
          foreach box [$via getBoxes] {
            jl_add [[$box getTechLayer] getName] [$net getName] [expr { $vx + [$box xMin] }] \
              [expr { $vy + [$box yMin] }] [expr { $vx + [$box xMax] }] [expr { $vy + [$box yMax] }]
          }
        } else {
          jl_add [[$sbox getTechLayer] getName] [$net getName] [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]
        }
      }
    }
  }
  foreach bterm [$block getBTerms] {
    foreach bpin [$bterm getBPins] {
      foreach box [$bpin getBoxes] {
        jl_add [[$box getTechLayer] getName] [[$bterm getNet] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]
      }
    }
  }
}

# Say whether a rectangle keeps its spacing from every shape on its layer
# A shape of the same net may overlap a metal rectangle, or equal a cut,
# because both then merge; a gap below the spacing is a notch.
proc jl_clear { layer owner x1 y1 x2 y2 } {
  global jl_shapes jl_bin jl_space jl_cut_space jl_wide jl_wide_space
  set cut [string match "Via*" $layer]
  set reach [expr { $cut ? $jl_cut_space : $jl_wide_space }]
  for {set bin [expr { ($x1 - $reach) / $jl_bin }]} {$bin <= ($x2 + $reach) / $jl_bin} {incr bin} {
    if { ![info exists jl_shapes($layer,$bin)] } {
      continue
    }
    foreach shape $jl_shapes($layer,$bin) {
      lassign $shape a1 b1 a2 b2 other
      if { $cut } {
        set s $jl_cut_space
      } elseif { min($a2 - $a1, $b2 - $b1) >= $jl_wide || min($x2 - $x1, $y2 - $y1) >= $jl_wide } {
        set s $jl_wide_space
      } else {
        set s $jl_space
      }
      if { $other == $owner } {
        if { $cut && $a1 == $x1 && $b1 == $y1 && $a2 == $x2 && $b2 == $y2 } {
          continue
        }
        if { !$cut && $a1 < $x2 && $x1 < $a2 && $b1 < $y2 && $y1 < $b2 } {
          continue
        }
      }
      set dx [expr { max(0, $a1 - $x2, $x1 - $a2) }]
      set dy [expr { max(0, $b1 - $y2, $y1 - $b2) }]
      if { $dx < $s && $dy < $s && ($dx == 0 || $dy == 0 || $dx * $dx + $dy * $dy < $s * $s) } {
        return 0
      }
    }
  }
  return 1
}

# Say whether the cut of a via keeps its spacing
proc jl_cut_clear { name owner x y } {
  global jl_tech
  foreach box [[$jl_tech findVia $name] getBoxes] {
    set layer [[$box getTechLayer] getName]
    if { [string match "Via*" $layer] && ![jl_clear $layer $owner [expr { $x + [$box xMin] }] \
           [expr { $y + [$box yMin] }] [expr { $x + [$box xMax] }] [expr { $y + [$box yMax] }]] } {
      return 0
    }
  }
  return 1
}

# Say whether a rectangle lies on one shape of the net
proc jl_covered { layer owner x1 y1 x2 y2 } {
  global jl_shapes jl_bin
  set bin [expr { $x1 / $jl_bin }]
  if { ![info exists jl_shapes($layer,$bin)] } {
    return 0
  }
  foreach shape $jl_shapes($layer,$bin) {
    lassign $shape a1 b1 a2 b2 other
    if { $other == $owner && $a1 <= $x1 && $b1 <= $y1 && $a2 >= $x2 && $b2 >= $y2 } {
      return 1
    }
  }
  return 0
}

# Draw a rectangle and a via of special wiring
proc jl_rect { swire layer x1 y1 x2 y2 } {
  global jl_tech
  odb::dbSBox_create $swire [$jl_tech findLayer $layer] $x1 $y1 $x2 $y2 NONE
  jl_add $layer [[$swire getNet] getName] $x1 $y1 $x2 $y2
}

proc jl_via { swire name x y } {
  global jl_tech
  set via [$jl_tech findVia $name]
  if { $via == "NULL" } {
    error "routes.tcl: the technology has no via $name"
  }
  odb::dbSBox_create $swire $via $x $y NONE
  foreach box [$via getBoxes] {
    jl_add [[$box getTechLayer] getName] [[$swire getNet] getName] [expr { $x + [$box xMin] }] \
      [expr { $y + [$box yMin] }] [expr { $x + [$box xMax] }] [expr { $y + [$box yMax] }]
  }
}

# Find the via stack of a pin escape on its vertical Metal2 bar
proc jl_escape_point { iterm line_y } {
  set inst [$iterm getInst]
  set owner [[$iterm getNet] getName]
  set bars {}
  foreach mpin [[$iterm getMTerm] getMPins] {
    foreach box [$mpin getGeometry] {
      if { [[$box getTechLayer] getName] == "Metal2" && [$box getDY] > [$box getDX] } {
        lappend bars [jl_place_rect $inst [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
  }
  if { [llength $bars] != 1 } {
    error "routes.tcl: [$inst getName]/[[$iterm getMTerm] getName] has [llength $bars] vertical Metal2 bars, not one"
  }
  lassign [lindex $bars 0] x1 y1 x2 y2
  set x [expr { ($x1 + $x2) / 2 }]
  set best ""
  for {set y [expr { $y1 + 145 }]} {$y <= $y2 - 145} {incr y 5} {
    set top [expr { max($y, $line_y) + 145 }]
    set bottom [expr { min($y, $line_y) - 145 }]
    if { $top - $bottom < 720 } {
      set bottom [expr { ($top + $bottom) / 2 - 360 }]
      set top [expr { $bottom + 720 }]
    }
    if { [jl_clear Metal2 $owner [expr { $x - 105 }] [expr { $y - 145 }] [expr { $x + 105 }] [expr { $y + 145 }]]
         && [jl_clear Metal3 $owner [expr { $x - 360 }] [expr { $y - 105 }] [expr { $x + 360 }] [expr { $y + 105 }]]
         && [jl_clear Metal4 $owner [expr { $x - 105 }] $bottom [expr { $x + 105 }] $top]
         && [jl_clear Metal4 $owner [expr { $x - 145 }] [expr { $line_y - 105 }] [expr { $x + 145 }] [expr { $line_y + 105 }]]
         && [jl_cut_clear Via2_YX $owner $x $y] && [jl_cut_clear Via3_XY $owner $x $y]
         && [jl_cut_clear Via4_XX $owner $x $line_y] } {
      if { $best == "" || abs($y - $line_y) < abs([lindex $best 1] - $line_y) } {
        set best [list $x $y $bottom $top]
      }
    }
  }
  if { $best == "" } {
    error "routes.tcl: no clear via stack on [$inst getName]/[[$iterm getMTerm] getName]"
  }
  return $best
}

# Draw a pin escape: Metal2 bar up to the line on Metal5
# The Metal3 pad lies along the row, because detailed placement counts a
# vertical Metal2 or Metal3 special shape over a cell as a blocked layer.
proc jl_draw_escape { swire point line_y } {
  lassign $point x y bottom top
  jl_via $swire Via2_YX $x $y
  jl_rect $swire Metal3 [expr { $x - 360 }] [expr { $y - 105 }] [expr { $x + 360 }] [expr { $y + 105 }]
  jl_via $swire Via3_XY $x $y
  jl_rect $swire Metal4 [expr { $x - 105 }] $bottom [expr { $x + 105 }] $top
  jl_via $swire Via4_XX $x $line_y
}

# Say whether a shield tie fits at x, from the VSS rail to both shields
proc jl_tie_fits { x rail_y shield_ys } {
  set low [expr { [tcl::mathfunc::min $rail_y {*}$shield_ys] - 145 }]
  set high [expr { [tcl::mathfunc::max $rail_y {*}$shield_ys] + 145 }]
  if { ![jl_covered Metal1 VSS [expr { $x - 145 }] [expr { $rail_y - 105 }] [expr { $x + 145 }] [expr { $rail_y + 105 }]] } {
    return 0
  }
  foreach layer {Metal2 Metal3} {
    if { ![jl_clear $layer VSS [expr { $x - 360 }] [expr { $rail_y - 105 }] [expr { $x + 360 }] [expr { $rail_y + 105 }]] } {
      return 0
    }
  }
  if { ![jl_clear Metal4 VSS [expr { $x - 105 }] $low [expr { $x + 105 }] $high] } {
    return 0
  }
  foreach y [concat $rail_y $shield_ys] {
    if { ![jl_clear Metal4 VSS [expr { $x - 145 }] [expr { $y - 105 }] [expr { $x + 145 }] [expr { $y + 105 }]] } {
      return 0
    }
  }
  foreach via {Via1_XX Via2_XX Via3_XX} {
    if { ![jl_cut_clear $via VSS $x $rail_y] } {
      return 0
    }
  }
  foreach y $shield_ys {
    if { ![jl_cut_clear Via4_XX VSS $x $y] } {
      return 0
    }
  }
  return 1
}

# Find the nearest tie place to x, searching in direction (1, -1 or 0 for both)
proc jl_tie_place { x direction rail_y shield_ys limit what } {
  global jl_step
  for {set d 0} {$d <= $limit} {incr d $jl_step} {
    foreach sense {1 -1} {
      if { $direction != 0 && $sense != $direction } {
        continue
      }
      set candidate [expr { $x + $sense * $d }]
      if { [jl_tie_fits $candidate $rail_y $shield_ys] } {
        return $candidate
      }
    }
  }
  error "routes.tcl: no place for a shield tie $what within [expr { $limit / 1000.0 }] um of [expr { $x / 1000.0 }] um"
}

# Draw a shield tie: a via stack onto the VSS rail and a Metal4 bar under both shields
proc jl_draw_tie { swire x rail_y shield_ys } {
  set low [expr { [tcl::mathfunc::min $rail_y {*}$shield_ys] - 145 }]
  set high [expr { [tcl::mathfunc::max $rail_y {*}$shield_ys] + 145 }]
  jl_via $swire Via1_XX $x $rail_y
  jl_rect $swire Metal2 [expr { $x - 360 }] [expr { $rail_y - 105 }] [expr { $x + 360 }] [expr { $rail_y + 105 }]
  jl_via $swire Via2_XX $x $rail_y
  jl_rect $swire Metal3 [expr { $x - 360 }] [expr { $rail_y - 105 }] [expr { $x + 360 }] [expr { $rail_y + 105 }]
  jl_via $swire Via3_XX $x $rail_y
  jl_rect $swire Metal4 [expr { $x - 105 }] $low [expr { $x + 105 }] $high
  foreach y $shield_ys {
    jl_via $swire Via4_XX $x $y
  }
}

# Draw the lines of one pair from its driver to its receiver or to block pins
proc jl_draw_lines { driver true_net complement_net } {
  global jl_block jl_tech jl_width jl_line_offset jl_shield_offset jl_tie_pitch jl_tie_search jl_escape
  set name [$driver getName]
  set height [[$driver getMaster] getHeight]
  set middle [expr { $height / 2 }]
  set rail_y [jl_local_y $driver 0]
  set true_y [jl_local_y $driver [expr { $middle + $jl_line_offset }]]
  set complement_y [jl_local_y $driver [expr { $middle - $jl_line_offset }]]
  set shield_ys [list [jl_local_y $driver [expr { $middle + $jl_shield_offset }]] \
                      [jl_local_y $driver [expr { $middle - $jl_shield_offset }]]]

  # Find both ends of each line
  set true_load [jl_low_swing_load $true_net $driver]
  set complement_load [jl_low_swing_load $complement_net $driver]
  set to_pins [string match "*dbBTerm*" $true_load]
  if { $to_pins != [string match "*dbBTerm*" $complement_load] } {
    error "routes.tcl: the pair of $name ends at one block pin and one cell pin"
  }
  set ends {}
  foreach net [list $true_net $complement_net] pin {Z Z_N} line_y [list $true_y $complement_y] load [list $true_load $complement_load] {
    set swire [odb::dbSWire_create $net ROUTED]
    set point [jl_escape_point [$driver findITerm $pin] $line_y]
    jl_draw_escape $swire $point $line_y
    set xs [lindex $point 0]
    if { $to_pins } {
      if { [$load getIoType] != "OUTPUT" } {
        error "routes.tcl: [$load getName] is not an output pin"
      }
      set edge [[$jl_block getDieArea] xMax]
      set bpin [odb::dbBPin_create $load]
      odb::dbBox_create $bpin [$jl_tech findLayer Metal5] [expr { $edge - 720 }] [expr { $line_y - $jl_width / 2 }] \
        $edge [expr { $line_y + $jl_width / 2 }]
      $bpin setPlacementStatus FIRM
      jl_add Metal5 [$net getName] [expr { $edge - 720 }] [expr { $line_y - $jl_width / 2 }] $edge [expr { $line_y + $jl_width / 2 }]
      set x1 [expr { [lindex $point 0] - 145 }]
      set x2 $edge
    } else {
      set receiver [$load getInst]
      if { [$receiver getOrient] != [$driver getOrient] || [[$receiver getBBox] yMin] != [[$driver getBBox] yMin] } {
        error "routes.tcl: [$receiver getName] is not in the row of $name"
      }
      set far [jl_escape_point $load $line_y]
      jl_draw_escape $swire $far $line_y
      lappend xs [lindex $far 0]
      set x1 [expr { min([lindex $point 0], [lindex $far 0]) - 145 }]
      set x2 [expr { max([lindex $point 0], [lindex $far 0]) + 145 }]
    }
    if { ![jl_clear Metal5 [$net getName] $x1 [expr { $line_y - $jl_width / 2 }] $x2 [expr { $line_y + $jl_width / 2 }]] } {
      error "routes.tcl: the Metal5 line of [$net getName] is not clear"
    }
    jl_rect $swire Metal5 $x1 [expr { $line_y - $jl_width / 2 }] $x2 [expr { $line_y + $jl_width / 2 }]
    $net setSpecial
    lappend ends {*}$xs
    puts "routes.tcl: [$net getName] from $name/$pin on Metal5 at [expr { $line_y / 1000.0 }] um, [expr { ($x2 - $x1) / 1000.0 }] um"
  }
  return [list $name $rail_y $shield_ys [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $to_pins]
}

# Draw the shields of one pair with their ties, once every escape is drawn
proc jl_draw_shields { name rail_y shield_ys low_end high_end to_pins } {
  global jl_block jl_width jl_tie_pitch jl_tie_search jl_escape jl_step

  # Place the end ties beyond the escapes, or short of the die edge
  set left [jl_tie_place [expr { $low_end - 500 }] -1 $rail_y $shield_ys $jl_tie_search "left of $name's escapes"]
  if { $to_pins } {
    set edge [[$jl_block getDieArea] xMax]
    set right [jl_tie_place [expr { $edge - 400 }] -1 $rail_y $shield_ys $jl_escape "short of the die edge"]
  } else {
    set right [jl_tie_place [expr { $high_end + 500 }] 1 $rail_y $shield_ys $jl_tie_search "right of the escapes"]
  }

  # Place the ties between, at most a pitch apart
  set ties [list $left]
  set gaps [expr { int(ceil(($right - $left) / double($jl_tie_pitch))) }]
  for {set k 1} {$k < $gaps} {incr k} {
    set target [expr { round(($left + $k * ($right - $left) / double($gaps)) / $jl_step) * $jl_step }]
    lappend ties [jl_tie_place $target 0 $rail_y $shield_ys $jl_tie_search "near the middle"]
  }
  lappend ties $right
  set vss [$jl_block findNet VSS]
  set swire [odb::dbSWire_create $vss ROUTED]
  foreach y $shield_ys {
    set x1 [expr { $left - 145 }]
    set x2 [expr { $right + 145 }]
    if { ![jl_clear Metal5 VSS $x1 [expr { $y - $jl_width / 2 }] $x2 [expr { $y + $jl_width / 2 }]] } {
      error "routes.tcl: a shield of $name is not clear"
    }
    jl_rect $swire Metal5 $x1 [expr { $y - $jl_width / 2 }] $x2 [expr { $y + $jl_width / 2 }]
  }
  foreach x $ties {
    jl_draw_tie $swire $x $rail_y $shield_ys
  }
  set widest 0
  foreach a [lrange $ties 0 end-1] b [lrange $ties 1 end] {
    set widest [expr { max($widest, $b - $a) }]
  }
  puts "routes.tcl: shields of $name from [expr { $left / 1000.0 }] to [expr { $right / 1000.0 }] um, [llength $ties] ties at most [expr { $widest / 1000.0 }] um apart"
}

jl_collect $::jl_block
set ::jl_pairs [jl_low_swing_pairs $::jl_block]
if { [llength $::jl_pairs] == 0 } {
  error "routes.tcl: no low-swing pair in the block"
}
set ::jl_routes {}
foreach pair $::jl_pairs {
  lappend ::jl_routes [jl_draw_lines {*}$pair]
}
foreach route $::jl_routes {
  jl_draw_shields {*}$route
}
puts "routes.tcl: [llength $::jl_pairs] low-swing pairs drawn as shielded special wiring"
