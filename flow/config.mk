# The decimator through the kit's stock OpenROAD flow (sky130hd), read by flow/run.sh.
# Paths count from this file's folder, so a copy of the project runs its own sources.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sahdsm_sinc3
export DESIGN_NICKNAME = sahdsm_sinc3
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/sahdsm_sinc3.sv
export SDC_FILE      = $(FLOW_DIR)sahdsm_sinc3.sdc

# About 200 flip-flops and 22-bit adders: a small core at 40 % keeps routing easy
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair and report both corners of the kit's Liberty: slow (ss, 1.60 V, 100 C) and
# fast (ff, 1.95 V, -40 C) bracket the chip's 1.7 to 1.9 V and -40 to 85 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 0.1 ns beyond zero, so the routed design keeps a margin at the fast corner
export HOLD_SLACK_MARGIN = 0.1
# Pins on the top and bottom edges only (metal 2): pins on metal 3 at the right edge sat
# within spacing of the power grid's via stacks there, four DRC violations that the
# router cannot move
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
