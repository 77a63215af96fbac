# usage: openroad -exit flow/sta.tcl, with SH_SEQ_RESULTS, SH_SEQ_SDC and SH_SEQ_LIBERTY set
foreach name {SH_SEQ_RESULTS SH_SEQ_SDC SH_SEQ_LIBERTY} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}

read_liberty $::env(SH_SEQ_LIBERTY)
read_db $::env(SH_SEQ_RESULTS)/6_final.odb
read_spef $::env(SH_SEQ_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SH_SEQ_SDC)

# every endpoint must be constrained, or the slack would be read from part of the design
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
