FSM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FSM_FLOW_DIR)/../../rtl/cal_fsm.sv)
export SDC_FILE = $(FSM_FLOW_DIR)/constraint.sdc

# The flow reads the period for ABC out of the SDC text, where it finds only a variable's name.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Corners bounding the 1.4 to 1.6 V rail from -40 to 100 C. At 1.40 V the cold library is the
# slower one (setup slack 0.16 ns against 0.75 ns for ss_100C_1v40 on the routed block), and at
# 1.65 V the hot one is the faster (hold slack 240 ps against 246 ps for ff_n40C_1v65, with more
# setup slack too). Both follow from the temperature inversion of the kit's cells at this low rail.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v65.lib

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6

# The select of mux2 takes 1.3 ns at the slow corner and lies on the path from cmp, so the
# enables are built from mux2i instead.
export DONT_USE_CELLS += sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 \
    sky130_fd_sc_hd__mux2_8

# Ports are buffered with buf_2, because the flow's own choice is a delay buffer (clkdlybuf4s15),
# which slows cmp.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The SDC is read again once the tree is built, because the port budgets count from the mean
# clock arrival at the registers. SDC_FILE is erased before that step, so the path goes under a
# name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export CAL_FSM_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FSM_FLOW_DIR)/post_cts.tcl

# detailed router
export OR_SEED = 1
