# The routed search and its parasitics at one Liberty corner, for sta.tcl and power.tcl
proc read_routed {names} {
    foreach name [concat {STA_LIBERTY FLOW_RESULTS} $names] {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set results $::env(FLOW_RESULTS)

    read_liberty $::env(STA_LIBERTY)
    read_verilog $results/6_final.v
    link_design cauxo_search
    read_spef $results/6_final.spef
}
