export PLATFORM        = asap7
export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/rx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The loop filter's slip tables (256 x 10 and 512 x 11) are constants, which Yosys reports as memories
# before it folds them into logic.
export SYNTH_MEMORY_MAX_BITS = 8192

# SPEED OF THE LOOP PATH
# The path from samples through ospd and the loop filter to phase_acc is one word long. Before any repair
# at the slow corner it took 2.07 ns in RVT with the platform's full-adder map. Without the map the worst
# path took 1.48 ns in RVT and 1.00 ns in SLVT, so we use SLVT and leave the adders to ABC.
export ASAP7_USE_VT   = SLVT
export ADDER_MAP_FILE =

# CORNERS
# Synthesis maps at the slow corner, and every repair step sees both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40

# TIMING REPAIR
# The port budgets hold against the built tree, so repair waits for it in post_cts.tcl. SDC_FILE is
# unset by then, which is why the SDC goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export RX_LOGIC_SDC           = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 20
export HOLD_SLACK_MARGIN      = 20
