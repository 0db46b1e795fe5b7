# Capacitance extraction of cauxo_core, from cauxo_core.gds to cauxo_core.pex.spice
# Parallel fingers and the shorted dummies are merged (M=), as LVS merges them. The full
# finger-by-finger netlist has 221 devices and ran a 120 us stretch of the osc transient
# 2.4 times slower than this one with 83.

drc off
gds read cauxo_core.gds
load cauxo_core
cellname rename cauxo_core cauxo_core_drawn
select top cell
flatten cauxo_core
load cauxo_core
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
ext2spice -o cauxo_core.pex.spice
puts "cauxo_core: extracted"
quit -noprompt
