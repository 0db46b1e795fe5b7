# cauxo: the five drawn blocks placed and wired, written to cauxo.gds and cauxo.lef in the working folder
#
# The load's MIM bank runs along the top, with xin on the left edge and xout on the right. Below
# it sit the detector, the core, and the bias cell under the slicer, with a wiring channel
# beside each. Every signal and supply drops to a channel along the bottom edge, where the
# digital and bias pins are.
#
# Layers: block pins are met2 stubs, channel tracks met2 verticals and met3 horizontals, xin and
# xout met4. A block's pins are read from its own layout, so a stub always lands on its pin.

namespace eval cauxo {
    variable blocks {cauxo_core cauxo_det cauxo_slicer cauxo_bias cauxo_load}
    variable ports {vdd vss xin xout vcm vref ibias d0 d1 d2 d3 d4 fine en bypass above clk_out}
    variable vias {}
    variable pins {}
    variable sizes {}
    variable origin {}

    variable width 240.08
    variable row_y 13.0
    variable detector_x 14.0
    variable core_x 111.0
    variable stack_x 172.0
    variable stack_gap 3.0
    variable load_x 3.0
    variable load_y 150.1

    # channel tracks (um)
    variable pitch 0.9
    variable left_track_x 12.3
    variable stack_track_x 171.2
    variable core_vdd_x 159.3
    variable core_vcm_x 160.2
    variable output_offset 0.76

    # bottom channel, met3, and the two supply rails above it
    variable bottom_tracks {bypass 1.5 en 2.4 vcm 3.3 islc 4.2 iref 5.1 idet 6.0}
    variable vdd_rail {7.0 9.0}
    variable vss_rail {9.5 11.5}
    variable vdd_pin_x 21.0
    variable vss_pin_x 25.0

    # xin and xout on met4
    variable xin_left {0 2.0}
    variable xout_right {238.08 240.08}
    variable crystal_channel {147.1 148.6}
    variable xin_core_x 108.8
    variable xin_slicer_x 161.4
    variable xout_core_x 162.9

    # vss straps from the load's bottom plates down to the rail, on met3
    variable vss_straps {3.0 5.0 233.0 235.0}
}

proc cauxo::um {value} {
    set internal [expr {round($value * 200.0)}]
    if {abs($value * 200.0 - $internal) > 1e-6} {
        error "cauxo: $value um is off the 5 nm grid"
    }
    return $internal
}

proc cauxo::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc cauxo::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

# Pads now, cuts at the end: paint over a via replaces it in Magic.
proc cauxo::via {kind x y} {
    variable vias
    set x [snap $x]
    set y [snap $y]
    switch $kind {
        via1 { set lower metal1; set upper metal2; set cut 0.13; set pad 0.19 }
        via2 { set lower metal2; set upper metal3; set cut 0.14; set pad 0.22 }
        via3 { set lower metal3; set upper metal4; set cut 0.16; set pad 0.24 }
    }
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    lappend vias [list $kind [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]]
}

proc cauxo::paint_vias {} {
    variable vias
    foreach cut $vias {
        rect {*}$cut
    }
}

# Ports of every block in its own um, from its labels, and each block's size
proc cauxo::read_pins {} {
    variable blocks
    variable pins
    variable sizes
    foreach cell $blocks {
        gds read $cell.gds
        load $cell
        select top cell
        dict set sizes $cell [lmap value [box values] {expr {$value / 200.0}}]
        set index [port first]
        while {$index >= 0} {
            set name [port $index name]
            findlabel $name
            dict set pins $cell $name [lmap value [box values] {expr {$value / 200.0}}]
            set index [port $index next]
        }
    }
}

proc cauxo::place {instance cell x y} {
    variable origin
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
    select clear
    dict set origin $cell [list $x $y]
}

# A block's port in the top cell's um: x1 y1 x2 y2
proc cauxo::at {cell name} {
    variable pins
    variable origin
    lassign [dict get $origin $cell] x y
    lassign [dict get $pins $cell $name] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc cauxo::middle_y {cell name} {
    lassign [at $cell $name] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc cauxo::track_y {net} {
    variable bottom_tracks
    variable vdd_rail
    variable vss_rail
    if {$net eq "vdd"} { return [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}] }
    if {$net eq "vss"} { return [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}] }
    if {$net eq "pin"} { return 0.0 }
    return [dict get $bottom_tracks $net]
}

