export PLATFORM    = asap7
export DESIGN_NAME = strobe_ctrl

# SOURCES AND CONSTRAINTS
export PROJECT_ROOT          := $(realpath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES          = $(addprefix $(PROJECT_ROOT)/,$(shell cat $(PROJECT_ROOT)/rtl/strobe_ctrl.f))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(PROJECT_ROOT)/flow/strobe_ctrl.sdc
export STROBE_SDC             = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 2500

# SYNTHESIS
# The two loss synchronisers are equal registers, and synthesis would merge them into one whose
# output is both an asynchronous control and sequencer data. They are kept apart as in the RTL.
export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/synth_keep.tcl

# Adders are left to ABC as gates, because the kit's adder cells give a ripple carry that the Gray
# count cannot meet at the fastest div.
export ADDER_MAP_FILE =

# LVT cells are allowed, so that repair can swap them in on the half-cycle path from the
# falling-edge count sample into the sequencer.
export ASAP7_USE_VT = RVT LVT

# CORNERS
# Synthesis maps to the slow library, where the stock flow would take the fast one.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# TIMING REPAIR
# The port delays follow the built tree, so the SDC is read again before the repair after CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(PROJECT_ROOT)/flow/derate_again.tcl
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 10
