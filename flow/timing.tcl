# Sign-off timing of the routed controller at one corner, with a 5% derate
foreach name {FLOW_PLATFORM_DIR TIMING_ODB TIMING_LIB TIMING_SDC} {
  if {![info exists ::env($name)]} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

read_lef $::env(FLOW_PLATFORM_DIR)/lef/sg13g2_tech.lef
read_lef $::env(FLOW_PLATFORM_DIR)/lef/sg13g2_stdcell.lef
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
if {[info exists ::env(TIMING_SPEF)] && $::env(TIMING_SPEF) ne ""} {
  read_spef $::env(TIMING_SPEF)
} else {
  source $::env(FLOW_PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}

report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst slacks, read by meas/flow.py
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "timing report complete"
