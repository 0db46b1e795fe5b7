# cauxo_det: amplitude detector, written to cauxo_det.gds in the working folder

namespace eval det {
    # Drawn widths of the peak-detecting pair (um). Each side is four fingers of 1 um length,
    # so a finger is a quarter of the width.
    variable input_width 24
    variable reference_width 24

    # Vertical buses on met1. The left ones carry the mode logic between its two rows. Of the
    # right ones only the last four reach the PMOS array, which may therefore reach under the
    # others.
    variable left_buses {en bypass bypass_n on on_n above above_n rl_end}
    variable left_bus_x 0.6
    variable right_buses {sense hyst1 feed hold ib vss stage compare mirror vdd}
    variable right_bus_x 86.15
    variable bus_pitch 0.5

    # Channels: met2 tracks 0.28 wide on a 0.5 um pitch
    variable track_pitch 0.5
    variable track_half 0.14

    # MIM array, three columns by three rows of pieces, with 1.2 um between pieces.
    # Pieces: cc (xin to sense), ch (hold to vss), cf (compare to vss), top row first.
    variable mim_rows {
        {cc cc ch}
        {cc cc ch}
        {ch ch cf}
    }
    variable mim_sides {cc 27.5 ch 26 cf 28}
    variable mim_gap 1.2
    # The two bars of hold and compare pass under the bottom-plate straps of the pieces on
    # either side, so the gap above the bottom row is wider.
    variable mim_row_gap 2.0

    # Top plates come down through the column right of the array, hold, compare and sense
    # from left to right.
    variable landing_x {hold 91.6 compare 92.4 sense 93.2}
    variable right_edge 93.6

    variable defs [dict create]
    variable serial 0
    variable buses [dict create]
    variable pins [dict create]
}

# Painting

proc det::g {value} {
    return [expr {round($value * 200.0)}]
}

