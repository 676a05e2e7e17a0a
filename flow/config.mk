LOVSA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
include $(LOVSA_ROOT)/rtl/rtl.mk

export PLATFORM    = asap7
export DESIGN_NAME = lovsa_ctrl

export VERILOG_FILES      = $(addprefix $(LOVSA_ROOT)/,$(RTL_SOURCES))
export SDC_FILE           = $(LOVSA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(LOVSA_ROOT)/flow/synth_canonicalize.tcl

# synthesis at the slow corner, repair and reports at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# One site of padding beside every cell cut pin access from about 70 to 13 CPU-seconds in each
# routing step, measured on this design.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# global routing
# The platform's script holds the layer adjustment at 0.25. With half of each layer withheld the
# guides spread onto metal 4 and 5, and the detailed router reaches zero violations in four
# iterations rather than six, measured on this design.
export FASTROUTE_TCL            = $(LOVSA_ROOT)/flow/fastroute.tcl
export ROUTING_LAYER_ADJUSTMENT = 0.5
# Ten rounds of overflow repair rather than the flow's thirty. The block's routing uses about a sixth
# of the tracks and has no overflow after the first pass, so a run still congested after ten rounds
# has a fault in its floorplan or routing settings and stops sooner.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 10 -congestion_report_iter_step 5 -verbose
