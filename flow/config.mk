flow := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
libraries := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = wrachop_logic
export DESIGN_NICKNAME = wrachop_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(abspath $(flow)/../rtl)/*.sv))
export SDC_FILE           = $(flow)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Booth recoding of the constant multiply in the output scale saves about 8% of the cells
export SYNTH_ARGS = -booth

# repair and timing at both ends of the kit, not at the platform's typical corner alone;
# at 1.60 V and 1.95 V the cold libraries are the slower ss and the faster ff
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(libraries)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(libraries)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

export HOLD_SLACK_MARGIN = 0.1

# port delays count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(flow)/post_cts.tcl
export WRACHOP_SDC            = $(flow)/constraint.sdc
