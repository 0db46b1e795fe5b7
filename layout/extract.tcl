# Capacitance extraction of one drawn cell (CELL in the environment), CELL.gds to CELL.pex.spice
# Parallel fingers and the shorted dummies are merged (M=), as LVS merges them. The core's full
# finger-by-finger netlist has 221 devices and ran a 120 us stretch of the osc transient
# 2.4 times slower than this one with 83.

set cell $env(CELL)
drc off
gds read $cell.gds
load $cell
cellname rename $cell ${cell}_drawn
select top cell
flatten $cell
load $cell
select top cell
expand

# Without local output and a full expand, every device's gate area came out again as
# wiring capacitance, 122 pF in all.
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
extract no resistance
extract do aliases
extract all
ext2spice -o $cell.pex.spice

# mult on merged devices
# The kit scales a device's mismatch with 1/sqrt(W*L*mult), and ext2spice writes a merged group
# with M=n and mult left at 1, so every sample would draw the offset of one finger for the whole
# group. Each merged kit device gets mult=n as well.
set netlist [open $cell.pex.spice r]
set lines [split [read $netlist] "\n"]
close $netlist
set merged 0
set written {}
foreach line $lines {
    if {[regexp {^X\S+ .* sky130_fd_pr__\S+ .* M=([0-9]+)( |$)} $line -> count]} {
        if {[regexp { mult=} $line]} { error "mult already written: $line" }
        append line " mult=$count"
        incr merged
    }
    lappend written $line
}
set netlist [open $cell.pex.spice w]
puts -nonewline $netlist [join $written "\n"]
close $netlist
puts "$cell: mult written on $merged merged devices"
puts "$cell: extracted"
quit -noprompt
