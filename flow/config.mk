KENIT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KENIT_ROOT := $(abspath $(KENIT_FLOW)/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

# DESIGN
# The phase counters are sized from CLK_HZ, so the block is built for the highest clock, 50 MHz.
export VERILOG_FILES      = $(KENIT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = CLK_HZ 50000000
export SDC_FILE           = $(KENIT_FLOW)/sequencer.sdc

# CORNERS
# The -40 C slow library is slower than the 100 C one at 1.60 V (temperature inversion), and the -40 C
# fast library has the fastest register clock-to-output, so together they bound the project's corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.10
export OR_SEED           = 1
