set results $::env(RESULTS_DIR)
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_verilog $results/6_final.v
link_design calsearch
read_spef $results/6_final.spef
read_sdc $::env(HUMSLICE_ROOT)/flow/calsearch.sdc
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  # PATHS
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3

  # SLEW AND CAPACITANCE
  sta::redirect_string_begin
  report_check_types -corner $corner -max_slew -max_capacitance -violators
  set violators [sta::redirect_string_end]
  puts $violators

  # FIGURES
  puts [format "setup_slack_ns_%s = %.4f" $corner [worst_slack -corner $corner -max]]
  puts [format "hold_slack_ns_%s = %.4f" $corner [worst_slack -corner $corner -min]]
  puts "electrical_violations_$corner = [regexp -all {\(VIOLATED\)} $violators]"
}
