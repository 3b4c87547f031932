# openroad -exit flow/sta.tcl, with BOOTA_RESULTS, BOOTA_LIBERTY, BOOTA_SDC_FILE and BOOTA_CLOCK_PERIOD set
read_db $::env(BOOTA_RESULTS)/6_final.odb
read_liberty $::env(BOOTA_LIBERTY)
read_spef $::env(BOOTA_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(BOOTA_SDC_FILE)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# anything printed between the markers is a constraint hole or an electrical violation
puts "timing checks begin"
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "timing checks end"

puts "timing setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "timing hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
