export DESIGN_NAME = decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(DESIGN_DIR)/../rtl/,count.sv sinc3.sv decimator.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/decimator.sdc

# the sdc gives its period through a variable, which the flow's own parse misses
export ABC_CLOCK_PERIOD_IN_PS = 1562500

# corners of sign-off
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
