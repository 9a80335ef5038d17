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
global_connect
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
# jibeline: VBN strips on the cells' own, centred 1.89 um above each row edge.
# pdngen cuts a strip back to its outermost via, so the Metal4 straps stand at
# both ends of the core. Otherwise cells near the ends would be off VBN.
set jl_core [[ord::get_db_block] getCoreArea]
set jl_dbu [[ord::get_db_block] getDefUnits]
set jl_strap 0.600
set jl_pitch [expr { (([$jl_core xMax] - [$jl_core xMin]) / double($jl_dbu) - $jl_strap) / 3.0 }]
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.200} -pitch {3.78} -offset {1.89} \
  -nets {VBN}
add_pdn_stripe -grid {grid} -layer {Metal4} -width $jl_strap -pitch $jl_pitch \
  -offset [expr { $jl_strap / 2.0 }] -extend_to_boundary -nets {VBN}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
# jibeline: straps onto strips
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
####################################
