read_db $::env(MAJRA_ODB)

# layout checks ahead of extraction, which leaves the wires in a state that check_drc reads as shorts
if {$::env(MAJRA_LAYOUT) == 1} {
  # the router's own report predates the decap and fill cells, so the final layout is checked again
  drt::check_drc -output_file $::env(MAJRA_DRC)
  check_antennas

  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set core [$block getCoreArea]
  puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
  set counts {}
  foreach instance [$block getInsts] {
    dict incr counts [[$instance getMaster] getName]
  }
  dict for {master count} $counts {
    puts "placed $master $count"
  }
}

read_liberty $::env(MAJRA_LIBERTY)
read_sdc $::env(MAJRA_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed nets at this corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(MAJRA_RC_RULES)

# every endpoint must be constrained
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
