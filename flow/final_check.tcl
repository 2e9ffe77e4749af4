# pga_ctrl routed checks

# Read the routed design
read_db $::env(FINAL_ODB)

# Check routing and antennas on the final layout
if { $::env(FINAL_STEP) == "route" } {
  drt::check_drc -output_file $::env(FINAL_DRC_REPORT)
  set category [[ord::get_db_block] findMarkerCategory DRC]
  if { $category == "NULL" } {
    puts "final_check: drc wrote no markers"
    exit 1
  }
  puts "final_check: drc markers [$category getMarkerCount]"
  set antenna_nets [check_antennas -report_file $::env(FINAL_ANTENNA_REPORT)]
  puts "final_check: antenna nets $antenna_nets"
  puts "final_check: done"
  exit 0
}

# Time one corner with its own Liberty and the routed parasitics
puts "final_check: corner $::env(FINAL_STEP)"
read_liberty $::env(FINAL_LIB)
read_sdc $::env(FINAL_SDC)
read_spef $::env(FINAL_SPEF)
report_parasitic_annotation
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}
puts "final_check: done"
