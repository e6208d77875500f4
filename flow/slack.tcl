# Worst setup and hold slack of the routed controller at one corner
foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "slack: $name is not a readable file"
        exit 1
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# An endpoint left untimed would pass unseen, so any finding stops the run.
if {![check_setup -verbose]} {
    puts stderr "slack: check_setup found unconstrained or unclocked logic"
    exit 1
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if {abs($setup) > 1e3 || abs($hold) > 1e3} {
    puts stderr "slack: no constrained path"
    exit 1
}
puts [format "slack_setup %.4f" $setup]
puts [format "slack_hold %.4f" $hold]
