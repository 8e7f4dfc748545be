foreach liberty $::env(CHATRIM_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(CHATRIM_ODB)
read_sdc $::env(CHATRIM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CHATRIM_SPEF)

# set again, so that the figures never rest on the sdc alone
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(CHATRIM_REPORT)
report_parasitic_annotation > $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
