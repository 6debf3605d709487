# DESIGN
export DESIGN_NAME = distal_logic
export PLATFORM    = sky130hd

DISTAL_ROOT = $(abspath $(dir $(DESIGN_CONFIG))..)

# Clock gates map to sky130_fd_sc_hd__dlclkp_1 through the platform's OPENROAD_CLKGATE.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(DISTAL_ROOT)/rtl/*.sv))
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE
export SDC_FILE           = $(DISTAL_ROOT)/flow/distal.sdc

# Yosys's own ABC pass is left out of synth. With it the ripple chains of the mapper came out
# about 8 ns slower at the slow corner (-9.07 against -1.29 ns after the floorplan's repair).
export SYNTH_ARGS = -noabc

# CORNERS
# The flow repairs setup at the slow corner and hold at the fast one.
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# A sparse core keeps detailed routing short. At 35% utilisation the router spent about nine of its
# sixteen CPU-minutes on two spacing faults beside an output pin.
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.40

# RUN
export OR_SEED   = 7
export NUM_CORES = 2
