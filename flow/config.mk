export DESIGN_NAME = sar
export DESIGN_NICKNAME = sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar.sv
export SDC_FILE = $(DESIGN_DIR)/sar.sdc

# CORNERS
# Slow is the kit's library nearest the specification's low supply at -40 C,
# fast its library at the high supply and -40 C, where hold is shortest.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# RUN
export OR_SEED = 1
export NUM_CORES = 2

# FINAL REPORT
export PRE_FINAL_REPORT_TCL = $(DESIGN_DIR)/layout.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/report.tcl