# A met2 vertical at x from top_y down to the bottom channel: onto its met3 track with a via,
# or down to the bottom edge
proc cauxo::drop {x top_y target} {
    if {$target eq "pin"} {
        rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $top_y
        return
    }
    set y [track_y $target]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.22}] [expr {$x + 0.2}] $top_y
    via via2 $x $y
}

# Side pins of a block to verticals of a channel, at pitch, from the block outwards
# items: cell pin target metal (metal1 for a supply rail, reached at the block's side)
# The lowest pin takes the track nearest the block, so no stub crosses another pin's vertical.
proc cauxo::side_tracks {items first_x step} {
    set rows {}
    foreach item $items {
        lassign $item cell name target
        lappend rows [list [middle_y $cell $name] $cell $name $target]
    }
    set x $first_x
    set placed {}
    foreach row [lsort -real -index 0 $rows] {
        lassign $row y cell name target
        lassign [at $cell $name] x1 y1 x2 y2
        if {$target in {vdd vss} && $cell ne "cauxo_det"} {
            # supply rail of met1 along the block
            set edge [expr {$step < 0 ? $x1 + 0.4 : $x2 - 0.4}]
            rect metal1 $edge $y1 $x $y2
            via via1 $x $y
        } else {
            set edge [expr {$step < 0 ? $x1 + 0.5 : $x2 - 0.5}]
            rect metal2 $edge [expr {$y - 0.14}] $x [expr {$y + 0.14}]
        }
        drop $x [expr {$y + 0.14}] $target
        dict set placed "$cell.$name" $x
        set x [expr {$x + $step}]
    }
    return $placed
}

# A crystal pin's landing: met2 from the block's pin to a via2 at via2_x, met3 to a via3 at
# riser_x, and a met4 riser from there up to top_y
proc cauxo::riser {pin via2_x riser_x top_y} {
    lassign $pin x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal2 [expr {min($x1, $via2_x - 0.22)}] $y1 [expr {max($x2, $via2_x + 0.22)}] $y2
    rect metal3 [expr {min($riser_x - 0.24, $via2_x - 0.22)}] [expr {$y - 0.22}] \
        [expr {max($riser_x + 0.24, $via2_x + 0.22)}] [expr {$y + 0.22}]
    via via2 $via2_x $y
    via via3 $riser_x $y
    rect metal4 [expr {$riser_x - 0.5}] [expr {$y - 0.24}] [expr {$riser_x + 0.5}] $top_y
}

# direction and use of each pin, for the LEF
proc cauxo::pin {name layer x1 y1 x2 y2} {
    variable ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
    switch $name {
        vdd { port class inout; port use power }
        vss { port class inout; port use ground }
        xin - xout { port class inout; port use analog }
        vcm - vref - ibias { port class input; port use analog }
        above - clk_out { port class output; port use signal }
        default { port class input; port use signal }
    }
}

