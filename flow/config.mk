export DESIGN_NAME = enkjit_timing
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/enkjit_timing.sv $(DESIGN_DIR)/../rtl/enkjit_count.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/enkjit.sdc

# corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Small trees: the default clkbuf_16 took most of the logic power on the tick trees.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# the generated clocks of the dividers come in with the tree (enkjit.sdc)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export ENKJIT_SDC = $(DESIGN_DIR)/enkjit.sdc

export NUM_CORES ?= 1
