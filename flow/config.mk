# lawtune_sar through the stock OpenROAD flow on sky130hd; flow/run.py copies this folder's
# files next to a run folder and sets FLOW_DIR to this folder.
export DESIGN_NAME     = lawtune_sar
export DESIGN_NICKNAME = lawtune_sar
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/lawtune_sar.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# the slow and fast corners of the IP's logic supply (1.7 to 1.9 V, -40 to 85 C)
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.3

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export OR_SEED          = 1
export EQUIVALENCE_CHECK = 0
