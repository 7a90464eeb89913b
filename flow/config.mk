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

# REPAIR EFFORT
# Each timing repair works on the worst failing endpoint alone, as OpenROAD does by
# default, and skips its last-gasp pass. The controller has no failing endpoint at any
# repair, so its run is the same. A clock in the wrong unit fails all 696 endpoints, and
# the flow's own setting of every endpoint and a last gasp kept each repair busy for about
# 7 minutes, and 2 to 5 minutes at 5% of them. A change that breaks timing is then
# repaired at its worst path only, and the sign-off timing shows the rest.
export TNS_END_PERCENT = 0
export SKIP_LAST_GASP  = 1

# REPORTS
# No row or plot reads the flow's own metric reports. The bench times the routed layout.
export SKIP_REPORT_METRICS = 1

# ROUTING
# Global routing stores the pins' access points and its incremental repair keeps them
# current, so detailed routing reads them instead of searching again (about 120 CPU-s).
# The other arguments are the flow's own defaults.
export OR_SEED             = 1
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1 -no_pin_access

# THREADS
# Detailed routing lays out the same on one, four and eight threads, and the whole flow
# writes the same stage databases on four and eight. Side by side under a load of 16,
# eight threads took routing's first pass in 207 s of wall time and four in 324 s, at
# 266 and 264 CPU-s. The faults run the flow with cores to spare.
export NUM_CORES = 8
