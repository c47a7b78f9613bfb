export DESIGN_NAME = tia_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tia_search.sv
export SDC_FILE = $(PROJECT_DIR)/flow/tia_search.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow reads the SDC's period as picoseconds, and the kit's SDC is in nanoseconds
export ABC_CLOCK_PERIOD_IN_PS = 25000000

# corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.3

# port buffers, which are also the drivers of the analog pins
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# The I/O budgets count from the clock tree's mean arrival, so the SDC is read again once the
# tree is built and timing is repaired there instead of in the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export TIA_SDC = $(SDC_FILE)

export NUM_CORES = 2
export OR_SEED = 1
