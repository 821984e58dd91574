export DESIGN_NAME = bias_ctrl
export PLATFORM    = ihp-sg13g2

export DESIGN_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/bias_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/bias_ctrl.sdc

# LIBERTY
# The kit's own views (revision 0.1.4), which are newer than the copies in the flow's platform.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The stock grid's TopMetal straps stopped the floorplan (PDN-0185) in a core 52.9 um wide, so the
# core is 61 um, far more than the cells need. A 20 um margin keeps the outer ring off the pins.
export DIE_AREA  = 0 0 101 101
export CORE_AREA = 20 20 81 81
export PLACE_DENSITY = 0.6

# Fill without decap cells, a trap of this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
