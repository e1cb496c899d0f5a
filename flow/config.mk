FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = overtia_group
export DESIGN_NICKNAME = overtia_group

export VERILOG_FILES = $(RTL_DIR)/overtia_pkg.sv $(filter-out %/overtia_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/overtia_group.sdc

# corners
# The platform's default corner is the fast one, so synthesis is pointed at the slow libraries and both corners are
# repaired.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# cells
# The sequencer's sweep and latency arithmetic runs about 30 gates deep in one word clock, which the regular
# threshold cells and the kit's full-adder cells miss by 0.4 ns at the slow corner. Super-low threshold cells, with
# adders left to ABC rather than mapped onto full-adder cells, leave it 0.27 ns of slack after synthesis.
export ASAP7_USE_VT = SLVT
export ADDER_MAP_FILE =

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# repair
# Port budgets count from the built clock tree, so the repair after CTS runs in POST_CTS_TCL, once the SDC has
# been read again with the tree in place. SDC_FILE is unset by then, so the path goes under a name of its own.
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export OVERTIA_SDC_FILE = $(FLOW_DIR)/overtia_group.sdc

export SKIP_REPORT_METRICS = 1
