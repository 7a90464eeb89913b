export PESCLK_ROOT ?= $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = asap7
export DESIGN_NAME = pesclk_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(PESCLK_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PESCLK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The platform synthesises at its fast corner unless told otherwise, and the stock flow
# repairs only the corner it was given, so both ends are listed.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# REPAIR MARGINS, PS
# The sign-off timing adds a 5% derate that the flow does not see.
export SETUP_SLACK_MARGIN = 40
export HOLD_SLACK_MARGIN  = 20

export OR_SEED   = 1
export NUM_CORES = 4  # detailed routing is two thirds of the run
