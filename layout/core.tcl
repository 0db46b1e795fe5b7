# cauxo_core: sustaining amplifier above its tail DAC, written to cauxo_core.gds in the working folder

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir amp.tcl]
source [file join $layout_dir dac.tcl]

namespace eval cauxo_core {
    # Where the two blocks sit (um). The DAC is shifted so that its tail bus lines up with the
    # pair's tail spine, and the 2 um gap keeps the DAC ring's implant clear of the amplifier.
    variable dac_x 4.68
    variable dac_y 0
    variable amp_x 0
    variable amp_y 44.81

    # Ports of the blocks, in their own coordinates (um)
    variable amp_pins {
        tail {22.41 0 23.41 0.5}
        vss  {0 0 45.82 0.8}
        vdd  {45.32 11.80 45.82 12.80}
        xin  {0 27.35 0.5 27.85}
        xout {45.32 22.90 45.82 23.90}
        vcm  {45.32 26.46 45.82 26.95}
    }
    # Ports on the core's bottom edge, over the DAC's stubs (x in the DAC's own um). Every stub
    # but vdd's is carried down to the port of its net.
    variable bottom_pins {
        iref 2.765 vss 5.03 fine 11.565 d0 15.965 d1 20.365 d2 24.765 d3 29.165 d4 33.565
    }
    variable dac_bottom -12.2
    variable dac_tail {18.06 42.21 18.4 42.81}
    variable dac_ring_top {42.45 42.76}

    # vdd reaches the reference switch's gate on a met1 track under the DAC, so the DAC's
    # met2 port stubs can run on down to the core's bottom edge across it.
    variable vdd_track {-13.3 -12.8}
    variable bottom -14.2
    variable vdd_column {47.0 47.5}
}

proc cauxo_core::grid {value} {
    set internal [expr {round($value * 200.0)}]
    if {abs($value * 200.0 - $internal) > 1e-6} {
        error "cauxo_core: $value um is off the 5 nm grid"
    }
    return $internal
}

proc cauxo_core::rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc cauxo_core::via1 {x y} {
    rect metal1 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect metal2 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cauxo_core::pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Port order of the schematic, so the extracted subcircuit calls the same way
proc cauxo_core::port_index {net} {
    set order {vdd vss xin xout vcm iref d0 d1 d2 d3 d4 fine}
    set index [lsearch -exact $order $net]
    if {$index < 0} {
        error "cauxo_core: $net is no port of the core"
    }
    return [expr {$index + 1}]
}

proc cauxo_core::place {cell x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

proc cauxo_core::draw {} {
    variable dac_x
    variable dac_y
    variable amp_x
    variable amp_y
    variable amp_pins
    variable bottom_pins
    variable dac_tail
    variable dac_bottom
    variable dac_ring_top
    variable vdd_track
    variable bottom
    variable vdd_column

    cauxo_draw_amp
    set dac_stubs [cauxo_draw_dac]
    cellname create cauxo_core
    load cauxo_core
    place cauxo_core_dac $dac_x $dac_y
    place cauxo_core_amp $amp_x $amp_y

    # tail, from the DAC's bus up into the pair's spine
    lassign $dac_tail x1 y1 x2 y2
    set tail_x1 [expr {$dac_x + $x1}]
    set tail_x2 [expr {$dac_x + $x2}]
    rect metal2 $tail_x1 [expr {$dac_y + $y1}] $tail_x2 [expr {$amp_y + 0.5}]

    # vss, the DAC's top tap ring to the amplifier's bottom rail
    # Straps stay under 3 um wide, so the wide-metal spacing rule does not reach the DAC below.
    lassign $dac_ring_top ring_y1 ring_y2
    foreach {x1 x2} {1.0 3.5 8.0 10.5 25.0 27.5 31.0 33.5} {
        rect metal1 [expr {$dac_x + $x1}] [expr {$dac_y + $ring_y1}] [expr {$dac_x + $x2}] [expr {$amp_y + 0.6}]
    }

    # vdd, from the amplifier's right side down to a track under the DAC
    lassign [dict get $amp_pins vdd] x1 y1 x2 y2
    lassign $vdd_column column_x1 column_x2
    lassign $vdd_track track_y1 track_y2
    set track_middle [expr {($track_y1 + $track_y2) / 2.0}]
    rect metal2 [expr {$amp_x + $x1}] [expr {$amp_y + $y1}] $column_x2 [expr {$amp_y + $y2}]
    rect metal2 $column_x1 $track_y1 $column_x2 [expr {$amp_y + $y2}]
    via1 [expr {($column_x1 + $column_x2) / 2.0}] $track_middle
    set track_x1 $column_x1

    # DAC stubs: vdd's onto the track, the others down to their ports
    set stub_top [expr {$dac_y + $dac_bottom + 0.6}]
    foreach {net x} $dac_stubs {
        set x [expr {$dac_x + $x}]
        if {$net eq "vdd"} {
            via1 $x $track_middle
            rect metal2 [expr {$x - 0.17}] $track_y1 [expr {$x + 0.17}] $stub_top
            set track_x1 [expr {min($track_x1, $x - 0.165)}]
            continue
        }
        if {![dict exists $bottom_pins $net] || abs($dac_x + [dict get $bottom_pins $net] - $x) > 1e-6} {
            error "cauxo_core: the DAC's $net stub is not over the $net port"
        }
        rect metal2 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] $stub_top
    }
    rect metal1 $track_x1 $track_y1 $column_x2 $track_y2

    # ports on the core's bottom edge
    foreach {net x} $bottom_pins {
        set x [expr {$dac_x + $x}]
        pin $net metal2 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] [expr {$bottom + 0.5}] [port_index $net]
    }

    # ports of the amplifier
    foreach net {vdd xin xout vcm} {
        lassign [dict get $amp_pins $net] x1 y1 x2 y2
        pin $net metal2 [expr {$amp_x + $x1}] [expr {$amp_y + $y1}] [expr {$amp_x + $x2}] [expr {$amp_y + $y2}] [port_index $net]
    }

    # tail is probed by the benches
    set gap_y [expr {($dac_y + 42.81 + $amp_y) / 2.0}]
    box values [grid $tail_x1] [grid [expr {$gap_y - 0.17}]] [grid $tail_x2] [grid [expr {$gap_y + 0.17}]]
    label tail c metal2
}

drc off
snap internal
cauxo_core::draw
select top cell
puts "cauxo_core: [box width] x [box height] internal units"
gds write cauxo_core.gds
quit -noprompt
