# Final timing at one corner

read_liberty $::env(MAUSEL_LIB)
read_db $::env(MAUSEL_ODB)

# Read the parasitics on both sides of the constraints
# The SDC measures the clock tree, so it needs them, and its set_load leaves them stale.
read_spef $::env(MAUSEL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(MAUSEL_SDC)
read_spef $::env(MAUSEL_SPEF)

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -fields {slew cap}
check_setup -verbose

puts [format "corner %s setup %.4f hold %.4f" $::env(MAUSEL_CORNER) \
    [sta::time_sta_ui [sta::worst_slack_cmd max]] [sta::time_sta_ui [sta::worst_slack_cmd min]]]
