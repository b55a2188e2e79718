set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
if {![dict exists $libraries $corner]} {
  error "no Liberty for corner $corner"
}

# LOAD
# Each session loads one corner, so that no clock latency mixes two corners.
read_db $results/6_final.odb
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $libraries $corner]
read_sdc [file dirname [info script]]/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose
report_check_types -min_pulse_width -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 2 -format end
report_checks -path_delay min -group_path_count 2 -format end

# SLACK
puts [format "slack setup %s %.4f" $corner [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "slack hold %s %.4f" $corner [expr {[sta::worst_slack_cmd min] * 1e9}]]
