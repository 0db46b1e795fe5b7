# cauxo_load: feedback resistor and load capacitors, written to cauxo_load.gds in the working folder

namespace eval cauxo_load {
    # MIM unit as the generator draws it (um): a 27.4 um top plate on 29.26 x 27.8 um of met3,
    # with the origin at the met3 centre. The top plate is 0.73 um left of the origin.
    # Extraction counts met4 over a top plate as coupling to its own bottom plate, 66 fF a unit
    # at full contact coverage, although the top plate screens it in silicon. That alone would
    # take C1 past its high corner, so the contacts cover only a 1.35 um strip down the middle
    # of the plate (5%). The strip adds well under 0.1 Ohm in series with each pin.
    variable mim_side 27.4
    variable contact_coverage 5
    variable pitch 29.26
    variable unit_height 27.8
    variable plate_x -0.73
    variable plate_edge 13.505

    # Top plates, left to right, bottom row first. The rows form a checkerboard, so C1 and C2
    # share one centroid, and each has four direct stubs and four that cross the other track.
    variable rows {
        {xout xin  xout xin  xout xin  xout xin}
        {xin  xout xin  xout xin  xout xin  xout}
    }

    # Channel between the rows (um, from its centre line). xin runs above the centre, xout
    # below. A stub for the far track stops short of the near one and jogs sideways on met4,
    # to the left from the top row and to the right from the bottom row, then drops to met3
    # under the near track. The half height keeps that met3 1.34 um from every top plate
    # (capm.11).
    variable half_channel 4.8
    variable track_inner 0.6
    variable track_outer 2.6
    variable stub_width 2.0
    variable stub_end 3.05
    variable jog 3.5
    variable cross_width 1.2
    variable cross_cut {3.15 3.47}
    variable cross_end 3.57

    # Rf: six xhigh_po segments turned to lie along the channel, numbered from the bottom.
    # Segments 1 to 4 run in series and 0 and 5 are dummies on vss.
    variable segment_pitch 0.83
    variable segment_first -2.075
    variable pad_ends {21.945 24.05}
    variable li_ends {21.92 24.08}
    variable ring_outer 2.9
}

proc cauxo_load::grid {value} {
    set internal [expr {round($value * 200.0)}]
    if {abs($value * 200.0 - $internal) > 1e-6} {
        error "cauxo_load: $value um is off the 5 nm grid"
    }
    return $internal
}

proc cauxo_load::rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc cauxo_load::pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc cauxo_load::port_index {net} {
    set index [lsearch -exact {vss xin xout} $net]
    if {$index < 0} {
        error "cauxo_load: $net is no port of the load"
    }
    return [expr {$index + 1}]
}

# One generated device, kept as a cell definition for getcell
proc cauxo_load::device_def {generator use parameters} {
    set p [sky130::${generator}_defaults]
    foreach {key value} $parameters {
        dict set p $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$generator $use {*}$p
    select cell $use
    set def [instance list celldef]
    delete
    return $def
}

proc cauxo_load::place {def x y {orientation 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $def $orientation child 0 0 parent [grid $x] [grid $y]
}

# met1 up to met3 or met4 at (x, y), each via one step further out along direction (-1 or 1)
# Metal is painted ahead of the vias, because paint over a via in Magic replaces it.
proc cauxo_load::stack {x y direction {top metal4}} {
    set x2 [expr {$x + 0.7 * $direction}]
    set x3 [expr {$x + 1.4 * $direction}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2 * $direction}] [expr {$y - 0.2}] \
        [expr {$x2 + 0.2 * $direction}] [expr {$y + 0.2}]
    rect metal3 [expr {$x2 - 0.3 * $direction}] [expr {$y - 0.3}] \
        [expr {$x3 + 0.3 * $direction}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x2 - 0.14}] [expr {$y - 0.14}] [expr {$x2 + 0.14}] [expr {$y + 0.14}]
    if {$top eq "metal4"} {
        rect via3 [expr {$x3 - 0.16}] [expr {$y - 0.16}] [expr {$x3 + 0.16}] [expr {$y + 0.16}]
    }
}

