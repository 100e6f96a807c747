# ramres_ctrl in the stock ORFS flow

RAMRES_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ramres_ctrl
export PLATFORM    = ihp-sg13g2
export NUM_CORES  ?= 2

# sources
export VERILOG_FILES      = $(RAMRES_ROOT)/rtl/ramres_ctrl.sv
export SDC_FILE           = $(RAMRES_ROOT)/flow/ramres_ctrl/ramres_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow times both Liberty corners in one session, so its repairs see the
# phase generator's figures of the slow corner at both.
export RAMRES_TIMING_CORNER = slow

# the kit's Liberty, as rtl/synth.ys reads it
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# floorplan
# A 60 um core is far larger than the cells need, but a 55 um one leaves no
# room for the platform's TopMetal2 straps. The margin holds its rings.
export DIE_AREA  = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5

# The ports are wired straight to the phase generator, the comparators' latches
# and the select drivers of the stage, so port buffers would only lengthen the
# path from phi2d to the selects.
export DONT_BUFFER_PORTS = 1

# clock tree and repair
# post_cts.tcl removes the tree's buffers again and repairs timing in place of
# the flow's own repair after the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RAMRES_ROOT)/flow/ramres_ctrl/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05

# fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
