export DESIGN_NAME = readout
export PLATFORM    = sky130hd

export VERILOG_FILES = $(addprefix $(DESIGN_DIR)/../rtl/,decimator.sv sequencer.sv readout.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/decimator.sdc

# ABC takes the SDC's period as picoseconds, so it is given here in full.
# The 200 ns clock leaves ample slack, and the mapping aims at area.
export ABC_CLOCK_PERIOD_IN_PS = 200000
export ABC_AREA = 1

# FLOORPLAN
export DIE_AREA  = 0 0 125 125
export CORE_AREA = 10 10 115 115
export PLACE_DENSITY = 0.70

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# TIMING REPAIR AFTER THE TREE
# Repair after the tree is done in POST_CTS_TCL, which reads the SDC again once
# the tree is built, so that the port budgets count from the registers' mean
# clock arrival. SDC_FILE is unset by then, and the path is passed as DECIMATOR_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export DECIMATOR_SDC = $(DESIGN_DIR)/decimator.sdc

export NUM_CORES = 2
