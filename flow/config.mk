export DESIGN_NAME = calsearch
export DESIGN_NICKNAME = calsearch
export PLATFORM = sky130hd

export VERILOG_FILES = $(HUMSLICE_ROOT)/rtl/calsearch.sv
export SDC_FILE = $(HUMSLICE_ROOT)/flow/calsearch.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# SYNTHESIS
# ABC maps with the tt view, about twice as fast as ss_n40C_1v60, so it is given half the period.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# PORTS
# Outputs take no port buffer. The pin's inverter is sized to the 50 fF load instead, which saves
# the buffer's delay in the 1 ns that an output has after the falling edge.
export BUFFER_PORTS_ARGS = -inputs
