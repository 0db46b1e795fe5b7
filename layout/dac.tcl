# Tail DAC of cauxo_core, drawn by cauxo_draw_dac into cell cauxo_core_dac

namespace eval cauxo_dac {
    # Unit order, top row first. An entry names the group whose track takes the unit's drain,
    # and a dummy has every terminal on vss. Every group is point-symmetric about the centre,
    # where the reference and fine units sit. t0 and the inner dummy take the one remaining
    # symmetric pair.
    variable order {
        {dummy  dummy  dummy  dummy  dummy  dummy  dummy  dummy}
        {dummy  t3     t4     t1     t4     t2     t4     dummy}
        {dummy  t4     t4     t3     t4     t3     dummy  dummy}
        {dummy  t3     t2     tref   tfine  t4     t4     dummy}
        {dummy  t4     t4     tfine  tfine  t2     t3     dummy}
        {dummy  t0     t3     t4     t3     t4     t4     dummy}
        {dummy  t4     t2     t4     t1     t4     t3     dummy}
        {dummy  dummy  dummy  dummy  dummy  dummy  dummy  dummy}
    }

    # Row tracks on met2, bottom first. iref is the top track, next to the source gate contacts
    # and the vss track.
    variable tracks {t4 t3 t2 t1 t0 tfine tref vss iref}
    variable groups {t0 t1 t2 t3 t4 tfine tref}

    # Column whose free slot carries each vertical met3 bus. The switch of each group sits in
    # the bank under its bus.
    variable bus_column {iref 0 tref 1 tfine 2 t0 3 t1 4 t2 5 t3 6 t4 7}

    # Switch bank, one group a column: enable, drain and the widths of its devices. Every group
    # keeps 2 um of 0.15 um switch for each 10 uA unit, as the reference does, so that every
    # unit sees the same drop.
    variable bank {
        tref  {vdd  iref {2}}
        tfine {fine iref {6}}
        t0    {d0   tail {2}}
        t1    {d1   tail {4}}
        t2    {d2   tail {8}}
        t3    {d3   tail {8 8}}
        t4    {d4   tail {8 8 8 8}}
    }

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
    variable gate_x 0.84
    variable slot_x 2.135

    # Switch bank under the array (um): the top of the gate pads, the two met2 lines across the
    # switches, the gate bars, the bank's tap row and the cell's bottom edge
    variable pad_y -10.5
    variable group_line_y -8.9
    variable drain_line_y -9.8
    variable bar_y {-11.3 -11.0}
    variable bank_tap_y {-12.2 -11.79}
    variable bottom -12.2
    variable switch_pitch 1.1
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

# One unit, an 8/1 source drawn as two fingers of 4/1 sharing the drain. The offsets follow the
# generator's layout of this device (finger columns at 0 and +-1.29 um), so they must be checked
# again if its size changes. Returns the via places on the row's tracks as a list of net and x.
proc cauxo_dac::unit {x0 y0 group} {
    variable source_x
    variable source_y
    variable gate_x
    variable source_def

    set xs [expr {$x0 + $source_x}]
    set ys [expr {$y0 + $source_y}]
    set xg [expr {$x0 + $gate_x}]

    place $source_def $xs $ys

    # gate strap and contact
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

    # gate and drain, each by one via onto its track
    if {$group eq "dummy"} {
        via1 $xg [track_y vss $y0]
        via1 $xs [track_y vss $y0]
        return {}
    }
    via1 $xg [track_y iref $y0]
    via1 $xs [track_y $group $y0]
    return [list iref $xg $group $xs]
}

# Switch bank under the array. Each group's switches sit under its bus: sources on the group's
# line, drains on the tail or iref line, gates on a bar with the enable's port stub below.
# Returns the port stubs as a list of net and x.
proc cauxo_dac::switches {bus_x} {
    variable bank
    variable pad_y
    variable group_line_y
    variable drain_line_y
    variable bar_y
    variable switch_pitch
    variable switch_defs
    variable track_width

    set half [expr {$track_width / 2.0}]
    lassign $bar_y bar_low bar_high
    set drain_xs [dict create]
    set stubs {}
    dict for {group entry} $bank {
        lassign $entry enable drain widths
        set xc [dict get $bus_x $group]
        set count [llength $widths]
        set source_xs {}
        set i 0
        foreach w $widths {
            # generator offsets: pad top at -w/2 - 0.005, stripes at -+0.22 um
            set xd [expr {$xc + ($i - ($count - 1) / 2.0) * $switch_pitch}]
            set yd [expr {$pad_y + $w / 2.0 + 0.005}]
            place [dict get $switch_defs $w] $xd $yd
            rect metal1 [expr {$xd - 0.145}] $bar_high [expr {$xd + 0.145}] [expr {$pad_y - 0.2}]
            lappend source_xs [expr {$xd - 0.22}]
            dict lappend drain_xs $drain [expr {$xd + 0.22}]
            incr i
        }

        # gate bar and the enable's stub
        set x1 [expr {min([lindex [lsort -real $source_xs] 0] + 0.075, $xc - 0.3)}]
        set x2 [expr {max([lindex [lsort -real $source_xs] end] + 0.365, $xc + 0.3)}]
        rect metal1 $x1 $bar_low $x2 $bar_high
        via1 $xc [expr {($bar_low + $bar_high) / 2.0}]
        lappend stubs $enable [list $xc [expr {($bar_low + $bar_high) / 2.0}]]

        # group line, from the bus to the sources
        set xs [list {*}$source_xs $xc]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$group_line_y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$group_line_y + $half}]
        foreach x $source_xs {
            via1 $x $group_line_y
        }
        via2 $xc $group_line_y
    }

    # tail and iref lines across the drains, each to its bus
    dict for {drain xs} $drain_xs {
        set x [dict get $bus_x $drain]
        lappend xs $x
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$drain_line_y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$drain_line_y + $half}]
        foreach x [lrange $xs 0 end-1] {
            via1 $x $drain_line_y
        }
        via2 [dict get $bus_x $drain] $drain_line_y
    }
    lappend stubs iref [list [dict get $bus_x iref] $drain_line_y]
    return $stubs
}

