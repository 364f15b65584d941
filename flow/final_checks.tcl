# Timing and antenna checks of the final design
set results $::env(FLOW_RESULTS)

# load the routed design at both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# antennas of the final wiring
set antenna_nets [check_antennas -report_file $::env(FLOW_REPORTS)/final_antennas.log]
puts "check: antenna_nets $antenna_nets"

# worst slack of each corner, derate included
foreach corner {slow fast} {
  puts "check: setup_slack_ns $corner [format %.4f [worst_slack -max -corner $corner]]"
  puts "check: hold_slack_ns $corner [format %.4f [worst_slack -min -corner $corner]]"
}
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
report_design_area

# count the cells other than fill, and measure the core
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if { ![[$instance getMaster] isFiller] } {
    incr cells
  }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "check: cells $cells"
puts "check: core_um [expr { [$core dx] / double($micron) }] [expr { [$core dy] / double($micron) }]"
puts "check: finished"
