# jl_lanes block on ihp-sg13g2

# JL_ROOT, JL_LOW_SWING_CELLS and PLATFORM_DIR come from the top Makefile
ifeq ($(JL_ROOT),)
  $(error JL_ROOT is not set; run `make block` from the project's root)
endif

export JL_LOW_SWING_CELLS
export DESIGN_NAME = jl_lanes
export DESIGN_NICKNAME = jl_lanes
export PLATFORM = ihp-sg13g2

# Take the gate-level netlist as it is
export SYNTH_NETLIST_FILES = $(JL_ROOT)/block/jl_lanes.v
export SDC_FILE = $(JL_ROOT)/block/jl_lanes.sdc

# Add the jibeline views of the block's cells
JL_CELLS = jl_rep_full_1 jl_rep_full_2 jl_rep_low_1
export ADDITIONAL_LEFS = $(foreach cell,$(JL_CELLS),$(JL_ROOT)/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS = $(JL_ROOT)/lib/jibeline_typ_1p20V_25C.lib \
  $(JL_ROOT)/lib/jibeline_low_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(JL_ROOT)/lib/jibeline_slow_1p08V_125C.lib \
  $(JL_ROOT)/lib/jibeline_low_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(foreach cell,$(JL_CELLS),$(JL_ROOT)/build/gds/$(cell).gds)

# Size the die for the longest lane, the power ring and 37 rows
export DIE_AREA = 0 0 1380 184
export CORE_AREA = 20 20 1360 164

# Add VBN, place the repeaters and protect the pair nets
export PDN_TCL = $(JL_ROOT)/block/pdn.tcl
export POST_PDN_TCL = $(JL_ROOT)/block/routes.tcl
export PRE_FLOORPLAN_TCL = $(JL_ROOT)/block/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(JL_ROOT)/block/place.tcl
export IO_CONSTRAINTS = $(JL_ROOT)/block/pins.tcl
export DONT_BUFFER_PORTS = 1

# Fill with the kit's fill cells only, because decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
