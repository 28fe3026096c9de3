# Slack of the routed controller at one corner

read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print each side's worst slack, and stop where no path was timed
foreach {side name} {max setup_slack_ns min hold_slack_ns} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} {
        error "no constrained path for $name"
    }
    puts [format "%s = %.4f" $name $slack]
}
