# jl_lanes power grid with VBN

# The platform's grid, with the lines marked "jibeline" added
####################################
# global connections
####################################
# standard cells
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
# jibeline: the bias strip of every jibeline cell
add_global_connection -net {VBN} -pin_pattern {^VBN$} -power
# jibeline: global_connect skips a dont_touch instance, so lift the lane
# cells' dont_touch while their supply pins are joined
set jl_lane_cells {}
foreach jl_inst [[ord::get_db_block] getInsts] {
  if { [string match "jl_*" [[$jl_inst getMaster] getName]] } {
    lappend jl_lane_cells [$jl_inst getName]
  }
}
unset_dont_touch [get_cells $jl_lane_cells]
global_connect
set_dont_touch [get_cells $jl_lane_cells]
####################################
# voltage domains
####################################
# jibeline: VBN as a secondary net of the core
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VBN}
#####################################
# standard cell grid
####################################
# jibeline: Metal4 added to the pin layers, for the VBN straps
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2 Metal4}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring -nets {VDD VSS}
# jibeline: VBN strips on the cells' own, so take height and width from the
# VBN pin of the jibeline masters. pdngen cuts a strip back to its outermost
# via, so the Metal4 straps stand at both ends of the core. Otherwise cells
# near the ends would be off VBN.
set jl_block [ord::get_db_block]
set jl_dbu [$jl_block getDefUnits]
set jl_strips {}
foreach jl_lib [[ord::get_db] getLibs] {
  foreach jl_master [$jl_lib getMasters] {
    if { ![string match "jl_*" [$jl_master getName]] } {
      continue
    }
    set jl_mterm [$jl_master findMTerm VBN]
    if { $jl_mterm == "NULL" } {
      error "pdn.tcl: [$jl_master getName] has no VBN pin"
    }
    foreach jl_mpin [$jl_mterm getMPins] {
      foreach jl_box [$jl_mpin getGeometry] {
        if { [[$jl_box getTechLayer] getName] == "Metal3" } {
          lappend jl_strips [list [$jl_box yMin] [$jl_box yMax] [[$jl_master getSite] getHeight]]
        }
      }
    }
  }
}
set jl_strips [lsort -unique $jl_strips]
if { [llength $jl_strips] != 1 } {
  error "pdn.tcl: the jibeline masters need one common Metal3 VBN strip, found: $jl_strips"
}
lassign [lindex $jl_strips 0] jl_bottom jl_top jl_row
puts "pdn.tcl: VBN strip from [expr { $jl_bottom / double($jl_dbu) }] to [expr { $jl_top / double($jl_dbu) }] um in rows of [expr { $jl_row / double($jl_dbu) }] um"
add_pdn_stripe -grid {grid} -layer {Metal3} -width [expr { ($jl_top - $jl_bottom) / double($jl_dbu) }] \
  -pitch [expr { $jl_row / double($jl_dbu) }] -offset [expr { ($jl_top + $jl_bottom) / 2.0 / $jl_dbu }] \
  -nets {VBN}

# jibeline: straps at both ends of the core and two between
set jl_core [$jl_block getCoreArea]
set jl_strap 0.600
set jl_pitch [expr { (([$jl_core xMax] - [$jl_core xMin]) / double($jl_dbu) - $jl_strap) / 3.0 }]
add_pdn_stripe -grid {grid} -layer {Metal4} -width $jl_strap -pitch $jl_pitch \
  -offset [expr { $jl_strap / 2.0 }] -extend_to_boundary -nets {VBN}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
# jibeline: straps onto strips
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
####################################