proc cauxo::draw {} {
    variable width
    variable row_y
    variable detector_x
    variable core_x
    variable stack_x
    variable stack_gap
    variable sizes
    variable load_x
    variable load_y
    variable pitch
    variable left_track_x
    variable stack_track_x
    variable core_vdd_x
    variable core_vcm_x
    variable output_offset
    variable bottom_tracks
    variable vdd_rail
    variable vss_rail
    variable vdd_pin_x
    variable vss_pin_x
    variable xin_left
    variable xout_right
    variable crystal_channel
    variable xin_core_x
    variable xin_slicer_x
    variable xout_core_x
    variable vss_straps

    read_pins
    cellname create cauxo
    load cauxo

    # The slicer sits above the bias cell, and channel C starts at the wider of the two.
    lassign [dict get $sizes cauxo_bias] x1 y1 x2 y2
    set slicer_y [snap [expr {$row_y + $y2 + $stack_gap}]]
    set bias_output_x [snap [expr {$stack_x + $x2 + $output_offset}]]
    lassign [dict get $sizes cauxo_slicer] x1 y1 x2 y2
    set slicer_right_x [snap [expr {max($stack_x + $x2 + 1.26, $bias_output_x + 3 * $pitch)}]]

    # blocks
    place xdet cauxo_det $detector_x $row_y
    place xcore cauxo_core $core_x [expr {$row_y + 14.2}]
    place xbias cauxo_bias $stack_x $row_y
    place xslicer cauxo_slicer $stack_x $slicer_y
    place xload cauxo_load $load_x $load_y

    # detector pins, down the left channel
    set items {}
    foreach {name target} {vss vss vdd vdd ib idet vcm pin above pin vref pin en pin bypass pin} {
        lappend items [list cauxo_det $name $target]
    }
    set left [side_tracks $items $left_track_x [expr {-$pitch}]]

    # slicer and bias pins on their left, down channel B
    set items {}
    foreach {cell name target} {
        cauxo_bias vss vss cauxo_bias vdd vdd cauxo_bias ibias pin cauxo_bias en en cauxo_bias bypass bypass
        cauxo_slicer vss vss cauxo_slicer vdd vdd cauxo_slicer ib islc cauxo_slicer en en cauxo_slicer bypass bypass
    } {
        lappend items [list $cell $name $target]
    }
    set stack [side_tracks $items $stack_track_x [expr {-$pitch}]]

    # bias outputs and the slicer's right-hand pins, down channel C
    set items {}
    foreach {name target} {iref iref idet idet islc islc} {
        lappend items [list cauxo_bias $name $target]
    }
    set outputs [side_tracks $items $bias_output_x $pitch]
    set items [list {cauxo_slicer vcm vcm} {cauxo_slicer clk_out pin}]
    set right [side_tracks $items $slicer_right_x $pitch]

    # core supply and vcm on its right, down channel B next to the core
    lassign [at cauxo_core vdd] x1 y1 x2 y2
    rect metal2 $x1 $y1 [expr {$core_vdd_x + 0.2}] $y2
    drop $core_vdd_x $y2 vdd
    lassign [at cauxo_core vcm] x1 y1 x2 y2
    rect metal2 $x1 $y1 [expr {$core_vcm_x + 0.2}] $y2
    drop $core_vcm_x $y2 vcm
    if {[middle_y cauxo_core vcm] <= [middle_y cauxo_core vdd]} {
        error "cauxo: the core's vcm stub would cross its vdd track"
    }

    # core stubs on its bottom edge
    set core_stubs {}
    foreach {name target} {d0 pin d1 pin d2 pin d3 pin d4 pin fine pin vss vss iref iref} {
        lassign [at cauxo_core $name] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        if {$target eq "pin"} {
            rect metal2 $x1 0 $x2 $y2
        } else {
            set y [track_y $target]
            rect metal2 $x1 [expr {$y - 0.22}] $x2 $y2
            via via2 $x $y
        }
        dict set core_stubs "cauxo_core.$name" $x
    }
    set drops [dict merge $left $stack $outputs $right $core_stubs]

    # bottom channel tracks, each from its leftmost drop to its rightmost
    set ends [dict create]
    foreach {key target} {
        cauxo_det.ib idet cauxo_bias.idet idet
        cauxo_core.iref iref cauxo_bias.iref iref
        cauxo_slicer.ib islc cauxo_bias.islc islc
        cauxo_det.vcm vcm cauxo_slicer.vcm vcm
        cauxo_det.en en cauxo_bias.en en cauxo_slicer.en en
        cauxo_det.bypass bypass cauxo_bias.bypass bypass cauxo_slicer.bypass bypass
    } {
        dict lappend ends $target [dict get $drops $key]
    }
    dict lappend ends vcm $core_vcm_x

    # the detector's en, bypass and vcm verticals run on to their pins through these tracks
    foreach name {en bypass vcm} {
        via via2 [dict get $left "cauxo_det.$name"] [track_y $name]
    }
    dict for {net xs} $ends {
        set y [track_y $net]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        rect metal3 [expr {$x1 - 0.22}] [expr {$y - 0.2}] [expr {$x2 + 0.22}] [expr {$y + 0.2}]
    }

    # supply rails and their pins
    foreach {rail pin_x} [list $vdd_rail $vdd_pin_x $vss_rail $vss_pin_x] {
        lassign $rail y1 y2
        rect metal3 0.5 $y1 [expr {$width - 0.5}] $y2
        rect metal2 [expr {$pin_x - 1.0}] 0 [expr {$pin_x + 1.0}] $y2
        foreach offset {-0.6 0 0.6} {
            via via2 [expr {$pin_x + $offset}] [expr {($y1 + $y2) / 2.0}]
        }
    }

    # load's bottom plates to the vss rail
    lassign [at cauxo_load vss] x1 y1 x2 y2
    foreach {x1 x2} $vss_straps {
        rect metal3 $x1 [lindex $vss_rail 0] $x2 [expr {$y2}]
    }

    # xin: load pin, down the left edge to the detector, and along the crystal channel to the
    # core and the slicer
    lassign $crystal_channel channel_y1 channel_y2
    lassign $xin_left left_x1 left_x2
    lassign [at cauxo_load xin] x1 y1 x2 y2
    rect metal4 $left_x1 $y1 $x2 $y2
    set detector_y [middle_y cauxo_det xin]
    rect metal4 $left_x1 [expr {$detector_y - 0.5}] $left_x2 $y2
    lassign [at cauxo_det xin] x1 y1 x2 y2
    set landing_x [expr {$x1 - 1.0}]
    rect metal4 $left_x1 [expr {$detector_y - 0.5}] [expr {$landing_x + 0.24}] [expr {$detector_y + 0.5}]
    rect metal3 [expr {$landing_x - 0.24}] $y1 $x2 $y2
    via via3 $landing_x $detector_y
    rect metal4 $left_x1 $channel_y1 [expr {$xin_slicer_x + 0.5}] $channel_y2

    # The met3 of the core's landing keeps 1.34 um from the core's MIM plates.
    set pin [at cauxo_core xin]
    riser $pin [expr {[lindex $pin 0] - 1.5}] $xin_core_x $channel_y2
    set pin [at cauxo_slicer xin]
    riser $pin [expr {[lindex $pin 0] - 0.28}] $xin_slicer_x $channel_y2

    # xout: load pin, down the right edge to the slicer, and along the crystal channel to the core
    lassign $xout_right right_x1 right_x2
    lassign [at cauxo_load xout] x1 y1 x2 y2
    rect metal4 $x1 $y1 $right_x2 $y2
    lassign [at cauxo_slicer xout] sx1 sy1 sx2 sy2
    set slicer_out_y [expr {($sy1 + $sy2) / 2.0}]
    rect metal4 $right_x1 [expr {$slicer_out_y - 0.5}] $right_x2 $y2
    rect metal4 [expr {$xout_core_x - 0.5}] $channel_y1 $right_x2 $channel_y2

    set via2_x [expr {$sx2 + 0.36}]
    set via3_x [expr {$slicer_right_x + 2 * $pitch + 0.1}]
    rect metal2 $sx1 $sy1 [expr {$via2_x + 0.22}] $sy2
    rect metal3 [expr {$via2_x - 0.22}] [expr {$slicer_out_y - 0.22}] [expr {$via3_x + 0.24}] [expr {$slicer_out_y + 0.22}]
    via via2 $via2_x $slicer_out_y
    via via3 $via3_x $slicer_out_y
    rect metal4 [expr {$via3_x - 0.24}] [expr {$slicer_out_y - 0.5}] $right_x2 [expr {$slicer_out_y + 0.5}]

    set pin [at cauxo_core xout]
    riser $pin [expr {[lindex $pin 2] + 2.0}] $xout_core_x $channel_y2

    paint_vias

    # pins: crystal pins on the side edges, the rest on the bottom edge
    lassign [at cauxo_load xin] x1 y1 x2 y2
    pin xin metal4 $left_x1 $y1 $left_x2 $y2
    lassign [at cauxo_load xout] x1 y1 x2 y2
    pin xout metal4 $right_x1 $y1 $right_x2 $y2
    pin vdd metal2 [expr {$vdd_pin_x - 1.0}] 0 [expr {$vdd_pin_x + 1.0}] 0.5
    pin vss metal2 [expr {$vss_pin_x - 1.0}] 0 [expr {$vss_pin_x + 1.0}] 0.5
    foreach {key name} {
        cauxo_det.vcm vcm cauxo_det.vref vref cauxo_bias.ibias ibias cauxo_det.en en
        cauxo_det.bypass bypass cauxo_det.above above cauxo_slicer.clk_out clk_out
    } {
        set x [dict get $drops $key]
        pin $name metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
    }
    foreach name {d0 d1 d2 d3 d4 fine} {
        lassign [at cauxo_core $name] x1 y1 x2 y2
        pin $name metal2 $x1 0 $x2 0.5
    }
}

drc off
snap internal
gds readonly true
cauxo::draw
select top cell
puts "cauxo: [box width] x [box height] internal units"
gds write cauxo.gds
lef write cauxo.lef -hide
quit -noprompt
