PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = hs_sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/hs_sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TOOLS
# The flow's own tools/install is empty: take the tools on PATH.
export OPENROAD_EXE := $(shell command -v openroad)
export OPENSTA_EXE := $(shell command -v sta)
export YOSYS_EXE := $(shell command -v yosys)

# CORNERS
# The product runs on 1.62 to 1.98 V over -40 to 105 C. The kit has no 1.62 V view, so the
# slow corner is 1.60 V at -40 C, just below the lowest supply and a little slower here than
# 1.60 V at 100 C; the fast one is 1.95 V at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The die fills the top of the macro's left column, over the bias. The inputs enter on the
# north edge, under their own pins of the macro, and the outputs leave on the east edge,
# towards the OTA and the phase generator.
export DIE_AREA = 0 0 50 48.96
export CORE_AREA = 5.06 5.44 44.62 43.52
export PLACE_DENSITY = 0.5
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl
export PDN_TCL = $(PROJECT_ROOT)/flow/pdn.tcl

# CLOCK TREE
# Each clock net drives a handful of pins, and the default list lets CTS take clkbuf_16,
# 40 transistors each in every whole-circuit run.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# REPAIR
# Magic's full rules find licon.8a errors in the kit's clkdlybuf4s15 cells, which the macro's
# DRC reads, so the repair steps may not pick them. dlygate4sd3_1's W = 0.42, L = 0.5 hvt PMOS
# leaks 0.5 uA in the kit's ss model at 105 C, which held pd_current at 1.2 uA there.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTE
# The flow's write_ref_sdc.tcl makes clk anew after global routing, without its waveform, and
# every later SDC would time a 50% duty cycle: read the SDC again at that point.
export POST_GLOBAL_ROUTE_TCL = $(SDC_FILE)
# Signals stay below the met4 supply stripes, and the clock takes met2 and met3.
export MAX_ROUTING_LAYER = met3
export MIN_CLK_ROUTING_LAYER = met2
export OR_SEED = 1
