# ============================================================================
# config.mk : stock sky130hd flow settings for sram_cal
# ============================================================================

export DESIGN_NAME     = sram_cal
export DESIGN_NICKNAME = sram_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sram_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The controller sits against the core inside the macro, so its pins get no
# buffers of their own. Two port buffers took 0.4 ns of the 0.6 ns that the
# address and data pass-through may use at the slow corner.
export DONT_BUFFER_PORTS = 1

# One thread. On a block this small the flow took five times the CPU on
# eight threads for the same slack, and the machine is shared with ngspice.
export NUM_CORES = 1
