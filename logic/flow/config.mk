FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../sar_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_cal.sdc
export SAR_CAL_SDC = $(SDC_FILE)

# slow: ss at 1.60 V and -40 C, outside the channel's 1.62 V and -30 C; its flip-flops are slower
# there than at 100 C. fast: ff at 1.95 V and -40 C, the fastest file of the kit, which has none
# at the channel's 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.65

export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree runs in post_cts.tcl, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export NUM_CORES = 2