proc cauxo_dac::draw {} {
    variable order
    variable groups
    variable bank
    variable bus_column
    variable pitch_x
    variable pitch_y
    variable array_x
    variable ring
    variable track_width
    variable slot_x
    variable group_line_y
    variable drain_line_y
    variable bank_tap_y
    variable bottom
    variable source_def
    variable switch_defs

    # A cell file of the same name on disk must not be read in, so the cell is created first.
    cellname create cauxo_core_dac
    load cauxo_core_dac
    set source_def [device_def cauxo_dac_source {w 4 l 1 nf 2 guard 0 topc 0 botc 0}]
    set switch_defs [dict create]
    foreach w {2 4 6 8} {
        dict set switch_defs $w [device_def cauxo_dac_switch_$w [list w $w l 0.15 nf 1 guard 0 topc 0 botc 1]]
    }

    set rows [llength $order]
    set columns [llength [lindex $order 0]]
    set width [expr {$array_x + $columns * $pitch_x + 0.05 + $ring}]
    set height [expr {$rows * $pitch_y + $ring}]
    set bus_x [dict create tail [expr {$array_x + $columns / 2 * $pitch_x}]]
    dict for {net column} $bus_column {
        dict set bus_x $net [expr {$array_x + $column * $pitch_x + $slot_x}]
    }

    # tap ring round array and bank, one tap rail under every unit row, and the bank's own row
    lassign $bank_tap_y tap_y1 tap_y2
    tap 0 $bottom $ring $height
    tap [expr {$width - $ring}] $bottom $width $height
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        tap 0 $y $width [expr {$y + $ring}] [expr {$ring + 0.1}]
    }
    tap 0 $tap_y1 $width $tap_y2 [expr {$ring + 0.1}]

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
            set group [lindex $entries $column]
            if {$group ne "dummy" && $group ni $groups} {
                error "cauxo_dac: bad entry $group"
            }
            set x0 [expr {$array_x + $column * $pitch_x}]
            foreach {net x} [unit $x0 $y0 $group] {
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

    # met3 buses: every group's down to its line in the bank, iref down to the drain line, and
    # tail from the drain line up to a stub at the top edge
    dict for {net x} $bus_x {
        set ys {}
        if {[dict exists $bus_rows $net]} {
            set ys [dict get $bus_rows $net]
        }
        if {$net eq "tail"} {
            set y1 [expr {$drain_line_y - 0.25}]
            set y2 [expr {$height - 0.175}]
        } elseif {$net eq "iref"} {
            set y1 [expr {$drain_line_y - 0.25}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
        } else {
            set y1 [expr {$group_line_y - 0.25}]
            set y2 [expr {[tcl::mathfunc::max $group_line_y {*}$ys] + 0.165}]
        }
        rect metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    }
    set x [dict get $bus_x tail]
    via2 $x [expr {$height - 0.34}]
    set ports [list tail [list $x [expr {$height - 0.6}] $height]]

    # enable and iref stubs down to the bottom edge
    set stubs {}
    foreach {net place} [switches $bus_x] {
        lassign $place x y
        rect metal2 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] [expr {$y + 0.2}]
        lappend ports $net [list $x $bottom [expr {$bottom + 0.6}]]
        lappend stubs $net $x
    }

    # vss stub on the bank's tap row, between iref and the reference switch
    set x [expr {$array_x + $pitch_x}]
    via1 $x [expr {($tap_y1 + $tap_y2) / 2.0}]
    lappend ports vss [list $x $bottom [expr {$bottom + 0.6}]]
    lappend stubs vss $x

    # port stubs and labels
    foreach {net place} $ports {
        lassign $place x y1 y2
        rect metal2 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
        label $net c metal2
    }
    select clear
    return $stubs
}

# Draws the DAC and returns its stubs on the bottom edge as a list of net and x
proc cauxo_draw_dac {} {
    set saved_snap [snap]
    snap internal
    set stubs [cauxo_dac::draw]
    snap $saved_snap
    return $stubs
}
