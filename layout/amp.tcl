# cauxo_core_amp: input pair, mirror load and vcm decoupling of cauxo_core

# The cell is as wide as the 2 x 2 MIM array. A generated MIM piece of
# width w is w + 1.86 um wide on met3, and the array puts 1.2 um between
# columns.
namespace eval cauxo_amp {
    variable mim_side 20.45
    variable width [expr {2 * ($mim_side + 1.86) + 1.2}]
    variable pitch 0.79
}

proc cauxo_amp::paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Generated devices keep their own origin at the gate centre, so we place
# them by that point and not by the bounding box that gencell uses.
proc cauxo_amp::device {generator name parameters x y} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    getcell $definition child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc cauxo_amp::mos {generator width length fingers} {
    set p [sky130::${generator}_defaults]
    dict set p w $width
    dict set p l $length
    dict set p nf $fingers
    dict set p guard 0
    dict set p botc 0
    return $p
}

# Tap ring of width 0.41 with contacts, li and met1 on every side
proc cauxo_amp::ring {tap contact x1 y1 x2 y2} {
    set t 0.41
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $t}] h] \
        [list $x1 [expr {$y2 - $t}] $x2 $y2 h] \
        [list $x1 $y1 [expr {$x1 + $t}] $y2 v] \
        [list [expr {$x2 - $t}] $y1 $x2 $y2 v]]
    foreach side $sides {
        lassign $side a b c d direction
        paint_box $tap $a $b $c $d
        paint_box li $a $b $c $d
        paint_box m1 $a $b $c $d
    }

    # Side contacts stop short of the corners so that no cut arrays meet.
    foreach side $sides {
        lassign $side a b c d direction
        if {$direction eq "h"} {
            set a [expr {$x1 + $t + 0.2}]
            set c [expr {$x2 - $t - 0.2}]
            set b [expr {$b + 0.12}]
            set d [expr {$d - 0.12}]
        } else {
            set a [expr {$a + 0.12}]
            set c [expr {$c - 0.12}]
            set b [expr {$b + 0.12}]
            set d [expr {$d - 0.12}]
        }
        paint_box $contact $a $b $c $d
        paint_box mcon $a $b $c $d
    }
}