proc cauxo_load::draw {} {
    variable mim_side
    variable contact_coverage
    variable pitch
    variable unit_height
    variable plate_x
    variable plate_edge
    variable rows
    variable half_channel
    variable track_inner
    variable track_outer
    variable stub_width
    variable stub_end
    variable jog
    variable cross_width
    variable cross_cut
    variable cross_end
    variable segment_pitch
    variable segment_first
    variable pad_ends
    variable li_ends
    variable ring_outer

    cellname create cauxo_load
    load cauxo_load
    set mim_def [device_def sky130_fd_pr__cap_mim_m3_1 load_mim \
        [list w $mim_side l $mim_side nx 1 ny 1 ccov $contact_coverage]]
    set rf_def [device_def sky130_fd_pr__res_xhigh_po_0p35 load_rf {w 0.35 l 44 nx 6 guard 1}]

    set columns [llength [lindex $rows 0]]
    set width [expr {$columns * $pitch}]
    set channel_y [expr {$unit_height + $half_channel}]
    set height [expr {2 * ($unit_height + $half_channel)}]
    set row_y [list [expr {$unit_height / 2.0}] [expr {$height - $unit_height / 2.0}]]

    # MIM rows on one met3 sheet each, the bottom plates on vss
    foreach row {0 1} {
        set y [lindex $row_y $row]
        for {set column 0} {$column < $columns} {incr column} {
            place $mim_def [expr {($column + 0.5) * $pitch}] $y
        }
        rect metal3 0 [expr {$y - $unit_height / 2.0}] $width [expr {$y + $unit_height / 2.0}]
    }

    # xin and xout tracks along the channel
    set half_stub [expr {$stub_width / 2.0}]
    set track(xin) [list [expr {$channel_y + $track_inner}] [expr {$channel_y + $track_outer}]]
    set track(xout) [list [expr {$channel_y - $track_outer}] [expr {$channel_y - $track_inner}]]
    set reach(xin) {}
    set reach(xout) {}

    # Top-plate stubs
    foreach row {0 1} side {-1 1} near {xout xin} {
        set y [lindex $row_y $row]
        set plate [expr {$y - $side * ($plate_edge - 0.5)}]
        for {set column 0} {$column < $columns} {incr column} {
            set net [lindex $rows $row $column]
            set x [expr {($column + 0.5) * $pitch + $plate_x}]
            set x1 [expr {$x - $half_stub}]
            set x2 [expr {$x + $half_stub}]
            if {$net eq $near} {
                rect metal4 $x1 $plate $x2 [expr {$channel_y + $side * $track_outer}]
                lappend reach($net) $x1 $x2
                continue
            }
            set edge [expr {$channel_y + $side * $stub_end}]
            set cross_x [expr {$x - $side * $jog}]
            set cross_x1 [expr {$cross_x - $cross_width / 2.0}]
            set cross_x2 [expr {$cross_x + $cross_width / 2.0}]
            set far_middle [expr {$channel_y - $side * ($track_inner + $track_outer) / 2.0}]
            rect metal4 $x1 $plate $x2 $edge
            rect metal4 [expr {min($x1, $cross_x1)}] $edge [expr {max($x2, $cross_x2)}] \
                [expr {$edge + $side * 1.0}]
            rect metal3 $cross_x1 [expr {$channel_y + $side * $cross_end}] \
                $cross_x2 [expr {$far_middle - $side * 0.26}]
            lassign $cross_cut cut1 cut2
            rect via3 [expr {$cross_x1 + 0.1}] [expr {$channel_y + $side * $cut1}] \
                [expr {$cross_x2 - 0.1}] [expr {$channel_y + $side * $cut2}]
            rect via3 [expr {$cross_x1 + 0.1}] [expr {$far_middle - 0.16}] \
                [expr {$cross_x2 - 0.1}] [expr {$far_middle + 0.16}]
            lappend reach($net) $cross_x1 $cross_x2
        }
    }

    # Tracks run from their own edge of the block to their last stub
    set xin_end [tcl::mathfunc::max {*}$reach(xin)]
    set xout_start [tcl::mathfunc::min {*}$reach(xout)]
    lassign $track(xin) xin_y1 xin_y2
    lassign $track(xout) xout_y1 xout_y2
    rect metal4 0 $xin_y1 $xin_end $xin_y2
    rect metal4 $xout_start $xout_y1 $width $xout_y2

    # Rf along the channel, centred on the block
    set rf_x [expr {$width / 2.0}]
    place $rf_def $rf_x $channel_y 90
    for {set i 0} {$i < 6} {incr i} {
        set segment_y($i) [expr {$channel_y + $segment_first + $i * $segment_pitch}]
    }
    lassign $pad_ends pad_inner pad_outer
    lassign $li_ends li_inner li_outer
    foreach side {-1 1} {
        set end_x1($side) [expr {$rf_x + $side * $pad_inner}]
        set end_x2($side) [expr {$rf_x + $side * $pad_outer}]
    }

    # Series joins: 4 and 3 on the right, 3 and 2 on the left, 2 and 1 on the right
    foreach {lower upper side} {3 4 1 2 3 -1 1 2 1} {
        rect metal1 $end_x1($side) [expr {$segment_y($lower) - 0.125}] \
            $end_x2($side) [expr {$segment_y($upper) + 0.125}]
    }

    # Segment 4 to xin, segment 1 to xout, at the left ends
    set stack_x [expr {$rf_x - $pad_outer - 0.9}]
    foreach i {4 1} {
        set y $segment_y($i)
        rect metal1 [expr {$stack_x - 0.2}] [expr {$y - 0.125}] $end_x2(-1) [expr {$y + 0.125}]
        stack $stack_x $y -1
    }

    # Dummies: every end onto the tap ring in li
    foreach i {0 5} side {-1 1} {
        set y $segment_y($i)
        set ring_y [expr {$channel_y + $side * $ring_outer}]
        foreach end {-1 1} {
            rect locali [expr {$rf_x + $end * $li_inner}] $y \
                [expr {$rf_x + $end * $li_outer}] $ring_y
        }
    }

    # Ring and dummies to vss: the right-hand dummy ends to a met3 strap that joins both sheets
    set tie_x [expr {$rf_x + $pad_outer + 0.9}]
    foreach i {0 5} {
        set y $segment_y($i)
        rect metal1 $end_x1(1) [expr {$y - 0.125}] [expr {$tie_x + 0.2}] [expr {$y + 0.125}]
    }
    rect metal1 [expr {$tie_x - 0.2}] $segment_y(0) [expr {$tie_x + 0.2}] $segment_y(5)
    stack $tie_x $channel_y 1 metal3
    rect metal3 [expr {$tie_x + 0.4}] [expr {$channel_y - $half_channel - 0.5}] \
        [expr {$tie_x + 2.4}] [expr {$channel_y + $half_channel + 0.5}]

    # Ports: vss along the bottom edge, xin on the left and xout on the right, each on its track
    pin vss metal3 0 0 $width 1.0 [port_index vss]
    pin xin metal4 0 $xin_y1 1.0 $xin_y2 [port_index xin]
    pin xout metal4 [expr {$width - 1.0}] $xout_y1 $width $xout_y2 [port_index xout]
}

drc off
snap internal
cauxo_load::draw
select top cell
puts "cauxo_load: [box width] x [box height] internal units"
gds write cauxo_load.gds
quit -noprompt
