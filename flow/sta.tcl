# Sign-off timing of the routed search at one Liberty corner
foreach name {STA_LIBERTY FLOW_RESULTS FLOW_SDC} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(FLOW_RESULTS)

read_liberty $::env(STA_LIBERTY)
read_verilog $results/6_final.v
link_design cauxo_search
read_spef $results/6_final.spef

set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(FLOW_SDC)

# half adder sums left open and the tree's dummy loads drive nothing
report_parasitic_annotation -report_unannotated

if {![check_setup -verbose]} { error "check_setup found unconstrained or unclocked logic" }

report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "setup violating endpoints [sta::endpoint_violation_count max]"
puts "hold violating endpoints [sta::endpoint_violation_count min]"
