# Solver through the stock OpenROAD flow

export DESIGN_NAME     = solver
export DESIGN_NICKNAME = solver
export PLATFORM        = ihp-sg13g2

# Start from the project's own synthesis of rtl/solver.sv, which the pre-layout STA and the gate-level tests also read
export VERILOG_FILES       = $(SOLVER_ROOT)/rtl/solver.sv
export SYNTH_NETLIST_FILES = $(SOLVER_ROOT)/build/solver/solver_synth.v
export SDC_FILE            = $(SOLVER_ROOT)/flow/flow.sdc

# Repair at both timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.62
export IO_CONSTRAINTS   = $(SOLVER_ROOT)/flow/io.tcl

# Buffer the inputs only. An output buffer adds 0.2 ns at slow to the update, and each en
# register drives its own pin.
export BUFFER_PORTS_ARGS = -inputs
export MAKE_TRACKS      = $(SOLVER_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL    = $(SOLVER_ROOT)/flow/fastroute.tcl

# Decap cells placed after routing break rule M1.b, so the gaps take fill cells only. They are
# placed after routing, because the router's antenna repair needs free sites for its diodes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# Liberty's fanout limit of 8 binds the clock tree as well. Small buffers keep the tree's
# power down, because its default of sg13g2_buf_16 drew most of the solver's current.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 200
export CTS_BUF_LIST     = sg13g2_buf_2 sg13g2_buf_4
export PRE_CTS_TCL      = $(SOLVER_ROOT)/flow/pre_cts.tcl

# Port budgets move to the tree's arrival once it is built, so timing is repaired after CTS here
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SOLVER_ROOT)/flow/post_cts.tcl
export SOLVER_SDC             = $(SDC_FILE)

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT    = 100

export OR_SEED = 7
