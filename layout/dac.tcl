# Tail DAC array of cauxo_core, drawn by cauxo_draw_dac into cell cauxo_core_dac

namespace eval cauxo_dac {
    # Unit order, top row first. An entry is enable/drain, and a dummy has every terminal on vss.
    # Every bit is point-symmetric about the centre, where the reference and fine units sit.
    # d0 and the inner dummy take the one remaining symmetric pair.
    variable order {
        {dummy  dummy    dummy    dummy     dummy     dummy    dummy    dummy}
        {dummy  d3/tail  d4/tail  d1/tail   d4/tail   d2/tail  d4/tail  dummy}
        {dummy  d4/tail  d4/tail  d3/tail   d4/tail   d3/tail  dummy    dummy}
        {dummy  d3/tail  d2/tail  vdd/iref  fine/iref d4/tail  d4/tail  dummy}
        {dummy  d4/tail  d4/tail  fine/iref fine/iref d2/tail  d3/tail  dummy}
        {dummy  d0/tail  d3/tail  d4/tail   d3/tail   d4/tail  d4/tail  dummy}
        {dummy  d4/tail  d2/tail  d4/tail   d1/tail   d4/tail  d3/tail  dummy}
        {dummy  dummy    dummy    dummy     dummy     dummy    dummy    dummy}
    }

    # Row tracks on met2, bottom first. iref is the top track, next to the source gate contacts
    # and the vss track, so its short stubs cross no enable track.
    variable tracks {tail d4 d3 d2 d1 d0 fine vdd vss iref}
    variable enables {d0 d1 d2 d3 d4 fine vdd}
    variable drains {tail iref}

    # Column whose free slot carries each vertical met3 bus
    variable bus_column {iref 0 vdd 1 fine 2 d0 3 d1 4 d2 5 d3 6 d4 7}

    # Pitches and the array's offset inside the tap ring (um)
    variable pitch_x 4.4
    variable pitch_y 5.3
    variable array_x 0.63
    variable ring 0.41
    variable track_y 1.165
    variable track_pitch 0.42
    variable track_width 0.28

    # Places inside a unit, from its lower-left corner (um)
    variable source_x 1.49
    variable source_y 2.68
    variable switch_x 3.56
    variable switch_y 1.85
    variable gate_x 0.84
    variable enable_x 4.2
    variable drain_x 3.78
    variable slot_x 2.135
}

# Painting procs

proc cauxo_dac::grid {value} {
    set internal [expr {round($value * 200.0)}]
    if {abs($value * 200.0 - $internal) > 1e-6} {
        error "cauxo_dac: $value um is off the 5 nm grid"
    }
    return $internal
}

