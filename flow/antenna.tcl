read_db $::env(RESULTS_DIR)/6_final.odb
puts "antenna_violations = [check_antennas]"
