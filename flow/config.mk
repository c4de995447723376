# ==============================================================================
# config.mk  OpenROAD flow settings of the calibration logic
# ==============================================================================
LIMITER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIMITER_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = limiter_cal
export DESIGN_NICKNAME    = limiter_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(LIMITER_FLOW)/../rtl/limiter_cal.sv
export SDC_FILE           = $(LIMITER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's clkdlybuf4s15_1 layout breaks licon.8a twice (Magic, full style),
# and the resizer picks it for input and hold buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit's Liberty stops at 1.60 V and 100 C. At 1.60 V these cells are
# slower cold than hot, so ss at -40 C is the slow view.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIMITER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIMITER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.6

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
export NUM_CORES ?= 1
