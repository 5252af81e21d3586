# LOAD ONE CORNER
read_liberty $::env(REPORT_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
# The loads that the SDC sets are timed wrongly until the SPEF is read again.
read_spef $::env(RESULTS)/6_final.spef

# TIMING
set report $::env(REPORT_DIR)/$::env(REPORT_CORNER)
report_worst_slack -max -digits 4 > $report.timing.rpt
report_worst_slack -min -digits 4 >> $report.timing.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $report.timing.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $report.timing.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report.timing.rpt

# POWER
if {$::env(REPORT_VCD) ne ""} {
  read_vcd -scope $::env(REPORT_SCOPE) $::env(REPORT_VCD)
  report_activity_annotation > $report.power.rpt
  report_power -digits 6 >> $report.power.rpt
}

# OUTPUT ARRIVALS
report_checks -to [all_outputs] -path_delay min_max -group_path_count 20 -endpoint_path_count 1 \
  -format end -digits 4 > $report.outputs.rpt
