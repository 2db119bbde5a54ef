current_design calsearch

# CLOCK
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_clock_transition 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLICE DECISIONS
# q moves after each rising edge and is taken on the next one. Latest: the 1.9 ns limit of a 0.5 mV
# decision, counted from the array's clock pin and so holding the clock buffer. Earliest: the
# buffer's 0.065 ns at ff_cold plus the SR latch's 0.097 ns, which no decision beats.
set q_ports [get_ports {q[*]}]
set_input_delay -clock clk -max 1.9 $q_ports
set_input_delay -clock clk -min 0.162 $q_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $q_ports

# CONTROL INPUTS
set control_ports [get_ports {rst_n start log2n[*] fine}]
set_input_delay -clock clk -max 1.0 $control_ports
set_input_delay -clock clk -min 0.0 $control_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $control_ports

# TRIM AND CAL
# Launched on the falling edge, these must settle at the array 1.0 ns before a rising edge. cal gets
# 1.5 ns, the cal_settle row's limit, because the slices' own cal buffers took up to 1.03 ns
# (ss_cold) to settle the switch gates.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -max 1.5 [get_ports cal]
set_output_delay -clock clk -min 0.0 [all_outputs]

# PIN LOADS
# The array's pins, from doc/flow.md. done and the flags leave the macro for logic of unknown size,
# so they keep 50 fF.
set_load 0.05 [all_outputs]
set_load 0.154 [get_ports cal]
set_load 0.149 [get_ports fineb]
foreach bit {0 1 2 3 4} load {0.034 0.035 0.042 0.048 0.057} {
  for {set slice 0} {$slice < 15} {incr slice} {
    set index [expr {5 * $slice + $bit}]
    set_load $load [get_ports [list "tpb\[$index\]" "tnb\[$index\]"]]
  }
}

# The first decision after any output moves is a settling one that no count takes, so an output
# has until the second rising edge after its launch. done and the flags move with the codes and are
# read with them.
set_multicycle_path -setup 2 -to [all_outputs]
set_multicycle_path -hold 1 -to [all_outputs]
