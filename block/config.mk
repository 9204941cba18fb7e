# riglet test block on sky130hd: kit hd cells plus every riglet row cell on
# double-height rows of their own site (riglet_unitdh, 0.46 x 5.44): DICE
# latches from the RTL, tap (and decap) inserted physically (see below).
# Run through block/Makefile (make -C block), which sets the RIGLET_* paths
# and WORK_HOME; never edit $(FLOW_HOME).
export DESIGN_NAME     = riglet_block
export DESIGN_NICKNAME = riglet_block
export PLATFORM        = sky130hd

RIGLET_BLOCK_DIR ?= $(abspath $(dir $(DESIGN_CONFIG)))
RIGLET_ROOT      ?= $(abspath $(RIGLET_BLOCK_DIR)/..)

# Our cells' views. The driver (python -m riglet.block) passes every cell of
# riglet.cells.CELLS with the views it found; these defaults only serve a
# bare `make -f $(FLOW_HOME)/Makefile` run. Cells without signal pins (tap,
# decap) need no Liberty.
RIGLET_CELLS ?= riglet_dicelat_1 riglet_tapdh
RIGLET_LEFS  ?= $(foreach c,$(RIGLET_CELLS),$(RIGLET_ROOT)/lib/$(c)/$(c).lef)
RIGLET_LIBS  ?= $(wildcard $(foreach c,$(RIGLET_CELLS),$(RIGLET_ROOT)/lib/$(c)/$(c)__tt_025C_1v80.lib))
RIGLET_GDS   ?= $(foreach c,$(RIGLET_CELLS),$(RIGLET_ROOT)/build/$(c)/$(c).gds)
export RIGLET_CELLS

# Row cells without signal pins (riglet_tapdh, the decap, any such cell in
# RIGLET_CELLS) are inserted physically, as tapcell inserts well ties, not
# instantiated in the RTL: a cell with no signal pin has nothing for
# synthesis to keep it by (no Liberty function, no net), and a library user
# places well ties and decaps as physical cells after floorplan. post_pdn.tcl
# (riglet_phys.tcl) places RIGLET_PHYS_PER_CELL FIXED instances of each on
# the riglet_unitdh rows, spread over the rows in all four orientations,
# clear of the hd tap cells and the PDN vias, before global placement; the
# placer then packs hd cells and the DICE latches around them. The DICE
# latches (signal pins) stay in the RTL.
export RIGLET_PHYS_PER_CELL ?= 4

export VERILOG_FILES = $(RIGLET_BLOCK_DIR)/src/riglet_block.v
export SDC_FILE      = $(RIGLET_BLOCK_DIR)/constraint.sdc

export ADDITIONAL_LEFS  = $(RIGLET_LEFS)
export ADDITIONAL_LIBS  = $(RIGLET_LIBS)
export ADDITIONAL_GDS   = $(RIGLET_GDS)
export ADDITIONAL_SITES = riglet_unitdh
export DONT_USE_CELLS  += $(RIGLET_CELLS)

# Core origin on a multiple of 5.44 in y (double-height rows share the
# hd rows' VGND edges) and of 0.46 in x.
export DIE_AREA  = 0 0 65.78 65.28
export CORE_AREA = 5.52 5.44 60.26 59.84

export PLACE_DENSITY = 0.55

# Save the double-height rows across pdngen (else followpins get the wrong
# polarity); after it, restore them, insert the physical row cells and
# protect our instances from the resizer.
export PRE_PDN_TCL  = $(RIGLET_BLOCK_DIR)/pre_pdn.tcl
export POST_PDN_TCL = $(RIGLET_BLOCK_DIR)/post_pdn.tcl

# CTS must rewire the latches' GATE pins: lift do-not-touch around it only.
export PRE_CTS_TCL  = $(RIGLET_BLOCK_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(RIGLET_BLOCK_DIR)/post_cts.tcl
# Keep riglet cells' own cuts/met2 clear of pdngen's via stacks, then FIRM.
export POST_DETAIL_PLACE_TCL = $(RIGLET_BLOCK_DIR)/post_dpl.tcl
