# ls_block: 5-bit 1.2 V counter + a column of slices (ORFS, ihp-sg13g2).
# run_block.py exports, for the registry cells the column uses: SLICE_CELLS, SLICE_INSTANCES
# (the column bottom to top), SLICE_LEFS, SLICE_GDS, SLICE_LIBS_TYP (and SLICE_LIBS_SLOW,
# SLICE_LIBS_FAST when written): the slice views that `make views` wrote to build/lib.
export DESIGN_NAME     = ls_block
export DESIGN_NICKNAME = ls_block
export PLATFORM        = ihp-sg13g2

export BLOCK_DIR      := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES   = $(BLOCK_DIR)/ls_block.v
# Written by run_block.py from spec/signoff.toml (flow/block/plan.py).
export SDC_FILE        = $(BLOCK_DIR)/constraint.sdc

export ADDITIONAL_LEFS     = $(SLICE_LEFS)
export ADDITIONAL_GDS      = $(SLICE_GDS)
export ADDITIONAL_TYP_LIBS = $(SLICE_LIBS_TYP)
ifneq ($(SLICE_LIBS_SLOW),)
export ADDITIONAL_SLOW_LIBS = $(SLICE_LIBS_SLOW)
endif
ifneq ($(SLICE_LIBS_FAST),)
export ADDITIONAL_FAST_LIBS = $(SLICE_LIBS_FAST)
endif

# DIE_AREA and CORE_AREA come from run_block.py (flow/block/plan.py floorplan()): the core
# as tall as the column (its slices' rows) and as wide as the widest slice plus 45 sites of
# rows beside it, on the CoreSite grid, with a 32-site / 4-row margin for the power ring.

export MACRO_PLACE_HALO    = 0 0
export MACRO_PLACEMENT_TCL = $(BLOCK_DIR)/macro_place.tcl
export TAPCELL_TCL         = $(BLOCK_DIR)/tapcell.tcl
export PDN_TCL             = $(BLOCK_DIR)/pdn.tcl
export IO_CONSTRAINTS      = $(BLOCK_DIR)/io.tcl
export PRE_FLOORPLAN_TCL   = $(BLOCK_DIR)/pre_floorplan.tcl

# A slice's Liberty function (ls_up_x1: "X = A") must not make synthesis or the resizer use
# it as a buffer anywhere else.
export DONT_USE_CELLS += $(SLICE_CELLS)

# 3.3 V ports: never buffer them with 1.2 V cells (io.tcl also marks their nets dont_touch).
export DONT_BUFFER_PORTS = 1

export PLACE_DENSITY = 0.55
export OR_SEED = 42

# Routing tracks at the kit's tech LEF pitches and offsets (make_tracks.tcl here), not the
# platform's (Metal2 at 0.42): the slices' Metal2 pins sit on the tech LEF's Metal2 grid
# (bslice refuses a template that puts them off it, BS-133), so every pin has a track.
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
