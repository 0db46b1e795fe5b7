# Sign-off timing of the routed search at one Liberty corner
source [file join [file dirname [info script]] read_routed.tcl]
read_routed {FLOW_SDC}

set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(FLOW_SDC)

# half adder sums left open and the tree's dummy loads drive nothing
report_parasitic_annotation -report_unannotated

if {![check_setup -verbose]} { error "check_setup found unconstrained or unclocked logic" }

# The one clock gate, and the setup and hold checks of its enable
set gates [get_cells -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
if {[llength $gates] != 1} { error "the netlist holds [llength $gates] sky130_fd_sc_hd__dlclkp_1, not one" }
set enable [get_pins -of_objects $gates -filter "direction == input && name == GATE"]
foreach side {max min} {
    if {![llength [find_timing_paths -to $enable -path_delay $side]]} {
        error "no $side check at the clock gate's enable"
    }
}
report_checks -to $enable -path_delay min_max -digits 4

report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "setup violating endpoints [sta::endpoint_violation_count max]"
puts "hold violating endpoints [sta::endpoint_violation_count min]"
