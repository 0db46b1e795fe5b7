# Power of the routed search at one Liberty corner, with the search clock at 2 MHz
source [file join [file dirname [info script]] read_routed.tcl]
read_routed {SEARCH_EN}

create_clock -name clk -period 500 [get_ports clk]
set_propagated_clock [get_clocks clk]

# Every input but the clock holds still, so what is left besides leakage is
# the clock's own power. en and rst_n are tied, and OpenSTA stops the gated
# clock through the duty of the gate's enable, not through a case analysis.
set_power_activity -input -activity 0
set_power_activity -input_ports {en rst_n} -activity 0 -duty $::env(SEARCH_EN)

report_power -digits 6
