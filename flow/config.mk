export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
# Pins on met3 at the die edge clashed with the grid's met3 via pads at the core edge at a 1 um
# margin, so the core keeps 5 um clear of the edge.
export CORE_MARGIN = 5
export PLACE_DENSITY = 0.6

# timing corners
# ss at 1.60 V and -40 C is the slower of the kit's two ss files at 1.60 V, and ff at 1.95 V and
# -40 C the fastest ff file. The kit has no file at 1.62 V, 1.98 V or 125 C.
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# The clock tree builds the registers a tree of their own under an extra root buffer when the
# clock also reaches a gate (latch_clk), and that buffer cost the falling-edge outputs 0.31 ns at
# the slow corner. Without insertion delays every sink shares one tree two buffers deep.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# The stock repair after the clock tree runs without the port constraints on the built tree, so it
# is replaced by the step in post_cts.tcl, which reads the constraints again first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SAR_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# the port buffers are the kit buffers of sar10.spice, outside this block
export DONT_BUFFER_PORTS = 1
export TNS_END_PERCENT = 100

# Flops with a set input take 1.2 ns from clock to output at the slow corner, against 0.72 ns for
# a reset flop, so they are kept out and synthesis maps set flops as reset flops between inverters.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
  sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2 \
  sky130_fd_sc_hd__dfbbp_1

# dfrtn comes in one weak size only, and its Q took 1.16 ns into the two buf_16 of sample_bottom_b
# at the slow corner, so the falling-edge flops become reset flops behind a clock inverter as in
# the Makefile's synthesis for the power testbench
export DONT_USE_CELLS += sky130_fd_sc_hd__dfrtn_1