proc det::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# via1 at the foot of a met1 drop on a horizontal met2 track
proc det::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a horizontal met1 gate pad
proc det::via1_flat {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc det::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc det::via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Tap strip of width 0.41 on vss (psubdiff) or vdd (nsubdiff), contacts along its length
proc det::tap {type x1 y1 x2 y2} {
    if {$type eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set along_x [expr {($x2 - $x1) > ($y2 - $y1)}]
    set length [expr {$along_x ? $x2 - $x1 : $y2 - $y1}]
    set count [expr {int(($length - 0.6) / 0.4)}]
    set start [expr {($length - 0.4 * ($count - 1)) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        if {$along_x} {
            set cx [expr {[g [expr {$x1 + $start + 0.4 * $i}]] / 200.0}]
            set cy [expr {($y1 + $y2) / 2.0}]
        } else {
            set cx [expr {($x1 + $x2) / 2.0}]
            set cy [expr {[g [expr {$y1 + $start + 0.4 * $i}]] / 200.0}]
        }
        rect $contact [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    }
}

# Tap strip with contacts to li only, joined to a ring at its ends
proc det::li_tap {type x1 y1 x2 y2} {
    if {$type eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set count [expr {int(($x2 - $x1 - 0.6) / 0.4)}]
    set start [expr {($x2 - $x1 - 0.4 * ($count - 1)) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set cx [expr {[g [expr {$x1 + $start + 0.4 * $i}]] / 200.0}]
        rect $contact [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    }
}

proc det::ring {type x1 y1 x2 y2} {
    set t 0.41
    tap $type $x1 $y1 $x2 [expr {$y1 + $t}]
    tap $type $x1 [expr {$y2 - $t}] $x2 $y2
    tap $type $x1 [expr {$y1 + $t}] [expr {$x1 + $t}] [expr {$y2 - $t}]
    tap $type [expr {$x2 - $t}] [expr {$y1 + $t}] $x2 [expr {$y2 - $t}]
}

# Devices

# One generated device, kept as a cell definition for getcell
proc det::device_def {generator params} {
    variable defs
    variable serial
    set key "$generator $params"
    if {[dict exists $defs $key]} {
        return [dict get $defs $key]
    }
    set p [sky130::${generator}_defaults]
    foreach {name value} $params {
        dict set p $name $value
    }
    incr serial
    box values 0 0 0 0
    magic::gencell sky130::$generator det_device_$serial {*}$p
    select cell det_device_$serial
    set def [instance list celldef]
    delete
    dict set defs $key $def
    return $def
}

# Generated devices keep their own origin at the gate centre, so we place them by that point.
proc det::place {def x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $def child 0 0 parent [g $x] [g $y]
}

# Offsets of the generator's MOS drawing with gate contacts on top, from its origin (um)
proc det::mos_shape {generator w l nf} {
    set pitch [expr {$l + 0.29}]
    if {[string match *pfet* $generator]} {
        set shift 0.18
        set pad 0.025
    } else {
        set shift 0.155
        set pad 0.005
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {($k - $nf / 2.0) * $pitch}]
    }
    set half_pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        set centre [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
        lappend pads [list [expr {$centre - $half_pad}] [expr {$centre + $half_pad}]]
    }
    set half [expr {$nf * $pitch / 2.0 + 0.145}]
    return [dict create strips $strips pads $pads half $half \
        diff_bottom [expr {-($w / 2.0 + $shift)}] diff_top [expr {$w / 2.0 - $shift}] \
        pad_bottom [expr {$w / 2.0 + $pad}] pad_top [expr {$w / 2.0 + $pad + 0.23}]]
}

proc det::mos_def {generator w l nf} {
    return [device_def $generator [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
}

# met1 from a strip's top to the end of its finger's gate pad, for diodes and dummies
proc det::bridge {shape x y finger strip} {
    set sx [expr {$x + [lindex [dict get $shape strips] $strip]}]
    lassign [lindex [dict get $shape pads] $finger] p1 p2
    set y1 [expr {$y + [dict get $shape diff_top] - 0.2}]
    set y2 [expr {$y + [dict get $shape pad_top]}]
    if {$strip == $finger} {
        rect metal1 [expr {$sx - 0.115}] $y1 [expr {$x + $p1 + 0.2}] $y2
    } else {
        rect metal1 [expr {$x + $p2 - 0.2}] $y1 [expr {$sx + 0.115}] $y2
    }
}

# Rows of single devices
#
# An item is a dict: kind mos (generator w l nf strips pads bridge), res (segments l ends) or
# tap (type). strips names the net of each strip ("-" for none), pads one net for all
# fingers (joined by a bar) or one net each, bridge a list of finger and strip pairs. Items
# sit left to right from x with their bottoms on one line. Strips and resistor ends drop to
# the channel below the row, gate pads rise to the channel above it.

proc det::item_extent {item} {
    switch [dict get $item kind] {
        mos {
            set shape [mos_shape [dict get $item generator] [dict get $item w] [dict get $item l] [dict get $item nf]]
            set half [dict get $shape half]
            return [list [expr {-$half}] $half [dict get $shape diff_bottom] [expr {[dict get $shape pad_top] + 0.05}]]
        }
        res {
            set n [dict get $item segments]
            set l [dict get $item l]
            set half [expr {($n - 1) / 2.0 * 0.83 + 0.64}]
            return [list [expr {-$half}] $half [expr {-($l / 2.0 + 1.54)}] [expr {$l / 2.0 + 1.81}]]
        }
        tap {
            return [list -0.205 0.205 0 [dict get $item height]]
        }
    }
}

# Places a row's items along x and returns them with their origins (x only)
proc det::row_layout {x items} {
    set placed {}
    foreach item $items {
        set gap 0.6
        if {[dict exists $item gap]} {
            set gap [dict get $item gap]
        }
        lassign [item_extent $item] x1 x2
        set x [expr {$x + $gap}]
        set origin [expr {$x - $x1}]
        set origin [expr {[g $origin] / 200.0}]
        dict set item x $origin
        lappend placed $item
        set x [expr {$origin + $x2}]
    }
    return [list $placed $x]
}

# Strip and pad connections of placed items, relative to the row's bottom line
proc det::row_connections {placed} {
    set drops {}
    set rises {}
    foreach item $placed {
        set x [dict get $item x]
        lassign [item_extent $item] x1 x2 bottom
        switch [dict get $item kind] {
            mos {
                set shape [mos_shape [dict get $item generator] [dict get $item w] [dict get $item l] [dict get $item nf]]
                set y [expr {-$bottom}]
                foreach net [dict get $item strips] sx [dict get $shape strips] {
                    if {$net ne "-"} {
                        lappend drops [list $net [expr {$x + $sx}] [expr {$y + [dict get $shape diff_bottom]}]]
                    }
                }
                set pads [dict get $item pads]
                set pad_top [expr {$y + [dict get $shape pad_top]}]
                if {[llength $pads] == 1} {
                    set first [lindex [dict get $shape pads] 0 0]
                    set last [lindex [dict get $shape pads] end 1]
                    if {$pads ne "-"} {
                        lappend rises [list $pads [expr {$x + ($first + $last) / 2.0}] $pad_top]
                    }
                } else {
                    foreach net $pads pad [dict get $shape pads] {
                        if {$net ne "-"} {
                            lassign $pad p1 p2
                            lappend rises [list $net [expr {$x + ($p1 + $p2) / 2.0}] $pad_top]
                        }
                    }
                }
            }
            res {
                set n [dict get $item segments]
                set l [dict get $item l]
                set y [expr {-$bottom}]
                lassign [dict get $item ends] first last
                foreach net [list $first $last] k [list 0 [expr {$n - 1}]] {
                    set sx [expr {$x + ($k - ($n - 1) / 2.0) * 0.83}]
                    lappend drops [list $net $sx [expr {$y - $l / 2.0 - 1.24}]]
                }
            }
            tap {
                lappend drops [list [dict get $item net] $x 0]
            }
        }
    }
    return [list $drops $rises]
}

# Draws the placed items with their bottoms on base
proc det::row_draw {placed base} {
    foreach item $placed {
        set x [dict get $item x]
        lassign [item_extent $item] x1 x2 bottom top
        set y [expr {$base - $bottom}]
        switch [dict get $item kind] {
            mos {
                set generator [dict get $item generator]
                set w [dict get $item w]
                set l [dict get $item l]
                set nf [dict get $item nf]
                set shape [mos_shape $generator $w $l $nf]
                place [mos_def $generator $w $l $nf] $x $y
                if {[llength [dict get $item pads]] == 1 && $nf > 1} {
                    set first [lindex [dict get $shape pads] 0 0]
                    set last [lindex [dict get $shape pads] end 1]
                    rect metal1 [expr {$x + $first}] [expr {$y + [dict get $shape pad_bottom]}] \
                        [expr {$x + $last}] [expr {$y + [dict get $shape pad_top]}]
                }
                if {[dict exists $item bridge]} {
                    foreach {finger strip} [dict get $item bridge] {
                        bridge $shape $x $y $finger $strip
                    }
                }
            }
            res {
                set n [dict get $item segments]
                set l [dict get $item l]
                set def [device_def sky130_fd_pr__res_xhigh_po_0p35 [list w 0.35 l $l nx $n snake 1 guard 0]]
                place $def $x $y
                # The snake's two ends are on li only, so they get contacts and met1.
                foreach k [list 0 [expr {$n - 1}]] {
                    set sx [expr {$x + ($k - ($n - 1) / 2.0) * 0.83}]
                    set bottom_end [expr {$y - $l / 2.0 - 1.34}]
                    rect metal1 [expr {$sx - 0.145}] [expr {$bottom_end + 0.05}] [expr {$sx + 0.145}] [expr {$bottom_end + 2.11}]
                    for {set c 0} {$c < 5} {incr c} {
                        set cy [expr {$bottom_end + 0.3 + 0.4 * $c}]
                        rect mcon [expr {$sx - 0.085}] [expr {$cy - 0.085}] [expr {$sx + 0.085}] [expr {$cy + 0.085}]
                    }
                }
            }
            tap {
                tap [dict get $item type] [expr {$x - 0.205}] $base [expr {$x + 0.205}] [expr {$base + $top}]
            }
        }
    }
}

# Channels

proc det::bus_x {net} {
    variable left_buses
    variable right_buses
    variable left_bus_x
    variable right_bus_x
    variable bus_pitch
    set i [lsearch -exact $left_buses $net]
    if {$i >= 0} {
        return [expr {$left_bus_x + $i * $bus_pitch}]
    }
    set i [lsearch -exact $right_buses $net]
    if {$i >= 0} {
        return [expr {$right_bus_x + $i * $bus_pitch}]
    }
    return ""
}

# A met2 track of net at y over the vias at xs, on to the net's bus and to any extra ends
proc det::track {net y xs {ends {}}} {
    variable buses
    variable track_half
    set reach $xs
    set bx [bus_x $net]
    if {$bx ne ""} {
        lappend reach $bx
        dict lappend buses $net $y
    }
    lappend reach {*}$ends
    set x1 [expr {[tcl::mathfunc::min {*}$reach] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach] + 0.25}]
    if {0 in $ends} {
        set x1 0
    }
    rect metal2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
}

# Channel of tracks from bottom: connections are {net x y_end}, joined by met1 from the track
# up (drops) or down (rises) to y_end. Nets that do not overlap share a slot. Returns the
# channel's top and the y of every net's track.
proc det::channel {bottom connections {ends {}}} {
    variable track_pitch
    set xs [dict create]
    foreach c $connections {
        lassign $c net x
        dict lappend xs $net $x
    }
    dict for {net extra} $ends {
        if {![dict exists $xs $net]} {
            dict set xs $net {}
        }
    }

    # intervals, packed into slots
    set intervals {}
    dict for {net list} $xs {
        set reach $list
        set bx [bus_x $net]
        if {$bx ne ""} { lappend reach $bx }
        if {[dict exists $ends $net]} { lappend reach {*}[dict get $ends $net] }
        set x1 [expr {[tcl::mathfunc::min {*}$reach] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$reach] + 0.3}]
        if {[dict exists $ends $net] && 0 in [dict get $ends $net]} { set x1 -1 }
        lappend intervals [list $net $x1 $x2]
    }
    set intervals [lsort -real -index 1 $intervals]
    set slot_end {}
    set slot_of [dict create]
    foreach interval $intervals {
        lassign $interval net x1 x2
        set chosen -1
        for {set k 0} {$k < [llength $slot_end]} {incr k} {
            if {[lindex $slot_end $k] + 0.3 < $x1} {
                set chosen $k
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $slot_end]
            lappend slot_end $x2
        } else {
            lset slot_end $chosen $x2
        }
        dict set slot_of $net $chosen
    }

    set ys [dict create]
    dict for {net k} $slot_of {
        set y [expr {$bottom + 0.3 + $k * $track_pitch}]
        dict set ys $net $y
        set extra {}
        if {[dict exists $ends $net]} { set extra [dict get $ends $net] }
        track $net $y [dict get $xs $net] $extra
    }
    set top [expr {$bottom + 0.3 + ([llength $slot_end] - 1) * $track_pitch + 0.3}]
    return [list $top $ys]
}

# met1 from each connection's track to its end, with the via
proc det::connect {connections ys} {
    foreach c $connections {
        lassign $c net x y_end
        set y [dict get $ys $net]
        via1 $x $y
        if {$y_end > $y} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y_end + 0.1}]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$y_end - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
}

# One row with its strip channel below and its pad channel above, from bottom. Returns the
# top of the pad channel and the track places of both channels.
proc det::band {x bottom items {strip_ends {}} {pad_ends {}}} {
    lassign [row_layout $x $items] placed right
    lassign [row_connections $placed] drops rises

    lassign [channel $bottom $drops $strip_ends] strip_top strip_ys
    set base [expr {$strip_top + 0.3}]
    row_draw $placed $base
    set lifted_drops [lmap c $drops {lassign $c net cx cy; list $net $cx [expr {$base + $cy}]}]
    connect $lifted_drops $strip_ys

    set top $base
    foreach item $placed {
        lassign [item_extent $item] x1 x2 item_bottom item_top
        set top [expr {max($top, $base - $item_bottom + $item_top)}]
    }
    set lifted_rises {}
    foreach c $rises {
        lassign $c net cx cy
        set item_y [expr {$base + $cy}]
        lappend lifted_rises [list $net $cx $item_y]
    }
    lassign [channel [expr {$top + 0.2}] $lifted_rises $pad_ends] pad_top pad_ys
    connect $lifted_rises $pad_ys
    return [list $pad_top $strip_ys $pad_ys $right [expr {$base}] $top]
}

proc det::mos_item {generator w l nf strips pads {bridge {}}} {
    set item [dict create kind mos generator $generator w $w l $l nf $nf strips $strips pads $pads]
    if {[llength $bridge] > 0} {
        dict set item bridge $bridge
    }
    return $item
}

# Unit NMOS array
#
# Eight rows of three two-finger 1/12 um devices. The end fingers of every row are dummies,
# the middle strip of every device is vss, and the other strips are the units' drains.
# Point-symmetric about the centre, but for the lone mk unit and the feed unit opposite it.
# d bias diode, t tail, f feed, k mk; bottom row first.
namespace eval det {
    variable nmos_order {
        {d t f d}
        {t d d f}
        {d f t d}
        {t d k d}
        {d f d t}
        {d t f d}
        {f d d t}
        {d f t d}
    }
    variable nmos_drain {t hold f feed k stage}
    variable nmos_pitch_y 3.1
    variable nmos_pitch_x 25.2
}

proc det::nmos_array {x0 y0} {
    variable nmos_order
    variable nmos_drain
    variable nmos_pitch_y
    variable nmos_pitch_x

    set generator sky130_fd_pr__nfet_01v8
    set shape [mos_shape $generator 1 12 2]
    set def [mos_def $generator 1 12 2]
    set half [dict get $shape half]
    set strips [dict get $shape strips]
    set pads [dict get $shape pads]

    set ring_x1 $x0
    set ring_y1 $y0
    set first_x [expr {$x0 + 0.41 + 0.6 + $half}]
    set first_y [expr {$y0 + 2.9}]
    set rows [llength $nmos_order]
    set ring_x2 [expr {$first_x + 2 * $nmos_pitch_x + $half + 0.6 + 0.41}]
    set ring_y2 [expr {$first_y + ($rows - 1) * $nmos_pitch_y + 1.4}]
    ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2
    set ring_left [expr {$ring_x1 + 0.205}]
    set ring_right [expr {$ring_x2 - 0.205}]

    set vss_ys {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$first_y + $row * $nmos_pitch_y}]
        set units [lindex $nmos_order $row]
        # slots: device, finger, unit
        set slots [list {0 0 dummy} [list 0 1 [lindex $units 0]] [list 1 0 [lindex $units 1]] \
            [list 1 1 [lindex $units 2]] [list 2 0 [lindex $units 3]] {2 1 dummy}]
        set vss_xs [list $ring_left $ring_right]
        set ib_xs {}
        set drains [dict create]
        for {set device 0} {$device < 3} {incr device} {
            set x [expr {$first_x + $device * $nmos_pitch_x}]
            place $def $x $y
            lappend vss_xs [expr {$x + [lindex $strips 1]}]
        }
        foreach slot $slots {
            lassign $slot device finger unit
            set x [expr {$first_x + $device * $nmos_pitch_x}]
            set strip [expr {$finger == 0 ? 0 : 2}]
            set sx [expr {$x + [lindex $strips $strip]}]
            lassign [lindex $pads $finger] p1 p2
            if {$unit eq "dummy"} {
                bridge $shape $x $y $finger $strip
                lappend vss_xs $sx
                continue
            }
            lappend ib_xs [expr {$x + ($p1 + $p2) / 2.0}]
            if {$unit eq "d"} {
                bridge $shape $x $y $finger $strip
            } else {
                dict lappend drains [dict get $nmos_drain $unit] $sx
            }
        }

        # vss over the diffusion, ib over the gate pads
        set vss_y [expr {$y - 0.155}]
        track vss $vss_y $vss_xs
        lappend vss_ys $vss_y
        foreach sx $vss_xs {
            via1 $sx $vss_y
        }
        set ib_y [expr {$y + 0.62}]
        track ib $ib_y $ib_xs
        foreach px $ib_xs {
            via1_flat $px $ib_y
        }

        # drains down to the channel under the row
        set level 0
        foreach net {hold feed stage} {
            incr level
            if {![dict exists $drains $net]} { continue }
            set ty [expr {$y - 0.655 - 0.35 - ($level - 1) * 0.5}]
            set xs [dict get $drains $net]
            track $net $ty $xs
            foreach sx $xs {
                via1 $sx $ty
                rect metal1 [expr {$sx - 0.13}] [expr {$ty - 0.16}] [expr {$sx + 0.13}] [expr {$y - 0.5}]
            }
        }
    }
    return [list $ring_x2 $ring_y2 $vss_ys $first_x]
}

# Unit PMOS array
#
# Eight rows of two two-finger 4/20 um lvt devices, dummies at both row ends. Strips run the
# full height of the diffusion and meet their tracks there, and every gate pad reaches its
# track by met1 over its own gate. An n-tap strip on li between rows keeps every p-diffusion
# within 15 um of a tap (LU.3), since the fingers are 20 um long. d diode, l load, s ms, x an
# inner dummy; bottom row first.
namespace eval det {
    variable pmos_order {
        {d l}
        {l d}
        {d l}
        {d s}
        {x l}
        {l d}
        {d l}
        {l d}
    }
    variable pmos_pitch_y 5.35
    variable pmos_pitch_x 41.6
    # tracks over the diffusion, from the row's origin
    variable pmos_tracks {mirror 1.3 compare 0.6 stage -0.1 vdd -0.8}
}

proc det::pmos_array {x0 y0} {
    variable pmos_order
    variable pmos_pitch_y
    variable pmos_pitch_x
    variable pmos_tracks

    set generator sky130_fd_pr__pfet_01v8_lvt
    set shape [mos_shape $generator 4 20 2]
    set def [mos_def $generator 4 20 2]
    set half [dict get $shape half]
    set strips [dict get $shape strips]
    set pads [dict get $shape pads]
    set rows [llength $pmos_order]

    set first_x [expr {$x0 + 0.41 + 0.6 + $half}]
    set first_y [expr {$y0 + 0.41 + 0.6 + 2.18}]
    set ring_x2 [expr {$first_x + $pmos_pitch_x + $half + 0.6 + 0.41}]
    set ring_y2 [expr {$first_y + ($rows - 1) * $pmos_pitch_y + 2.31 + 0.6 + 0.41}]
    ring n $x0 $y0 $ring_x2 $ring_y2
    set ring_left [expr {$x0 + 0.205}]
    set ring_right [expr {$ring_x2 - 0.205}]

    for {set row 0} {$row < $rows - 1} {incr row} {
        set y [expr {$first_y + $row * $pmos_pitch_y + 2.455}]
        li_tap n [expr {$x0 + 0.41}] $y [expr {$ring_x2 - 0.41}] [expr {$y + 0.41}]
    }

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$first_y + $row * $pmos_pitch_y}]
        lassign [lindex $pmos_order $row] left right
        set slots [list {0 0 dummy} [list 0 1 $left] [list 1 0 $right] {1 1 dummy}]
        set on_track [dict create vdd [list $ring_left $ring_right]]
        for {set device 0} {$device < 2} {incr device} {
            set x [expr {$first_x + $device * $pmos_pitch_x}]
            place $def $x $y
            dict lappend on_track vdd [expr {$x + [lindex $strips 1]}]
        }
        foreach slot $slots {
            lassign $slot device finger unit
            set x [expr {$first_x + $device * $pmos_pitch_x}]
            set strip [expr {$finger == 0 ? 0 : 2}]
            set sx [expr {$x + [lindex $strips $strip]}]
            lassign [lindex $pads $finger] p1 p2
            set pad_x [expr {$x + ($p1 + $p2) / 2.0}]
            switch $unit {
                dummy - x {
                    bridge $shape $x $y $finger $strip
                    dict lappend on_track vdd $sx
                }
                d {
                    bridge $shape $x $y $finger $strip
                    dict lappend on_track mirror $sx
                }
                l {
                    dict lappend on_track compare $sx
                    dict lappend gates mirror $pad_x
                }
                s {
                    dict lappend on_track stage $sx
                    dict lappend gates compare $pad_x
                }
            }
        }
        dict for {net xs} $on_track {
            set ty [expr {$y + [dict get $pmos_tracks $net]}]
            track $net $ty $xs
            foreach sx $xs {
                via1 $sx $ty
            }
        }
        if {[info exists gates]} {
            dict for {net xs} $gates {
                set ty [expr {$y + [dict get $pmos_tracks $net]}]
                track $net $ty $xs
                foreach px $xs {
                    via1 $px $ty
                    rect metal1 [expr {$px - 0.13}] [expr {$ty - 0.16}] [expr {$px + 0.13}] \
                        [expr {$y + [dict get $shape pad_top]}]
                }
            }
            unset gates
        }
    }
    return [list $ring_x2 $ring_y2]
}

