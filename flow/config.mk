export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(EMPIQ_ROOT)/rtl/wake_sequencer.sv
export SDC_FILE = $(EMPIQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBRARY CORNERS
# The kit's extremes bracket the product's range (1.7 to 1.9 V, -10 to 70 C).
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core must hold one met4 and one met5 strap of the stock grid (27 um pitch).
export DIE_AREA = 0 0 70 70
export CORE_AREA = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.35

export TNS_END_PERCENT = 100

# CELLS
# The flow buffers the inputs with clkdlybuf4s cells, whose drawn views don't serve the macro's
# sign-off: Magic's full rules misread the contacts of clkdlybuf4s15_1 in the GDS, and the GDS
# of clkdlybuf4s25_1 has L = 0.25 where its SPICE has 0.15. The platform's list is appended.
export DONT_USE_CELLS = $(foreach size,15 18 25 50,$(foreach drive,1 2,sky130_fd_sc_hd__clkdlybuf4s$(size)_$(drive)))
export IO_CONSTRAINTS = $(EMPIQ_ROOT)/flow/io.tcl
export PLACE_PINS_ARGS = -min_distance 5
