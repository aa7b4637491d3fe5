# Controller through the kit's OpenROAD flow

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/logic/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners of the kit's Liberty, bracketing 1.62 to 1.98 V and 0 to 70 C
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

# one thread, beside the other simulations
export NUM_CORES = 1

# repair
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100