# MIM array

proc det::mim_def {side} {
    return [device_def sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
}

# Draws the array with its lower-left corner at x0 y0 and returns the met4 bars' ends for the
# landings: net, x of the bar's right end, y of the bar.
proc det::mim_array {x0 y0} {
    variable mim_rows
    variable mim_sides
    variable mim_gap
    variable mim_row_gap
    variable landing_x

    # column widths and row heights on met3, bottom row first
    set rows [lreverse $mim_rows]
    set widths {0 0 0}
    set heights {}
    foreach row $rows {
        set height 0
        set c 0
        foreach piece $row {
            set side [dict get $mim_sides $piece]
            lset widths $c [expr {max([lindex $widths $c], $side + 1.86)}]
            set height [expr {max($height, $side + 0.4)}]
            incr c
        }
        lappend heights $height
    }
    set lefts {}
    set x $x0
    foreach width $widths {
        lappend lefts $x
        set x [expr {$x + $width + $mim_gap}]
    }
    set bottoms {}
    set y $y0
    foreach height $heights {
        lappend bottoms $y
        set y [expr {$y + $height + ([llength $bottoms] == 1 ? $mim_row_gap : $mim_gap)}]
    }
    set right [expr {[lindex $lefts end] + [lindex $widths end]}]
    set top [expr {[lindex $bottoms end] + [lindex $heights end]}]

    # pieces, centred in their cells, and each piece's top plate (met4) as x1 y1 x2 y2
    set plates [dict create]
    for {set r 0} {$r < 3} {incr r} {
        for {set c 0} {$c < 3} {incr c} {
            set piece [lindex $rows $r $c]
            set side [dict get $mim_sides $piece]
            set cx [expr {[lindex $lefts $c] + [lindex $widths $c] / 2.0}]
            set cy [expr {[lindex $bottoms $r] + [lindex $heights $r] / 2.0}]
            set cx [expr {[g $cx] / 200.0}]
            set cy [expr {[g $cy] / 200.0}]
            place [mim_def $side] $cx $cy
            set half [expr {$side / 2.0}]
            dict set plates $r,$c [list [expr {$cx - $half - 0.535}] [expr {$cy - $half + 0.195}] \
                [expr {$cx + $half - 0.925}] [expr {$cy + $half - 0.195}]]
        }
    }

    # bottom plates: xin over the upper left two by two, vss over the bottom row and the right column
    set xin_rect [list [lindex $lefts 0] [lindex $bottoms 1] \
        [expr {[lindex $lefts 1] + [lindex $widths 1]}] $top]
    rect metal3 {*}$xin_rect
    rect metal3 [lindex $lefts 0] [lindex $bottoms 0] $right [expr {[lindex $bottoms 0] + [lindex $heights 0]}]
    rect metal3 [lindex $lefts 2] [lindex $bottoms 0] $right $top

    # top plates
    # sense: each column's two pieces joined across the gap, both columns over the top
    set bar_half 0.2
    # bars reach 1 um into the plates they join
    set grip 1.0
    foreach c {0 1} {
        lassign [dict get $plates 1,$c] x1 y1 x2 y2
        set bx [expr {$x1 + 2.0}]
        rect metal4 $bx [expr {$y2 - $grip}] [expr {$bx + 1.0}] [expr {[lindex [dict get $plates 2,$c] 1] + $grip}]
        lassign [dict get $plates 2,$c] x1 y1 x2 y2
        rect metal4 $bx [expr {$y2 - $grip}] [expr {$bx + 1.0}] [expr {$top + 0.9}]
    }
    set sense_y [expr {$top + 0.7}]
    set sense_x2 [expr {[dict get $landing_x sense] + 0.2}]
    rect metal4 [expr {[lindex [dict get $plates 2,0] 0] + 2.0}] [expr {$sense_y - 0.2}] $sense_x2 [expr {$sense_y + 0.4}]

    # hold: the right column's two upper pieces, and the two bottom-left pieces over the gap
    # above them
    set gap_middle [expr {[lindex $bottoms 1] - $mim_row_gap / 2.0}]
    set hold_y [expr {$gap_middle + 0.35}]
    set compare_y [expr {$gap_middle - 0.35}]
    lassign [dict get $plates 1,2] x1 y1 x2 y2
    set bx [expr {$x1 + 2.0}]
    rect metal4 $bx [expr {$y2 - $grip}] [expr {$bx + 1.0}] [expr {[lindex [dict get $plates 2,2] 1] + $grip}]
    rect metal4 $bx [expr {$hold_y - $bar_half}] [expr {$bx + 1.0}] [expr {$y1 + $grip}]
    foreach c {0 1} {
        lassign [dict get $plates 0,$c] x1 y1 x2 y2
        set bx [expr {$x1 + 2.0}]
        rect metal4 $bx [expr {$y2 - $grip}] [expr {$bx + 1.0}] [expr {$hold_y + $bar_half}]
    }
    set hold_x2 [expr {[dict get $landing_x hold] + 0.2}]
    rect metal4 [expr {[lindex [dict get $plates 0,0] 0] + 2.0}] [expr {$hold_y - $bar_half}] \
        $hold_x2 [expr {$hold_y + $bar_half}]

    # compare: the bottom-right piece, out under the hold bar
    lassign [dict get $plates 0,2] x1 y1 x2 y2
    set bx [expr {$x1 + 6.0}]
    rect metal4 $bx [expr {$y2 - $grip}] [expr {$bx + 1.0}] [expr {$compare_y + $bar_half}]
    set compare_x2 [expr {[dict get $landing_x compare] + 0.2}]
    rect metal4 $bx [expr {$compare_y - $bar_half}] $compare_x2 [expr {$compare_y + $bar_half}]

    set column_gaps {}
    foreach c {1 2} {
        lappend column_gaps [expr {[lindex $lefts $c] - $mim_gap / 2.0}]
    }
    return [dict create right $right top [expr {$top + 1.2}] xin $xin_rect column_gaps $column_gaps \
        bars [dict create sense $sense_y hold $hold_y compare $compare_y] \
        vss_region [list [lindex $lefts 0] [lindex $bottoms 0] $right [expr {[lindex $bottoms 0] + [lindex $heights 0]}]]]
}

# Landing of a top plate: met4 line from its bar to the track, down to met2
proc det::landing {net track_y bar_y} {
    variable landing_x
    set x [dict get $landing_x $net]
    # Magic keeps via2 and via3 on the met3 plane, so the two sit apart on a met3 pad.
    set step [expr {$bar_y > $track_y ? 0.6 : -0.6}]
    set via3_y [expr {$track_y + $step}]
    rect metal4 [expr {$x - 0.2}] [expr {min($via3_y, $bar_y) - 0.2}] [expr {$x + 0.2}] [expr {max($via3_y, $bar_y) + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {min($track_y, $via3_y) - 0.2}] [expr {$x + 0.2}] [expr {max($track_y, $via3_y) + 0.2}]
    via3 $x $via3_y
    via2 $x $track_y
}

proc det::pin {net layer x1 y1 x2 y2} {
    variable pins
    dict set pins $net [list $layer $x1 $y1 $x2 $y2]
}

proc det::draw {} {
    variable input_width
    variable reference_width
    variable buses
    variable pins
    variable right_edge
    variable landing_x
    variable track_half

    cellname create cauxo_det
    load cauxo_det

    # unit NMOS array
    lassign [nmos_array 1.0 0.5] nmos_right nmos_top vss_ys
    set vss_y [lindex $vss_ys 0]
    track vss $vss_y {1.205} {0}
    pin vss metal2 0 [expr {$vss_y - $track_half}] 0.5 [expr {$vss_y + $track_half}]

    # hysteresis stack, four 0.55/20 um fingers in series
    set items [list \
        [dict create kind tap type p net vss height 1.0 gap 0.4] \
        [mos_item sky130_fd_pr__nfet_01v8 0.55 20 4 {hyst1 - - - vss} ib] \
        [dict create kind tap type p net vss height 1.0]]
    lassign [band 1.0 [expr {$nmos_top + 0.1}] $items {} {ib 0}] band_top strip_ys pad_ys
    set ib_y [dict get $pad_ys ib]
    pin ib metal2 0 [expr {$ib_y - $track_half}] 0.5 [expr {$ib_y + $track_half}]

    # pair, feed cascode, MC, the two resistors and the small NMOS
    # RB and RL are the generator's snakes, each one device as in the schematic. Separate
    # segments in series gave the poly model a false operating point at ss_cold, with RL's
    # inner nodes near -900 V. The bends add about 2 um to RB's extracted length and 3.4 um to
    # RL's, which the segment lengths make up for (59.87 and 134.99 um extracted).
    set input_finger [expr {$input_width / 4.0}]
    set reference_finger [expr {$reference_width / 4.0}]
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set dummy_width [expr {max($input_finger, $reference_finger)}]
    set pair_tap [dict create kind tap type p net vss height $dummy_width]
    set items [list \
        [dict merge $pair_tap {gap 4.6}] \
        [mos_item $n $dummy_width 1 1 {vss vss} - {0 0}] \
        [mos_item $n $input_finger 1 2 {hold xdrain hold} sense] \
        [mos_item $n $reference_finger 1 2 {hold compare hold} vref] \
        $pair_tap \
        [mos_item $n $reference_finger 1 2 {hold compare hold} vref] \
        [mos_item $n $input_finger 1 2 {hold xdrain hold} sense] \
        [mos_item $n $dummy_width 1 1 {vss vss} - {0 0}] \
        [mos_item $n 6 1 4 {feed mirror feed mirror feed} vref] \
        [mos_item $n 6 1 1 {xdrain vdd} on] \
        [dict create kind tap type p net vss height 2.0] \
        [dict create kind res segments 8 l 7.22 ends {sense vcm} gap 1.5] \
        [dict create kind res segments 18 l 7.31 ends {compare rl_end} gap 1.5] \
        [dict create kind tap type p net vss height 2.0 gap 1.5] \
        [mos_item $nl 1 0.15 1 {rl_end mirror} on] \
        [mos_item $nl 0.42 0.5 1 {compare hyst1} above_n] \
        [mos_item $n 0.42 0.5 1 {compare vss} on_n] \
        [mos_item $n 0.42 0.5 1 {ib vss} on_n] \
        [mos_item $n 0.5 0.15 1 {above vss} stage] \
        [mos_item $n 0.42 0.15 1 {above_n vss} above] \
        [mos_item $n 0.42 0.15 1 {on vss} on_n] \
        [mos_item $n 0.42 0.15 1 {on_n nand_mid} en] \
        [mos_item $n 0.42 0.15 1 {nand_mid vss} bypass_n] \
        [mos_item $n 0.42 0.15 1 {bypass_n vss} bypass] \
        [dict create kind tap type p net vss height 1.0]]
    set strip_ends [dict create vcm 0 above 0 hold [dict get $landing_x hold] \
        compare [dict get $landing_x compare] sense [dict get $landing_x sense]]
    set pad_ends [dict create vref 0 en 0 bypass 0]
    lassign [band 1.0 $band_top $items $strip_ends $pad_ends] band_top strip_ys pad_ys c_right c_base c_top
    foreach {net ys} [list vcm $strip_ys above $strip_ys vref $pad_ys en $pad_ys bypass $pad_ys] {
        set y [dict get $ys $net]
        pin $net metal2 0 [expr {$y - $track_half}] 0.5 [expr {$y + $track_half}]
    }
    set hold_label_y [dict get $strip_ys hold]
    set landings [dict create hold [dict get $strip_ys hold] compare [dict get $strip_ys compare] \
        sense [dict get $strip_ys sense]]

    # small PMOS, in the n-well of the array above
    set p sky130_fd_pr__pfet_01v8
    set items [list \
        [dict create kind tap type n net vdd height 1.0 gap 4.6] \
        [mos_item $p 0.42 0.15 1 {bypass_n vdd} bypass] \
        [mos_item $p 0.42 0.15 1 {on_n vdd} en] \
        [mos_item $p 0.42 0.15 1 {on_n vdd} bypass_n] \
        [mos_item $p 0.42 0.15 1 {on vdd} on_n] \
        [mos_item $p 0.42 0.15 1 {rl_end mirror} on_n] \
        [mos_item $p 1 0.15 1 {above vdd} stage] \
        [mos_item $p 0.42 0.15 1 {above_n vdd} above] \
        [mos_item $p 0.42 0.5 1 {mirror vdd} on] \
        [mos_item $p 0.42 0.5 1 {stage vdd} on] \
        [dict create kind tap type n net vdd height 1.0]]
    set well_bottom [expr {$band_top + 0.6}]
    lassign [band 1.0 [expr {$band_top + 0.3}] $items {vdd 0} {}] band_top strip_ys pad_ys d_right d_base d_top
    set vdd_y [dict get $strip_ys vdd]
    pin vdd metal2 0 [expr {$vdd_y - $track_half}] 0.5 [expr {$vdd_y + $track_half}]

    # unit PMOS array
    lassign [pmos_array 1.0 [expr {$band_top + 0.3}]] pmos_right pmos_top
    rect nwell 0.82 [expr {$d_base - 1.3}] [expr {$pmos_right + 0.18}] [expr {$pmos_top + 0.18}]

    # buses
    dict for {net ys} $buses {
        set x [bus_x $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.16}] [expr {$x + 0.15}] [expr {$y2 + 0.16}]
        foreach y [lsort -unique -real $ys] {
            via1 $x $y
        }
    }

    # MIMs over the devices
    set mim [mim_array 0 0]
    dict for {net y} $landings {
        landing $net $y [dict get [dict get $mim bars] $net]
    }
    # vss bottom plates onto the array's vss tracks, in the gaps between the pieces, since no
    # via2 may sit under a top plate
    foreach y $vss_ys {
        foreach x [dict get $mim column_gaps] {
            via2 $x $y
        }
    }
    lassign [dict get $mim xin] x1 y1 x2 y2
    pin xin metal3 0 [expr {$y1 + 10}] 0.5 [expr {$y1 + 11}]

    # hold is probed by the benches
    box values [g 30] [g [expr {$hold_label_y - 0.1}]] [g 30.2] [g [expr {$hold_label_y + 0.1}]]
    label hold c metal2

    # ports in the schematic's order
    set index 0
    foreach net {vdd vss xin vcm vref ib en bypass above} {
        incr index
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        box values [g $x1] [g $y1] [g $x2] [g $y2]
        label $net c $layer
        port make $index
    }

    set height [expr {max([dict get $mim top], $pmos_top)}]
    return [list $right_edge $height]
}

drc off
snap internal
lassign [det::draw] width height
select top cell
puts "cauxo_det: [box width] x [box height] internal units"
gds write cauxo_det.gds
quit -noprompt
