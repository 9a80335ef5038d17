# jl_lanes: OpenROAD-flow-scripts configuration of the first jibeline block.
# The top Makefile's `make block` passes JL_ROOT (the project's root) and
# PLATFORM_DIR (the copy of the kit's platform that block/platform.sh makes
# under build/block). See the README, section "Block".
ifeq ($(JL_ROOT),)
  $(error JL_ROOT is not set; run `make block` from the project's root)
endif

export DESIGN_NAME = jl_lanes
export DESIGN_NICKNAME = jl_lanes
export PLATFORM = ihp-sg13g2

# The hand-written netlist goes in as it is: no synthesis
export SYNTH_NETLIST_FILES = $(JL_ROOT)/block/jl_lanes.v
export SDC_FILE = $(JL_ROOT)/block/jl_lanes.sdc

# jibeline views added to the platform's copy
export ADDITIONAL_LEFS = $(JL_ROOT)/lef/jl_rep_full_1.lef
export ADDITIONAL_TYP_LIBS = $(JL_ROOT)/lib/jibeline_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(JL_ROOT)/lib/jibeline_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(JL_ROOT)/build/gds/jl_rep_full_1.gds

# 500 um by 160 um: the power ring needs a core of at least 100 um, 20 um
# inside the die, and the longest lane spans 410 um
export DIE_AREA = 0 0 500 160
export CORE_AREA = 20 20 480 140

# Power grid with the VBN strips and straps; the repeaters are placed before
# global placement and the pair nets are dont_touch before the first repair
export PDN_TCL = $(JL_ROOT)/block/pdn.tcl
export PRE_FLOORPLAN_TCL = $(JL_ROOT)/block/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(JL_ROOT)/block/place.tcl
export IO_CONSTRAINTS = $(JL_ROOT)/block/pins.tcl
export DONT_BUFFER_PORTS = 1

# Only the kit's fill cells after routing: they carry no VBN strip, and
# the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
