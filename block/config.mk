# riglet test block on sky130hd: kit hd cells plus riglet's double-height
# DICE latches on rows of their own site (riglet_unitdh, 0.46 x 5.44).
# Run through block/Makefile (make -C block), which sets the RIGLET_* paths
# and WORK_HOME; never edit $(FLOW_HOME).
export DESIGN_NAME     = riglet_block
export DESIGN_NICKNAME = riglet_block
export PLATFORM        = sky130hd

RIGLET_BLOCK_DIR ?= $(abspath $(dir $(DESIGN_CONFIG)))
RIGLET_ROOT      ?= $(abspath $(RIGLET_BLOCK_DIR)/..)

# Our cells' views (the Makefile resolves them; override to try others).
RIGLET_LEFS ?= $(RIGLET_ROOT)/lib/riglet_dicelat_1/riglet_dicelat_1.lef
RIGLET_LIBS ?= $(RIGLET_ROOT)/lib/riglet_dicelat_1/riglet_dicelat_1__tt.lib
RIGLET_GDS  ?= $(RIGLET_ROOT)/build/riglet_dicelat_1/riglet_dicelat_1.gds
RIGLET_CELLS ?= riglet_dicelat_1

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
# polarity), then protect our instances from the resizer.
export PRE_PDN_TCL  = $(RIGLET_BLOCK_DIR)/pre_pdn.tcl
export POST_PDN_TCL = $(RIGLET_BLOCK_DIR)/post_pdn.tcl

# CTS must rewire the latches' GATE pins: lift do-not-touch around it only.
export PRE_CTS_TCL  = $(RIGLET_BLOCK_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(RIGLET_BLOCK_DIR)/post_cts.tcl
# Keep riglet cells' own cuts/met2 clear of pdngen's via stacks, then FIRM.
export POST_DETAIL_PLACE_TCL = $(RIGLET_BLOCK_DIR)/post_dpl.tcl
