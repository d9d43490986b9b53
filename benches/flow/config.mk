export DESIGN_NAME = vmps_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(VMPS_ROOT)/rtl/vmps_codes.sv $(VMPS_ROOT)/rtl/vmps_cal.sv $(VMPS_ROOT)/rtl/vmps_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VMPS_ROOT)/benches/flow/vmps_ctrl.sdc
export VMPS_SDC = $(SDC_FILE)

# CORNERS
# The kit has no 125 C Liberty, so the slow corner is ss at 100 C and 1.6 V, 0.1 V under the
# IP's lowest supply. The fast corner is ff at -40 C and 1.95 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# Low utilisation leaves the die edge long enough for the 72 pins
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# Ports are budgeted from the mean clock arrival, so the SDC is read again once the tree exists.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VMPS_ROOT)/benches/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.2
export OR_SEED = 1
