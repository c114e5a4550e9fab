export DESIGN_NAME = sar_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_logic.sdc

# The logic sits in the 20 um column below the array: 40 sites wide, 104 rows tall,
# about 70 % of the core filled.
export DIE_AREA = 0 0 20.24 288.32
export CORE_AREA = 0.92 2.72 19.32 285.6
export PLACE_DENSITY = 0.80
export PDN_TCL = $(PROJECT_ROOT)/flow/pdn.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl
# 22 plate pins on the 20 um top edge: one met2 track apart
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks

# The stock port buffer came out as clkdlybuf4s15_1, a delay cell of 0.7 ns into
# 20 fF at slow, and every repair kept it.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair at both ends of the kit, not at typical alone
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# The repair aims 0.15 ns past zero. At 0.05 ns vcm_return's paths into the 22 plate
# outputs ended 17 ps short at slow, and 0.2 ns took the repair three times as long.
export SETUP_SLACK_MARGIN = 0.15

# The SDC sets propagated clocks once the tree is built, so the timing repair after
# the tree runs from our own hook, which reads the SDC again first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)
