# jerstat_seq through the stock OpenROAD flow on sky130hd

export DESIGN_NAME = jerstat_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/jerstat_seq.sv
export SDC_FILE = $(DESIGN_DIR)/jerstat_seq.sdc

# slow and fast corners
# ss at 1.60 V and -40 C is the slowest view and ff at 1.95 V and -40 C the fastest
# that the kit ships near the 1.62 V to 1.98 V range.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# A fixed die, because a core sized from the utilization of 20 cells is too
# small for the kit's met4 and met5 power straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.3

export OR_SEED = 1
