export PLATFORM        = asap7
export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/rx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The loop filter's slip table (256 x 10) and the estimator's reciprocal table (512 x 11) are constants,
# which Yosys reports as memories before it folds them into logic.
export SYNTH_MEMORY_MAX_BITS = 8192

# CLOCK GATING AND MAPPING
# Yosys gates the clock of every group of flops that share an enable (flow/clock_gate.tcl) before the
# flow maps the design, and ABC maps for area, which leaves out the buffer trees of its delay script.
# The ties of the flops' unused set pins stay on one net rather than one tie cell a flop.
export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/clock_gate.tcl
export ABC_AREA               = 1
export SKIP_REPAIR_TIE_FANOUT  = 1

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

# FLOORPLAN AND PLACEMENT
# Two empty sites either side of every cell keep the pins of neighbours apart, which took the
# router's pin access from 96 to 28 CPU s and its first-pass violations from 1,092 to 822. The grid has M1 rails tied to the M5
# stripes by via stacks (flow/pdn.tcl) in place of the platform's M2 rails, whose via arrays gave
# the router 234,000 cut shapes to check.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export PDN_TCL                = $(PROJECT_ROOT)/flow/pdn.tcl
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# TIMING REPAIR
# The port budgets hold against the built tree, so repair waits for it in post_cts.tcl. SDC_FILE is
# unset by then, which is why the SDC goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export RX_LOGIC_SDC           = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 50
export HOLD_SLACK_MARGIN      = 20

# CLOCK TREE
# Small tree buffers and no dummy loads. With the platform's choice (BUFx16f at the root, BUFx24 at
# the sinks, dummy loads for balance) the tree took 0.77 mW of the 1.63 mW at tt.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -root_buf BUFx8_ASAP7_75t_$(PRIMARY_VT_TAG) \
    -buf_list {BUFx4_ASAP7_75t_$(PRIMARY_VT_TAG) BUFx6f_ASAP7_75t_$(PRIMARY_VT_TAG) BUFx8_ASAP7_75t_$(PRIMARY_VT_TAG)} \
    -dont_use_dummy_load

# ROUTING
# Nothing is placed or resized after global routing's pin access, so detailed routing takes the
# access points from the database rather than finding them again.
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS     = -no_pin_access -verbose 1
export FASTROUTE_TCL           = $(PROJECT_ROOT)/flow/fastroute.tcl
