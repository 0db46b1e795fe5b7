# Row stacks of generated devices, shared by the bias cell and the slicer

# The cell is a stack of device rows, channels and tap rails, bottom first. Every transistor is
# one generated finger. Its gate contact faces one channel and its source and drain strips the
# other, and each terminal runs straight in met1 to a met2 track of its net in that channel, or
# to the tap rail of its row's supply. Nets that meet in several channels are joined by met3
# columns.
#
# A block's script sets its cell name, rows, channels, links and ports in this namespace, then
# calls rows::write.
namespace eval rows {
    variable cell
    variable generators {
        n   sky130_fd_pr__nfet_01v8
        nl  sky130_fd_pr__nfet_01v8_lvt
        p   sky130_fd_pr__pfet_01v8
        pl  sky130_fd_pr__pfet_01v8_lvt
        ph  sky130_fd_pr__pfet_01v8_hvt
        res sky130_fd_pr__res_xhigh_po_0p35
    }

    variable track_pitch 0.46
    variable track_margin 0.32
    variable rail_height 0.48
    variable device_gap 0.3
    variable edge 0.6
    variable link_pitch 0.64
}

# Painting

proc rows::grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rows::rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc rows::snapped {value} {
    return [expr {[grid $value] / 200.0}]
}

proc rows::via1 {x y} {
    set x [snapped $x]
    set y [snapped $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc rows::via2 {x y} {
    set x [snapped $x]
    set y [snapped $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap strip along x or y with li, met1 and contacts from skip to length - skip
proc rows::tap {type x1 y1 x2 y2 {skip 0}} {
    rect ${type}diff $x1 $y1 $x2 $y2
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
        set contact [expr {$i % 2 ? "mcon" : "${type}diffcont"}]
        if {$along_x} {
            set cx [expr {$x1 + $along}]
            set cy $middle
        } else {
            set cx $middle
            set cy [expr {$y1 + $along}]
        }
        set cx [expr {[grid $cx] / 200.0}]
        set cy [expr {[grid $cy] / 200.0}]
        rect $contact [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    }
}

# Devices

# One definition for each kind, size and gate side, kept for getcell
proc rows::device_def {kind w l contact} {
    variable generators
    variable definitions
    set key [list $kind $w $l $contact]
    if {[info exists definitions($key)]} {
        return $definitions($key)
    }
    set generator [dict get $generators $kind]
    set p [sky130::${generator}_defaults]
    dict set p l $l
    dict set p guard 0
    if {$kind ne "res"} {
        dict set p w $w
        dict set p nf 1
        dict set p topc [expr {$contact eq "up"}]
        dict set p botc [expr {$contact eq "down"}]
    }
    box values 0 0 0 0
    magic::gencell sky130::$generator device_[array size definitions] {*}$p
    select cell device_[array size definitions]
    set definition [instance list celldef]
    delete
    set definitions($key) $definition
    return $definition
}

# Half width in x of a device, from its gate centre to the edge of its diffusion or body
proc rows::half_width {kind l} {
    if {$kind eq "res"} {
        return 6.66
    }
    return [expr {$l / 2.0 + 0.29}]
}

# Offset of the gate pad's centre from the gate centre
proc rows::pad_offset {kind w} {
    if {[string index $kind 0] eq "p"} {
        return [expr {$w / 2.0 + 0.32}]
    }
    return [expr {$w / 2.0 + 0.275}]
}

# With a gate contact on one side only, the generator's origin sits this far from the gate
# centre towards the contact.
proc rows::origin_shift {kind} {
    return [expr {[string index $kind 0] eq "p" ? 0.18 : 0.155}]
}

proc rows::is_dummy {entry supply} {
    lassign $entry name kind w l left gate right
    return [expr {$left eq $supply && $gate eq $supply && $right eq $supply}]
}

# Drawing

proc rows::supply {type} {
    return [expr {[string index $type 0] eq "p" ? "vdd" : "vss"}]
}

# x of every device of a row from its left end, and the row's anchor
proc rows::row_layout {entries anchor} {
    variable device_gap
    set x 0
    set places {}
    set first 1
    foreach entry $entries {
        lassign $entry name kind w l
        if {$name eq "gap"} {
            set x [expr {$x + $kind}]
            continue
        }
        set half [half_width $kind $l]
        if {!$first} {
            set x [expr {$x + $device_gap}]
        }
        set first 0
        dict set places $name [expr {$x + $half}]
        set x [expr {$x + 2 * $half}]
    }
    if {$anchor eq ""} {
        set middle [expr {$x / 2.0}]
    } else {
        set middle [expr {([dict get $places [lindex $anchor 0]] + [dict get $places [lindex $anchor 1]]) / 2.0}]
    }
    return [list $places $x $middle]
}

proc rows::draw {} {
    variable cell
    variable stack
    variable links
    variable ports
    variable well_channel
    variable tap_columns
    variable probes
    variable track_pitch
    variable track_margin
    variable rail_height
    variable edge
    variable link_pitch

    cellname create $cell
    load $cell

    # Width from the widest row about its anchor
    set reach 0
    foreach element $stack {
        if {[lindex $element 0] ne "row"} continue
        lassign $element - name type side anchor entries
        lassign [row_layout $entries $anchor] places length middle
        set reach [expr {max($reach, $middle, $length - $middle)}]
        set layout($name) [list $places $middle]
    }
    set width [expr {[grid [expr {2 * ($reach + $edge)}]] / 200.0}]
    set centre [expr {$width / 2.0}]

    # Heights, bottom first
    set y 0
    set index 0
    foreach element $stack {
        set kind [lindex $element 0]
        set name [lindex $element 1]
        set position($name) $index
        set names($index) $name
        incr index
        if {$kind eq "rail"} {
            set bottom($name) $y
            set y [expr {$y + $rail_height}]
            if {$index == [llength $stack]} {
                set y [expr {$y + 0.2}]
            }
        } elseif {$kind eq "channel"} {
            set tracks [lindex $element 2]
            set bottom($name) $y
            set count [llength $tracks]
            for {set i 0} {$i < $count} {incr i} {
                foreach net [lindex $tracks $i] {
                    set track($name,$net) [expr {$y + $track_margin + $i * $track_pitch}]
                }
            }
            set y [expr {$y + 2 * $track_margin + max(0, $count - 1) * $track_pitch}]
        } else {
            lassign $element - name type side anchor entries
            set supply [supply $type]
            set gate_reach 0
            set strip_reach 0
            foreach entry $entries {
                lassign $entry device dkind w l
                if {$device eq "gap"} continue
                if {$dkind eq "res"} {
                    set gate_reach [expr {max($gate_reach, 0.64)}]
                    set strip_reach [expr {max($strip_reach, 0.64)}]
                    continue
                }
                set pad [expr {[pad_offset $dkind $w] + 0.115}]
                set gate_reach [expr {max($gate_reach, $pad)}]
                if {[is_dummy $entry $supply]} {
                    set strip_reach [expr {max($strip_reach, $pad)}]
                } else {
                    set strip_reach [expr {max($strip_reach, $w / 2.0)}]
                }
            }
            set lower [expr {$side eq "up" ? $strip_reach : $gate_reach}]
            set upper [expr {$side eq "up" ? $gate_reach : $strip_reach}]
            set row_y($name) [expr {[grid [expr {$y + $lower}]] / 200.0}]
            set bottom($name) $y
            set y [expr {$row_y($name) + $upper}]
        }
        set top($name) $y
    }
    set height [expr {[grid $y] / 200.0}]

    # Devices and their terminals
    # A terminal is kept as net, x, the stub's start, direction and the channel it ends in.
    set terminals {}
    set dummies {}
    set wells {}
    foreach element $stack {
        if {[lindex $element 0] ne "row"} continue
        lassign $element - name type side anchor entries
        lassign $layout($name) places middle
        set supply [supply $type]
        set yc $row_y($name)
        set strip_direction [expr {$side eq "up" ? -1 : 1}]
        set gate_direction [expr {-$strip_direction}]
        set strip_channel $names([expr {$position($name) + $strip_direction}])
        set gate_channel $names([expr {$position($name) + $gate_direction}])
        foreach entry $entries {
            lassign $entry device dkind w l left gate right
            if {$device eq "gap"} continue
            set x [expr {$centre + [dict get $places $device] - $middle}]
            set x [expr {[grid $x] / 200.0}]
            set device_x($device) $x
            if {$dkind eq "res"} {
                set definition [device_def res $w $l {}]
                getcell $definition 90 child 0 0 parent [grid $x] [grid $yc]
                lappend terminals [list $left [expr {$x - 5.3725}] $yc $strip_direction $strip_channel]
                lappend terminals [list $right [expr {$x + 5.3725}] $yc $strip_direction $strip_channel]
                continue
            }
            set dummy [is_dummy $entry $supply]
            set contact [expr {$dummy ? ($strip_direction > 0 ? "up" : "down") : $side}]
            set definition [device_def $dkind $w $l $contact]
            set origin [expr {$yc + ($contact eq "up" ? 1 : -1) * [origin_shift $dkind]}]
            getcell $definition child 0 0 parent [grid $x] [grid $origin]
            if {[string index $dkind 0] eq "p"} {
                lappend wells [expr {$yc - $w / 2.0 - 0.5}] [expr {$yc + $w / 2.0 + 0.5}]
            }
            set strip [expr {$l / 2.0 + 0.145}]
            if {$dummy} {
                lappend dummies [list $x [expr {$l / 2.0 + 0.26}] [expr {$yc - $strip_direction * $w / 2.0}] \
                    $strip_direction $strip_channel]
                continue
            }
            lappend terminals [list $left [expr {$x - $strip}] $yc $strip_direction $strip_channel]
            lappend terminals [list $right [expr {$x + $strip}] $yc $strip_direction $strip_channel]
            set pad_y [expr {$yc + $gate_direction * [pad_offset $dkind $w]}]
            lappend terminals [list $gate $x $pad_y $gate_direction $gate_channel]
        }
    }

    # Stubs, each to its track or through its channel to the rail of its net beyond
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x y direction channel
        set x [snapped $x]
        set beyond ""
        catch {set beyond $names([expr {$position($channel) + $direction}])}
        if {![info exists track($channel,$net)]} {
            if {[lindex [lsearch -inline -index 1 $stack $beyond] 2] eq $net} {
                set end [expr {$direction > 0 ? $bottom($beyond) + 0.3 : $top($beyond) - 0.3}]
                rect metal1 [expr {$x - 0.13}] [expr {min($y, $end)}] [expr {$x + 0.13}] [expr {max($y, $end)}]
                lappend spans [list $channel $net $x $direction $bottom($channel) $top($channel)]
                continue
            }
            error "$cell: $net has no track in $channel"
        }
        set ty $track($channel,$net)
        set end [expr {$ty + $direction * 0.16}]
        rect metal1 [expr {$x - 0.13}] [expr {min($y, $end)}] [expr {$x + 0.13}] [expr {max($y, $end)}]
        via1 $x $ty
        lappend reach_x($channel,$net) $x
        if {$direction > 0} {
            lappend spans [list $channel $net $x $direction $bottom($channel) [expr {$ty + 0.16}]]
        } else {
            lappend spans [list $channel $net $x $direction [expr {$ty - 0.16}] $top($channel)]
        }
    }

    # Stubs meeting from both sides of a channel must clear each other.
    foreach a $spans {
        lassign $a channel net x direction y1 y2
        if {$direction < 0} continue
        foreach b $spans {
            lassign $b channel_b net_b x_b direction_b y1_b y2_b
            if {$channel_b ne $channel || $direction_b > 0 || $net_b eq $net} continue
            if {abs($x - $x_b) < 0.4 && $y1_b - $y2 < 0.1399} {
                error "$cell: $net and $net_b cross in $channel at x = $x"
            }
        }
    }

    # Dummies, drain, gate and source in one piece of met1 down or up to their rail
    foreach dummy $dummies {
        lassign $dummy x half y direction channel
        set beyond $names([expr {$position($channel) + $direction}])
        set end [expr {$direction > 0 ? $bottom($beyond) + 0.3 : $top($beyond) - 0.3}]
        rect metal1 [expr {$x - $half}] [expr {min($y, $end)}] [expr {$x + $half}] [expr {max($y, $end)}]
    }

    # met3 columns
    set columns {}
    foreach {net x} $links {
        set ys {}
        foreach element $stack {
            set channel [lindex $element 1]
            if {[info exists track($channel,$net)] && [info exists reach_x($channel,$net)]} {
                lappend ys $track($channel,$net)
                lappend reach_x($channel,$net) $x
                via2 $x $track($channel,$net)
            }
        }
        if {[llength $ys] < 2} {
            error "$cell: the column of $net meets [llength $ys] tracks"
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
        foreach column $columns {
            lassign $column other x_o y1_o y2_o
            if {abs($x - $x_o) < $link_pitch && $y1 < $y2_o + 0.3 && $y1_o < $y2 + 0.3} {
                error "$cell: the columns of $net and $other meet"
            }
        }
        lappend columns [list $net $x $y1 $y2]
        rect metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    }

    # Port ends of the tracks
    foreach {net place side} $ports {
        if {$side eq "left"} {
            lappend reach_x($place,$net) 0.2
        } elseif {$side eq "right"} {
            lappend reach_x($place,$net) [expr {$width - 0.2}]
        }
    }

    # met2 tracks
    set painted {}
    foreach key [array names reach_x] {
        lassign [split $key ,] channel net
        set x1 [expr {[tcl::mathfunc::min {*}$reach_x($key)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$reach_x($key)] + 0.2}]
        set ty $track($key)
        foreach other $painted {
            lassign $other net_o ty_o x1_o x2_o
            if {abs($ty - $ty_o) < 0.01 && $x1 < $x2_o + 0.14 && $x1_o < $x2 + 0.14} {
                error "$cell: $net and $net_o share a track in $channel"
            }
        }
        lappend painted [list $net $ty $x1 $x2]
        set track_x($key) [list $x1 $x2]
        rect metal2 $x1 [expr {$ty - 0.14}] $x2 [expr {$ty + 0.14}]
    }

    # Tap rails, and vss down both sides between the two substrate rails
    # The n-well must cover an n-tap by 0.18 um, so a vdd rail's tap stops short of the cell's
    # edges, and a rail at the top is made 0.2 um taller for it.
    foreach element $stack {
        lassign $element kind name net
        if {$kind ne "rail"} continue
        if {$net eq "vss"} {
            tap psub 0 $bottom($name) $width $top($name)
        } else {
            set tap_top [expr {abs($top($name) - $height) < 0.001 ? $height - 0.2 : $top($name)}]
            tap nsub 0.2 $bottom($name) [expr {$width - 0.2}] $tap_top
            rect metal1 0 [expr {$bottom($name) + 0.05}] $width [expr {$top($name) - 0.05}]
        }
    }
    foreach {type from to} $tap_columns {
        set y1 $bottom($from)
        set y2 $top($to)
        if {$type eq "metal1"} {
            rect metal1 0 $y1 0.3 $y2
            rect metal1 [expr {$width - 0.3}] $y1 $width $y2
            continue
        }
        tap $type 0 $y1 0.41 $y2 0.6
        tap $type [expr {$width - 0.41}] $y1 $width $y2 0.6
    }

    # N-well from the middle of its channel to the top
    set well_bottom [expr {($bottom($well_channel) + $top($well_channel)) / 2.0}]
    if {[llength $wells]} {
        set well_bottom [expr {min([tcl::mathfunc::min {*}$wells], $well_bottom)}]
    }
    rect nwell 0 $well_bottom $width $height

    # Ports
    set index 0
    foreach {net place side} $ports {
        incr index
        if {$side eq ""} {
            set y1 [expr {$bottom($place) + 0.05}]
            set y2 [expr {$top($place) - 0.05}]
            box values [grid 0] [grid $y1] [grid $width] [grid $y2]
            label $net c metal1
        } else {
            set ty $track($place,$net)
            set x1 [expr {$side eq "left" ? 0 : $width - 0.5}]
            box values [grid $x1] [grid [expr {$ty - 0.14}]] [grid [expr {$x1 + 0.5}]] [grid [expr {$ty + 0.14}]]
            label $net c metal2
        }
        port make $index
        puts "$cell: pin $net [expr {[lindex [box values] 0] / 200.0}] [expr {[lindex [box values] 1] / 200.0}] [expr {[lindex [box values] 2] / 200.0}] [expr {[lindex [box values] 3] / 200.0}]"
    }

    foreach {net channel} $probes {
        lassign $track_x($channel,$net) x1 x2
        set ty $track($channel,$net)
        box values [grid $x1] [grid [expr {$ty - 0.14}]] [grid $x2] [grid [expr {$ty + 0.14}]]
        label $net c metal2
    }

    select clear
    return [list $width $height]
}

proc rows::write {} {
    variable cell
    drc off
    snap internal
    lassign [draw] width height
    select top cell
    puts "$cell: $width x $height um"
    gds write $cell.gds
}
