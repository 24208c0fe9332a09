# ----------------------------------------------------------------------------
# config.mk   stock flow settings for the control logic on asap7
# ----------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM              = asap7
export DESIGN_NAME           = beatspread_logic
export DESIGN_NICKNAME       = beatspread_logic

# ---------------------------------------------------------------- sources
export SYNTH_HDL_FRONTEND    = slang
export VERILOG_FILES         = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE              = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------- synthesis
# The platform's adder map and ABC both turn adders into ripple chains, too
# slow for the fb domain. Without the map, and with each adder wrapped as a
# module of its own that ABC leaves whole, the flow can pick a prefix adder
# for every one that its slack needs.
export ADDER_MAP_FILE        =
export SWAP_ARITH_OPERATORS  = 1
export OPENROAD_HIERARCHICAL = 1

# ---------------------------------------------------------------- corners
export CORNER                = WC
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES        = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN     = 10

# LVT cells beside RVT. Synthesis maps most of the logic onto them, and the
# fb domain needs their speed at the slow corner.
export ASAP7_USE_VT          = RVT LVT

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION      = 40
export CORE_ASPECT_RATIO     = 1
export CORE_MARGIN           = 2
export PLACE_DENSITY         = 0.50

# ---------------------------------------------------------------- reports
# each corner's slack, which the finish stage's own report gives only merged
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
