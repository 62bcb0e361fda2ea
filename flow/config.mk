# Coeta sequencer, stock flow on sky130hd

export DESIGN_NAME     = coeta_sequencer
export DESIGN_NICKNAME = coeta_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(COETA_ROOT)/rtl/coeta_sequencer.sv
export SDC_FILE           = $(COETA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at both corners
# The slow view sits at the lowest supply and the fast view at the highest supply and
# coldest temperature, the kit's nearest views to the specification's 1.62 V to 1.98 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Clock tree from small buffers
# The flow's own tree of 17 clkbuf_16 for 118 flip-flops drew about 50 nA more at typical.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# Repair margins
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10

export EQUIVALENCE_CHECK = 0
