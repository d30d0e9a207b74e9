read_liberty $::env(LOGIC_LIB)
read_db $::env(LOGIC_RESULTS)/6_final.odb
read_sdc $::env(LOGIC_RESULTS)/6_final.sdc
read_spef $::env(LOGIC_RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# clock pin to output pins, clock tree included; cal is launched on the falling edge
report_checks -to [all_outputs] -path_delay min_max -format end -group_path_count 20 -endpoint_path_count 1 -digits 4
report_clock_latency -digits 4

# layout checks once, with power and area at the typical corner
if {[info exists ::env(LOGIC_DRC)]} {
  report_power -digits 4
  report_design_area
  check_antennas
  drt::check_drc -output_file $::env(LOGIC_DRC)
}
