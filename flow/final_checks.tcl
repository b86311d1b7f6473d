# Final timing and layout checks
set results $::env(LNA_CTRL_RESULTS)
set corner $::env(LNA_CTRL_CORNER)

# load the routed block at one Liberty corner
read_liberty $::env(LNA_CTRL_LIBERTY)
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# derate cell and net delays by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

puts "== units"
report_units

if {$corner eq "slow"} {
  puts "== setup at slow"
  report_checks -path_delay max -group_path_count 3 -digits 4

  puts "== antennas"
  check_antennas

  puts "== area"
  set block [ord::get_db_block]
  set micron [[ord::get_db_tech] getDbUnitsPerMicron]
  set core [$block getCoreArea]
  puts [format "Core area %.2f um^2" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
  report_design_area
  report_cell_usage
} else {
  puts "== hold at fast"
  report_checks -path_delay min -group_path_count 3 -digits 4
}
