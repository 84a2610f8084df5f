# ----------------------------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts configuration of the routed MCML block
# ----------------------------------------------------------------------------------------------
BLOCK_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
PROJECT   := $(realpath $(BLOCK_DIR)/../..)
CELLS     := mcml_buf_1 mcml_xor2_1 mcml_dlat_1 mcml_bias

export DESIGN_NAME     = mcml_routed
export DESIGN_NICKNAME = routed
export PLATFORM        = ihp-sg13g2

# structural netlist, no synthesis
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/mcml_routed.v
export SDC_FILE            = $(BLOCK_DIR)/mcml_routed.sdc

# library views
export ADDITIONAL_LEFS      = $(CELLS:%=$(PROJECT)/build/lef/%.lef)
export ADDITIONAL_GDS       = $(CELLS:%=$(PROJECT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS  = $(PROJECT)/lib/mcml_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT)/lib/mcml_slow_1p08V_125C.lib

# floorplan
export DIE_AREA  = 0 0 150 110
export CORE_AREA = 20 20 130 90

# The resizer must not touch a pair, so every instance and net is dont_touch from the
# floorplan on, ports are not buffered, and no repair runs after placement.
export PRE_FLOORPLAN_TCL         = $(BLOCK_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS         = 1
export SKIP_REPAIR_TIE_FANOUT    = 1
export GPL_TIMING_DRIVEN         = 0
export SKIP_CTS_REPAIR_TIMING    = 1
export SKIP_INCREMENTAL_REPAIR   = 1
export SKIP_LAST_GASP            = 1

# Clock tree synthesis is skipped because a differential MCML clock must not be buffered by a
# kit cell. The SDC has only a virtual clock, so the CTS step finds no clock net.

# The block holds no kit cell, so it has no slew limit, and the metrics report fails on the
# infinite limit that STA then gives. The stage reports are not written.
export SKIP_REPORT_METRICS = 1

# The pads of B and B_N on mcml_xor2_1 are reached only by a Via2 from Metal3, and whether a
# Metal3 track crosses a pad depends on the row's offset to the Metal3 grid. At the platform's
# density of 0.65 the placement with the 39-site mcml_dlat_1 still had three Metal2 shorts at such
# pads after 60 iterations, so the cells are spread further.
export PLACE_DENSITY = 0.55

# no cell under a power strap
export POST_PDN_TCL = $(BLOCK_DIR)/strap_keepout.tcl

# Detailed routing stops after 64 iterations. With a latch on every bit, 20 left one Metal2
# notch at a B_N pad of mcml_xor2_1, which later iterations clear.
export DETAILED_ROUTE_END_ITERATION = 64
