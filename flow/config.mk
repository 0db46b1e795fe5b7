# ORFS configuration of cauxo_search on sky130hd
flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))
sky130hd_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cauxo_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/cauxo_search.sv)
export SYNTH_HDL_FRONTEND = slang
# The platform's OPENROAD_CLKGATE is a plain wire unless this is defined
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(flow_dir)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 62500

# repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sky130hd_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sky130hd_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair runs after the port budgets have been moved to the built tree.
# SDC_FILE is gone by then, so post_cts.tcl finds the SDC under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export CAUXO_SDC = $(SDC_FILE)

# About 40 sinks at 16 MHz need no clkbuf_16, which would set most of the clock power
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
