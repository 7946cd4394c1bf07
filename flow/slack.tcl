# -----------------------------------------------------------------------------
# slack.tcl            Routed sequencer timed at one corner
# -----------------------------------------------------------------------------
# Run by run.sh once per corner, with SLACK_LIB, SLACK_RESULTS and
# SLACK_REPORT set. Only that corner's Liberty is loaded.

read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_RESULTS)/6_final.odb

# Constraints with the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Parasitics extracted by the flow
read_spef $::env(SLACK_RESULTS)/6_final.spef

# Report
set report $::env(SLACK_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 >> $report
check_setup -verbose >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
