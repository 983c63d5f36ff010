# DESIGN AND PARASITICS
foreach library $::env(SLACK_LIBERTY) {
    read_liberty $library
}
read_db $::env(SLACK_RESULTS)/6_final.odb
read_spef $::env(SLACK_RESULTS)/6_final.spef

# CONSTRAINTS
set ::clock_tree_built 1
source [file join [file dirname [file normalize [info script]]] constraint.sdc]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The SDC sets loads, and OpenSTA times a load set after the SPEF wrongly until it is read again.
read_spef $::env(SLACK_RESULTS)/6_final.spef

# REPORTS
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 4

# FIGURES
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::worst_slack_cmd $side]
    if {$slack > 1e20} { error "no constrained path for $name" }
    puts "$name = [format %.4f [sta::time_sta_ui $slack]]"
}
