# One Liberty corner on the routed divider, run by benches/flow.tcl in openroad

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIB FLOW_REPORT} {
  if {![info exists ::env($name)]} {
    puts "sta: $name is not set"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# 5% on every delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -fields {slew cap input_pins} -digits 3 > $::env(FLOW_REPORT)
report_checks -path_delay min -fields {slew cap input_pins} -digits 3 >> $::env(FLOW_REPORT)
report_check_types -violators >> $::env(FLOW_REPORT)

puts [format "sta: setup %.4f" [sta::worst_slack -max]]
puts [format "sta: hold %.4f" [sta::worst_slack -min]]
