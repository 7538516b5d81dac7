# ------------------------------------------------------------------------------
# slack.tcl          routed controller slack at one corner
# ------------------------------------------------------------------------------

read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)

set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

# Cells as routed
foreach inst [[ord::get_db_block] getInsts] {
    puts "cell [$inst getName] [[$inst getMaster] getName]"
}

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