proc cauxo_dac::rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc cauxo_dac::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cauxo_dac::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Substrate tap on vss, along x or along y, with contacts from skip to length - skip
proc cauxo_dac::tap {x1 y1 x2 y2 {skip 0}} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    set along_x [expr {($x2 - $x1) > ($y2 - $y1)}]
    if {$along_x} {
        set length [expr {$x2 - $x1}]
        set middle [expr {($y1 + $y2) / 2.0}]
    } else {
        set length [expr {$y2 - $y1}]
        set middle [expr {($x1 + $x2) / 2.0}]
    }
    set count [expr {int(($length - 2 * $skip - 0.4) / 0.4)}]
    set start [expr {($length - 0.4 * ($count - 1)) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set along [expr {$start + 0.4 * $i}]
        set type [expr {$i % 2 ? "mcon" : "psubdiffcont"}]
        if {$along_x} {
            set cx [expr {$x1 + $along}]
            set cy $middle
        } else {
            set cx $middle
            set cy [expr {$y1 + $along}]
        }
        set cx [expr {[grid $cx] / 200.0}]
        set cy [expr {[grid $cy] / 200.0}]
        rect $type [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    }
}

# One generated device, kept as a cell definition for getcell
proc cauxo_dac::device_def {use params} {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $use {*}$p
    select cell $use
    set def [instance list celldef]
    delete
    return $def
}

proc cauxo_dac::place {def x y} {
    getcell $def child 0 0 parent [grid $x] [grid $y]
}

proc cauxo_dac::track_y {net row_y} {
    variable tracks
    variable track_y
    variable track_pitch
    return [expr {$row_y + $track_y + $track_pitch * [lsearch -exact $tracks $net]}]
}

# Lowest and highest edge of the via pads on the tracks of some nets
proc cauxo_dac::reach {nets row_y} {
    set ys [lmap net $nets {track_y $net $row_y}]
    return [list [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]]
}

# One unit, a 2/0.15 switch beside an 8/1 source drawn as two fingers of 4/1. The offsets follow
# the generator's layout of these two devices (source columns at 0 and +-1.29 um, switch columns
# at +-0.22 um), so they must be checked again if a device size changes.
# Returns the via places on the row's tracks as a list of net and x.
proc cauxo_dac::unit {x0 y0 enable drain} {
    variable source_x
    variable source_y
    variable switch_x
    variable switch_y
    variable gate_x
    variable enable_x
    variable drain_x
    variable source_def
    variable switch_def
    variable enables
    variable drains

    set dummy [expr {$enable eq "dummy"}]
    set xs [expr {$x0 + $source_x}]
    set ys [expr {$y0 + $source_y}]
    set xw [expr {$x0 + $switch_x}]
    set yw [expr {$y0 + $switch_y}]
    set xg [expr {$x0 + $gate_x}]
    set xe [expr {$x0 + $enable_x}]
    set xd [expr {$x0 + $drain_x}]
    set vias {}

    # devices
    place $source_def $xs $ys
    place $switch_def $xw $yw

    # source gate strap and contact
    set strap_y [expr {$ys + 2.08}]
    rect polysilicon [expr {$xs - 1.145}] $strap_y [expr {$xs + 1.145}] [expr {$strap_y + 0.33}]
    set cy [expr {$strap_y + 0.195}]
    rect locali [expr {$xg - 0.165}] [expr {$cy - 0.085}] [expr {$xg + 0.165}] [expr {$cy + 0.085}]
    rect polycont [expr {$xg - 0.085}] [expr {$cy - 0.085}] [expr {$xg + 0.085}] [expr {$cy + 0.085}]
    rect metal1 [expr {$xg - 0.145}] [expr {$cy - 0.115}] [expr {$xg + 0.145}] [expr {$cy + 0.115}]
    rect mcon [expr {$xg - 0.085}] [expr {$cy - 0.085}] [expr {$xg + 0.085}] [expr {$cy + 0.085}]
    set low [lindex [reach {iref vss} $y0] 0]
    rect metal1 [expr {$xg - 0.13}] $low [expr {$xg + 0.13}] [expr {$cy + 0.115}]

    # source fingers down to the tap rail
    foreach side {-1 1} {
        set x [expr {$xs + 1.29 * $side}]
        rect metal1 [expr {$x - 0.115}] [expr {$y0 + 0.05}] [expr {$x + 0.115}] [expr {$ys + 2.0}]
        via1 $x [track_y vss $y0]
    }

    # mid node: source drain up and over to the switch source
    set top [expr {$y0 + 5.15}]
    rect metal1 [expr {$xs - 0.115}] [expr {$ys + 2.0}] [expr {$xs + 0.115}] $top
    rect metal1 [expr {$xw - 0.335}] [expr {$yw + 1.155}] [expr {$xw - 0.105}] $top
    rect metal1 [expr {$xs - 0.115}] [expr {$top - 0.3}] [expr {$xw - 0.105}] $top

    # switch drain up past the output tracks
    set high [lindex [reach [list {*}$drains vss] $y0] 1]
    rect metal1 [expr {$xw + 0.105}] [expr {$yw + 1.155}] [expr {$xw + 0.335}] $high

    # switch gate over to its enable stub
    rect metal1 [expr {$xw - 0.145}] [expr {$yw - 1.235}] [expr {$xe + 0.13}] [expr {$yw - 1.005}]
    set high [lindex [reach [list {*}$enables vss] $y0] 1]
    rect metal1 [expr {$xe - 0.13}] [expr {$yw - 1.235}] [expr {$xe + 0.13}] $high

    # one via per terminal, on the track that the entry names
    if {$dummy} {
        foreach x [list $xg $xs $xd $xe] {
            via1 $x [track_y vss $y0]
        }
    } else {
        via1 $xg [track_y iref $y0]
        via1 $xd [track_y $drain $y0]
        via1 $xe [track_y $enable $y0]
        lappend vias iref $xg $drain $xd $enable $xe
    }
    return $vias
}

proc cauxo_dac::draw {} {
    variable order
    variable enables
    variable drains
    variable bus_column
    variable pitch_x
    variable pitch_y
    variable array_x
    variable ring
    variable track_width
    variable slot_x
    variable source_def
    variable switch_def

    # A cell file of the same name on disk must not be read in, so the cell is created first.
    cellname create cauxo_core_dac
    load cauxo_core_dac
    set source_def [device_def cauxo_dac_source {w 4 l 1 nf 2 guard 0 topc 0 botc 0}]
    set switch_def [device_def cauxo_dac_switch {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}]

    set rows [llength $order]
    set columns [llength [lindex $order 0]]
    set width [expr {$array_x + $columns * $pitch_x + 0.05 + $ring}]
    set height [expr {$rows * $pitch_y + $ring}]
    set bus_x [dict create tail [expr {$array_x + $columns / 2 * $pitch_x}]]
    dict for {net column} $bus_column {
        dict set bus_x $net [expr {$array_x + $column * $pitch_x + $slot_x}]
    }

    # tap ring, and one tap rail under every unit row
    tap 0 0 $ring $height
    tap [expr {$width - $ring}] 0 $width $height
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        tap 0 $y $width [expr {$y + $ring}] [expr {$ring + 0.1}]
    }

    # units, bottom row first
    set bus_rows [dict create]
    set half [expr {$track_width / 2.0}]
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {$row * $pitch_y}]
        set entries [lindex $order [expr {$rows - 1 - $row}]]
        if {[llength $entries] != $columns} {
            error "cauxo_dac: row [expr {$rows - 1 - $row}] has [llength $entries] entries"
        }
        set row_vias [dict create]
        for {set column 0} {$column < $columns} {incr column} {
            set entry [lindex $entries $column]
            if {$entry eq "dummy"} {
                set enable dummy
                set drain vss
            } else {
                lassign [split $entry /] enable drain
                if {$enable ni $enables || $drain ni $drains} {
                    error "cauxo_dac: bad entry $entry"
                }
            }
            set x0 [expr {$array_x + $column * $pitch_x}]
            foreach {net x} [unit $x0 $y0 $enable $drain] {
                dict lappend row_vias $net $x
            }
        }

        # vss track across the row, the others from the bus to the farthest via
        set ty [track_y vss $y0]
        rect metal2 0 [expr {$ty - $half}] $width [expr {$ty + $half}]
        dict for {net xs} $row_vias {
            set x [dict get $bus_x $net]
            lappend xs $x
            set ty [track_y $net $y0]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.34}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.34}]
            rect metal2 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
            via2 $x $ty
            dict lappend bus_rows $net $ty
        }
    }

    # met3 buses, tail up to a stub at the top edge and the rest down to stubs at the bottom.
    # A net that no unit takes still gets its stub, so the port stays.
    set ports {}
    dict for {net x} $bus_x {
        set ys {}
        if {[dict exists $bus_rows $net]} {
            set ys [dict get $bus_rows $net]
        }
        if {$net eq "tail"} {
            lappend ys [expr {$height - 1.0}]
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
            set y2 [expr {$height - 0.175}]
            set stub [list [expr {$height - 0.6}] $height]
            set stub_via [expr {$height - 0.34}]
        } else {
            lappend ys 1.0
            set y1 0.175
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
            set stub {0 0.6}
            set stub_via 0.34
        }
        rect metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
        via2 $x $stub_via
        lappend ports $net [list $x {*}$stub]
    }

    # vss stub on the bottom rail, between iref and vdd
    set x [expr {$array_x + $pitch_x}]
    via1 $x 0.205
    lappend ports vss [list $x 0 0.6]

    # port stubs and labels
    foreach {net place} $ports {
        lassign $place x y1 y2
        rect metal2 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
        label $net c metal2
    }
    select clear
}

proc cauxo_draw_dac {} {
    set saved_snap [snap]
    snap internal
    cauxo_dac::draw
    snap $saved_snap
    return
}
