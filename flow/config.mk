# bulrush_seq through OpenROAD's stock flow (ORFS) on sky130_fd_sc_hd.
# Started by flow/run_flow.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<root>/flow/config.mk,
# with WORK_HOME (all results, logs, reports, objects) under $SIGNOFF_DIR, outside the sources.

BULRUSH_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = bulrush_seq
export DESIGN_NICKNAME = bulrush_seq
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's built-in slang front end (read_slang; ORFS's SYNTH_HDL_FRONTEND).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(BULRUSH_ROOT)/rtl/bulrush_seq.sv
export SDC_FILE           = $(BULRUSH_ROOT)/flow/constraint.sdc

# The flow repairs both Liberty corners (one session, both loaded). The kit's sign-off extremes,
# as signoff takes them for sky130hd: ss 100 C 1.60 V (slower than the converter's ss_cold,
# -40 C 1.62 V) and ff -40 C 1.95 V (the fastest; the converter's ff_hot is 85 C 1.98 V).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repair aims 0.1 ns past zero: the report's 5 % derate and its own extraction move the
# fast corner's hold by a few tens of ps (flop-to-flop paths: the shift register sreg, the
# registers' enable loops).
export HOLD_SLACK_MARGIN = 0.1

# Port buffers: plain buffers. The stock choice here was the delay cell clkdlybuf4s15_1 (0.5 ns
# at the slow corner), on cmp, whose whole budget before rdy is the comparator's 1.23 ns lag.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Floorplan: about 430 cells; 40 % utilisation leaves the router room (the kit's gcd example).
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# The flow's only seed (detailed routing); placement and the rest are deterministic.
export OR_SEED = 1
