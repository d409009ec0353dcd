# Sequencer on sky130hd in the stock ORFS flow

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

# The project's own netlist goes in as it is, so the flow places exactly the
# cells that the transistor benches simulate
export SYNTH_NETLIST_FILES = $(SEQ_ROOT)/build/seq/seq.v
export SDC_FILE = $(SEQ_ROOT)/scripts/seq_flow/seq.sdc

# Slow and fast corners: the cold libraries, as at ss_cold and ff_cold where the
# gap limits apply
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Delay cells set every gap, so they are kept from the floorplan on
export PRE_FLOORPLAN_TCL = $(SEQ_ROOT)/scripts/seq_flow/keep_delays.tcl

# Port buffers are plain buffers. Left to itself the flow picks
# clkdlybuf4s15_1, the smallest buffer, which skews rise against fall on every
# phase; without port buffers the resizer stops on the nets into the delay
# cells, since it cannot buffer ahead of a dont_touch pin.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export NUM_CORES = 2
