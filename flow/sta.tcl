# ============================================================================
# sta.tcl : routed sram_cal timing at one corner
# ============================================================================

read_db      $::env(ODB)
read_liberty $::env(LIB)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(SPEF)

# Paths for the log
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3

# Figures
puts "constraints_complete = [check_setup -verbose]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