# Via1 where a met2 strap crosses a vertical met1 strip at x
proc cauxo_amp::strap_via {x y1 y2} {
    paint_box m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    paint_box via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

proc cauxo_amp::pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc cauxo_draw_amp {} {
    set W $cauxo_amp::width
    set p $cauxo_amp::pitch

    cellname create cauxo_core_amp
    load cauxo_core_amp

    # Input pair
    # One 16-finger device, wired finger pair by finger pair as
    # A B B A A B B A (A = M1, gate vcm; B = M2, gate xin). Strips 0, 2 .. 16
    # are the shared tail, odd strips the drains.
    set px [expr {$W / 2.0}]
    set py 13.955
    set pair [cauxo_amp::mos sky130_fd_pr__nfet_01v8_lvt 25 0.5 16]
    cauxo_amp::device sky130_fd_pr__nfet_01v8_lvt pair $pair $px $py
    set dummy [cauxo_amp::mos sky130_fd_pr__nfet_01v8_lvt 25 0.5 1]
    cauxo_amp::device sky130_fd_pr__nfet_01v8_lvt pair_dummy_left $dummy [expr {$px - 7.275}] $py
    cauxo_amp::device sky130_fd_pr__nfet_01v8_lvt pair_dummy_right $dummy [expr {$px + 7.275}] $py

    # Offsets from the generator's drawing of a 25/0.5 finger without a
    # bottom gate contact
    set diff_bottom [expr {$py - 12.655}]
    set pad_bottom [expr {$py + 12.505}]
    set pad_top [expr {$py + 12.735}]
    for {set k 0} {$k <= 16} {incr k} {
        set strip($k) [expr {$px - 6.32 + $k * $p}]
    }
    for {set j 0} {$j < 16} {incr j} {
        set pad($j) [expr {$px - 5.925 + $j * $p}]
    }

    # Substrate ring, its bottom side inside the vss rail
    cauxo_amp::ring psd psc [expr {$px - 8.625}] 0.2 [expr {$px + 8.625}] 28.71
    cauxo_amp::paint_box m1 0 0 $W 0.8

    # Pair dummies to the ring
    cauxo_amp::paint_box m1 [expr {$px - 8.215}] $diff_bottom [expr {$px - 6.765}] $pad_top
    cauxo_amp::paint_box m1 [expr {$px + 6.765}] $diff_bottom [expr {$px + 8.215}] $pad_top

    # Gate bars, one per run of same-side fingers
    set bar_top 26.95
    foreach {first last} {0 1 2 5 6 9 10 13 14 15} {
        cauxo_amp::paint_box m1 [expr {$pad($first) - 0.23}] $pad_bottom \
            [expr {$pad($last) + 0.23}] $bar_top
    }

    # vcm strap over the bars, xin strap above it and away from the drains
    set strap_left [expr {$px - 6.6}]
    set strap_right [expr {$px + 6.6}]
    cauxo_amp::paint_box m2 $strap_left $pad_bottom $W $bar_top
    cauxo_amp::paint_box m2 0 27.35 $strap_right 27.85
    foreach k {1 7 9 15} {
        cauxo_amp::paint_box via1 [expr {$strip($k) - 0.13}] 26.575 [expr {$strip($k) + 0.13}] 26.835
    }
    foreach k {3 5 11 13} {
        cauxo_amp::paint_box m1 [expr {$strip($k) - 0.16}] $pad_bottom [expr {$strip($k) + 0.16}] 27.85
        cauxo_amp::paint_box via1 [expr {$strip($k) - 0.13}] 27.47 [expr {$strip($k) + 0.13}] 27.73
    }

    # Tail straps and the spine down to the bottom edge
    set tail_straps {1.6 2.6 4.0 5.0 6.4 7.4 8.8 9.8 11.2 12.2}
    foreach {y1 y2} $tail_straps {
        cauxo_amp::paint_box m2 $strap_left $y1 $strap_right $y2
        for {set k 0} {$k <= 16} {incr k 2} {
            cauxo_amp::strap_via $strip($k) $y1 $y2
        }
    }
    cauxo_amp::paint_box m2 [expr {$px - 0.5}] 0 [expr {$px + 0.5}] 12.2

    # Mirror load
    # Strips n1, vdd, xout, vdd, n1 under gates A B B A (A = M3, B = M4), every gate on n1
    set mx [expr {$px + 13.19}]
    set my 16.48
    set mirror [cauxo_amp::mos sky130_fd_pr__pfet_01v8_lvt 20 0.5 4]
    cauxo_amp::device sky130_fd_pr__pfet_01v8_lvt mirror $mirror $mx $my
    set dummy [cauxo_amp::mos sky130_fd_pr__pfet_01v8_lvt 20 0.5 1]
    cauxo_amp::device sky130_fd_pr__pfet_01v8_lvt mirror_dummy_left $dummy [expr {$mx - 2.535}] $my
    cauxo_amp::device sky130_fd_pr__pfet_01v8_lvt mirror_dummy_right $dummy [expr {$mx + 2.535}] $my
    for {set k 0} {$k <= 4} {incr k} {
        set mstrip($k) [expr {$mx - 1.58 + $k * $p}]
    }
    # Offsets for a 20/0.5 finger
    set mdiff_bottom [expr {$my - 10.18}]
    set mdiff_top [expr {$my + 9.82}]
    set mpad_bottom [expr {$my + 10.025}]
    set mpad_top [expr {$my + 10.255}]

    # N-well and its tap ring
    set ring_left [expr {$px + 9.305}]
    set ring_right [expr {$px + 17.075}]
    cauxo_amp::paint_box nwell [expr {$ring_left - 0.18}] 5.18 [expr {$ring_right + 0.18}] 28.89
    cauxo_amp::ring nsd nsc $ring_left 5.36 $ring_right 28.71

    # Mirror dummies to the ring
    cauxo_amp::paint_box m1 [expr {$ring_left + 0.41}] $mdiff_bottom [expr {$mx - 2.025}] $mpad_top
    cauxo_amp::paint_box m1 [expr {$mx + 2.025}] $mdiff_bottom [expr {$ring_right - 0.41}] $mpad_top

    # Mirror gates to the outer drain strips
    cauxo_amp::paint_box m1 [expr {$mstrip(0) - 0.115}] $mpad_bottom [expr {$mstrip(4) + 0.115}] $bar_top
    foreach k {0 4} {
        cauxo_amp::paint_box m1 [expr {$mstrip($k) - 0.115}] [expr {$mdiff_top - 0.1}] \
            [expr {$mstrip($k) + 0.115}] $mpad_bottom
    }

    # Supply straps, tied to both ring sides
    foreach {y1 y2} {7.0 8.0 9.4 10.4 11.8 12.8} {
        cauxo_amp::paint_box m2 $ring_left $y1 $W $y2
        cauxo_amp::paint_box via1 [expr {$ring_left + 0.075}] [expr {$y1 + 0.05}] \
            [expr {$ring_left + 0.335}] [expr {$y2 - 0.05}]
        cauxo_amp::paint_box via1 [expr {$ring_right - 0.335}] [expr {$y1 + 0.05}] \
            [expr {$ring_right - 0.075}] [expr {$y2 - 0.05}]
        foreach k {1 3} {
            cauxo_amp::strap_via $mstrip($k) $y1 $y2
        }
    }

    # Drain straps, n1 and xout alternating, from the pair across the mirror
    set n1_end [expr {$mstrip(4) + 0.3}]
    foreach {net y1 y2} {n1 24.9 25.9 xout 22.9 23.9 n1 20.9 21.9 xout 18.9 19.9 n1 16.9 17.9 xout 14.9 15.9} {
        if {$net eq "n1"} {
            cauxo_amp::paint_box m2 $strap_left $y1 $n1_end $y2
            set pair_strips {1 7 9 15}
            set mirror_strips {0 4}
        } else {
            cauxo_amp::paint_box m2 $strap_left $y1 $W $y2
            set pair_strips {3 5 11 13}
            set mirror_strips {2}
        }
        foreach k $pair_strips {
            cauxo_amp::strap_via $strip($k) $y1 $y2
        }
        foreach k $mirror_strips {
            cauxo_amp::strap_via $mstrip($k) $y1 $y2
        }
    }

    # vcm decoupling
    # Four square pieces in one 2 x 2 array above the transistors and a fifth
    # in the free corner left of the pair, 2000 um2 in all. The bottom plates
    # are merged on met3 and the top plates joined by a met4 bar below the array.
    set side $cauxo_amp::mim_side
    set y0 30.3
    set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set mim w $side
    dict set mim l $side
    dict set mim nx 2
    dict set mim ny 2
    cauxo_amp::device sky130_fd_pr__cap_mim_m3_1 decap $mim $px [expr {$y0 + $side + 1.6}]
    cauxo_amp::paint_box m3 0 [expr {$y0 + 0.6}] $W [expr {$y0 + 2 * $side + 2.6}]

    # The fifth piece's met3 starts 1.2 um above the bottom edge, so met3 of
    # the cell below can run up to the boundary (capm.2b).
    set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set mim w 12.4
    dict set mim l 26.4
    cauxo_amp::device sky130_fd_pr__cap_mim_m3_1 decap_side $mim 7.13 14.6

    # Bottom plates to the ring
    cauxo_amp::paint_box m3 0 27.9 [expr {$px + 8.2}] [expr {$y0 + 1.0}]
    foreach x [list [expr {$px - 7.8}] [expr {$px - 3.9}] [expr {$px + 2.4}] [expr {$px + 6.3}]] {
        cauxo_amp::paint_box m2 $x 28.3 [expr {$x + 1.0}] 28.71
        cauxo_amp::paint_box via1 [expr {$x + 0.05}] 28.375 [expr {$x + 0.31}] 28.635
        cauxo_amp::paint_box via2 [expr {$x + 0.6}] 28.365 [expr {$x + 0.88}] 28.645
    }

    # Top plates to vcm
    # The array's top-plate connectors sit 0.73 um left of each column's
    # centre, because the generator centres a piece on its met3 and not on its
    # capm. The met3 landing of vcm must stay 1.34 um from any capm (capm.11).
    set column [expr {($side + 3.06) / 2.0}]
    foreach x [list [expr {$px - $column - 0.73}] [expr {$px + $column - 0.73}]] {
        cauxo_amp::paint_box m4 [expr {$x - 0.26}] 28.4 [expr {$x + 0.26}] $y0
    }
    cauxo_amp::paint_box m4 5.0 27.5 8.0 29.3
    cauxo_amp::paint_box m4 5.0 28.4 [expr {$W - 0.72}] 29.3
    cauxo_amp::paint_box m3 [expr {$W - 3.72}] 28.4 [expr {$W - 0.82}] 29.3
    cauxo_amp::paint_box via3 [expr {$W - 1.82}] 28.5 [expr {$W - 1.02}] 29.2
    cauxo_amp::paint_box m2 [expr {$W - 3.72}] $pad_bottom [expr {$W - 2.52}] 29.3
    cauxo_amp::paint_box via2 [expr {$W - 3.52}] 28.5 [expr {$W - 2.82}] 29.2

    # Ports
    cauxo_amp::pin vdd m2 [expr {$W - 0.5}] 11.8 $W 12.8 1
    cauxo_amp::pin vss m1 0 0 $W 0.8 2
    cauxo_amp::pin xin m2 0 27.35 0.5 27.85 3
    cauxo_amp::pin xout m2 [expr {$W - 0.5}] 22.9 $W 23.9 4
    cauxo_amp::pin vcm m2 [expr {$W - 0.5}] $pad_bottom $W $bar_top 5
    cauxo_amp::pin tail m2 [expr {$px - 0.5}] 0 [expr {$px + 0.5}] 0.5 6

    select clear
    box values 0 0 0 0
}
