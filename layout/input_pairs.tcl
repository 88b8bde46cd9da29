source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval input_pairs {
    variable model sky130_fd_pr__nfet_03v3_nvt

    # metal2 track pitch and width, metal1 drop width, metal3 strap pitch and width
    variable track_pitch 0.6
    variable track_width 0.32
    variable drop_width 0.26
    variable strap_pitch 1.0
    variable strap_width 0.5
    variable column_gap 0.36

    # a substrate tap bar runs between rows, 0.25 um clear of either row
    variable tap_width 0.41
    variable row_gap 0.91

    # Latch-up rule LU.2 wants every n-diffusion within 15 um of a p-tap.
    # The taps sit only between rows, so a finger may be at most 20 um wide,
    # not the 100 um that the device allows.
    variable finger_max 20

    # half height of the metal1 over the generator's poly contact
    variable gate_pad 0.115

    # tracks below each row, nearest first, and above it
    variable source_tracks {dp dn s13p s13n s4p s4n}
    variable gate_tracks {ap an}

    # straps left of the array carry the ap side, right of it the an side
    variable left_straps {ap dp s4p s13p}
    variable right_straps {an dn s4n s13n}
    variable ports {ap an dp dn s4p s4n s13p s13n vss}

    # terminal nets of each device: drain gate source
    variable devices {
        g4p  {dp ap s4p}
        g4n  {dn an s4n}
        g13p {dp ap s13p}
        g13n {dn an s13n}
        dummy {vss vss vss}
    }
}

proc input_pairs::read_sizes {} {
    variable model
    variable finger_max
    set section input_pairs
    set values [layout::read_sizes $section]
    layout::size_string $values $section model [list $model]
    set l [layout::size_number $values $section l_um 0.5 0.9]
    set finger [layout::size_number $values $section finger_w_um 0.42 $finger_max]
    set rows [layout::size_integer $values $section rows 2]
    set counts {}
    foreach key {w_g4_um w_g13_um} {
        set width [layout::size_number $values $section $key $finger]
        set fingers [expr {$width / $finger}]
        if {abs($fingers - round($fingers)) > 1e-6} {
            error "sizes file $layout::sizes_file: input_pairs.$key = $width is not a whole number of $finger um fingers"
        }
        set fingers [expr {int(round($fingers))}]
        if {$fingers % 2} {
            error "sizes file $layout::sizes_file: input_pairs.$key = $width gives $fingers fingers, which is odd"
        }
        lappend counts $fingers
    }
    lassign $counts g4 g13
    set total [expr {2 * ($g4 + $g13)}]
    if {$rows % 2} {
        error "sizes file $layout::sizes_file: input_pairs.rows = $rows is odd"
    }
    if {$total % $rows} {
        error "sizes file $layout::sizes_file: input_pairs.rows = $rows does not divide $total fingers into equal rows"
    }
    set columns [expr {$total / $rows}]
    if {$columns % 2} {
        error "sizes file $layout::sizes_file: input_pairs.rows = $rows leaves $columns fingers a row, which is odd"
    }
    return [dict create l $l finger $finger rows $rows columns $columns g4 $g4 g13 $g13]
}

# Placement on a rows x columns grid. Each cell of the lower left quadrant
# takes one pair and one side; its mirror about the vertical axis takes the
# other side of the same pair, and the point reflection of both keeps their
# sides. Every device is then point-symmetric about the centre, the an side
# is the mirror image of the ap side, and sides alternate like a chessboard.
# The pair with fewer cells is shared out evenly over the quadrant's rows,
# evenly along each row, and shifted from row to row.
proc input_pairs::placement {rows columns g4 g13} {
    set half_rows [expr {$rows / 2}]
    set half_columns [expr {$columns / 2}]
    set g4_quads [expr {$g4 / 2}]
    set g13_quads [expr {$g13 / 2}]
    if {$g4_quads + $g13_quads != $half_rows * $half_columns} {
        error "placement: $g4 and $g13 fingers do not fill $rows rows of $columns"
    }
    if {$g4_quads <= $g13_quads} {
        lassign [list g4 g13 $g4_quads] spread others picks
    } else {
        lassign [list g13 g4 $g13_quads] spread others picks
    }
    set chosen {}
    for {set r 0} {$r < $half_rows} {incr r} {
        set count [expr {($r + 1) * $picks / $half_rows - $r * $picks / $half_rows}]
        set shift [expr {$r * $half_columns / $half_rows}]
        for {set j 0} {$j < $count} {incr j} {
            set c [expr {((2 * $j + 1) * $half_columns / (2 * $count) + $shift) % $half_columns}]
            lappend chosen $r,$c
        }
    }

    set grid [dict create]
    for {set r 0} {$r < $half_rows} {incr r} {
        for {set c 0} {$c < $half_columns} {incr c} {
            set pair [expr {"$r,$c" in $chosen ? $spread : $others}]
            if {($r + $c) % 2 == 0} {
                lassign {p n} here there
            } else {
                lassign {n p} here there
            }
            set mirror_c [expr {$columns - 1 - $c}]
            set mirror_r [expr {$rows - 1 - $r}]
            dict set grid $r,$c $pair$here
            dict set grid $r,$mirror_c $pair$there
            dict set grid $mirror_r,$mirror_c $pair$here
            dict set grid $mirror_r,$c $pair$there
        }
    }
    return $grid
}

proc input_pairs::check_placement {grid rows columns} {
    set sums [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set device [dict get $grid $r,$c]
            dict incr sums $device,r [expr {2 * $r - ($rows - 1)}]
            dict incr sums $device,c [expr {2 * $c - ($columns - 1)}]
            if {$c > 0 && [dict get $grid $r,[expr {$c - 1}]] eq $device} {
                error "placement: $device twice side by side in row $r"
            }
        }
    }
    foreach device {g4p g4n g13p g13n} {
        if {[dict get $sums $device,r] != 0 || [dict get $sums $device,c] != 0} {
            error "placement: $device is not centred"
        }
    }
}

# Odd rows swap the ap and an side of every track pair, so that each side
# has its tracks next to the fingers in half of the rows.
proc input_pairs::track_y {rows_geometry r net} {
    variable source_tracks
    variable gate_tracks
    variable track_pitch
    dict with rows_geometry {}
    set diff_bottom [expr {$r * $row_pitch + $below}]
    if {$net in $source_tracks} {
        set tracks $source_tracks
        set direction -1
        set start $diff_bottom
    } else {
        set tracks $gate_tracks
        set direction 1
        set start [expr {$diff_bottom + $finger + $poly_contact}]
    }
    set position [lsearch -exact $tracks $net]
    if {$r % 2} {
        set position [expr {$position ^ 1}]
    }
    return [expr {$start + $direction * ($position + 1) * $track_pitch}]
}

proc input_pairs::draw {} {
    variable devices
    variable track_pitch
    variable track_width
    variable drop_width
    variable strap_pitch
    variable strap_width
    variable column_gap
    variable row_gap
    variable tap_width
    variable gate_pad
    variable source_tracks
    variable gate_tracks
    variable left_straps
    variable right_straps
    variable ports
    variable model

    set sizes [input_pairs::read_sizes]
    dict with sizes {}
    set grid [input_pairs::placement $rows $columns $g4 $g13]
    input_pairs::check_placement $grid $rows $columns

    # finger geometry from the generator's rules
    set rules $sky130::ruleset
    set diff_extension [dict get $rules diff_extension]
    set gate_extension [dict get $rules gate_extension]
    set contact_offset [expr {$l / 2.0 + [dict get $rules gate_to_diffcont]}]
    set poly_contact [dict get $rules gate_to_polycont]
    set finger_width [expr {$l + 2 * $diff_extension}]
    set finger_height [expr {$gate_extension + $finger + $poly_contact + 0.085 + 0.08}]
    set column_pitch [expr {$finger_width + $column_gap}]

    # rows, bottom up: source and drain tracks, finger, gate tracks
    set below [expr {[llength $source_tracks] * $track_pitch + 0.19}]
    set above [expr {$poly_contact + [llength $gate_tracks] * $track_pitch + 0.19}]
    set row_pitch [expr {$below + $finger + $above + $row_gap}]
    set rows_geometry [dict create row_pitch $row_pitch below $below \
        finger $finger poly_contact $poly_contact]

    load input_pairs -silent
    snap internal
    drc off
    box values 0 0 0 0
    magic::gencell sky130::$model finger_0 w $finger l $l nf 1 m 1 guard 0 \
        topc 1 botc 0 full_metal 1
    set children [cellname list children input_pairs]
    if {[llength $children] != 1} {
        error "device generator made [llength $children] cells instead of one"
    }
    cellname rename [lindex $children 0] input_pairs_finger
    select cell finger_0
    set drawn_width [magic::i2u [box width]]
    set drawn_height [magic::i2u [box height]]
    if {abs($drawn_width - $finger_width) > 0.003 || abs($drawn_height - $finger_height) > 0.003} {
        error "finger drawn $drawn_width x $drawn_height um, expected $finger_width x $finger_height um"
    }
    delete

    # fingers, with a dummy at each end of every row
    set total_columns [expr {$columns + 2}]
    set spans [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set diff_bottom [expr {$r * $row_pitch + $below}]
        set gate_y [expr {$diff_bottom + $finger + $poly_contact}]
        for {set k 0} {$k < $total_columns} {incr k} {
            set c [expr {$k - 1}]
            if {$c < 0 || $c >= $columns} {
                set device dummy
            } else {
                set device [dict get $grid $r,$c]
            }
            set x [expr {$k * $column_pitch + $finger_width / 2.0}]
            layout::box_um [expr {$x - $finger_width / 2.0}] [expr {$diff_bottom - $gate_extension}] \
                [expr {$x - $finger_width / 2.0}] [expr {$diff_bottom - $gate_extension}]
            getcell input_pairs_finger
            identify finger_${r}_$k

            if {$device eq "dummy"} {
                # every terminal on one metal1 plate, tied to the ring later
                layout::paint_um metal1 [expr {$x - $finger_width / 2.0}] $diff_bottom \
                    [expr {$x + $finger_width / 2.0}] [expr {$gate_y + $gate_pad}]
                dict lappend spans dummy [list $x $diff_bottom [expr {$gate_y + $gate_pad}]]
                continue
            }
            lassign [dict get $devices $device] drain gate source

            # sources face the nearer end of the row
            if {$c < $columns / 2} {
                set source_x [expr {$x - $contact_offset}]
                set drain_x [expr {$x + $contact_offset}]
            } else {
                set source_x [expr {$x + $contact_offset}]
                set drain_x [expr {$x - $contact_offset}]
            }
            foreach net [list $drain $source] drop_x [list $drain_x $source_x] {
                set track_y [input_pairs::track_y $rows_geometry $r $net]
                layout::paint_um metal1 [expr {$drop_x - $drop_width / 2.0}] $track_y \
                    [expr {$drop_x + $drop_width / 2.0}] [expr {$diff_bottom + 0.2}]
                layout::via_stack $drop_x $track_y metal1 metal2
                dict lappend spans $r,$net $drop_x
            }
            set track_y [input_pairs::track_y $rows_geometry $r $gate]
            layout::paint_um metal1 [expr {$x - $drop_width / 2.0}] $gate_y \
                [expr {$x + $drop_width / 2.0}] $track_y
            layout::via_stack $x $track_y metal1 metal2
            dict lappend spans $r,$gate $x
        }
    }
    set array_left 0.0
    set array_right [expr {($total_columns - 1) * $column_pitch + $finger_width}]
    set array_bottom 0.0
    set array_top [expr {$rows * $row_pitch - $row_gap}]

    # straps beside the array, ap side left and an side right, as mirror images
    set strap_x [dict create]
    foreach net $left_straps other $right_straps {
        set offset [expr {0.8 + [lsearch -exact $left_straps $net] * $strap_pitch}]
        dict set strap_x $net [expr {$array_left - $offset}]
        dict set strap_x $other [expr {$array_right + $offset}]
    }

    # tracks run from their strap to the farthest finger on them
    set strap_ends [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        foreach net [concat $source_tracks $gate_tracks] {
            if {![dict exists $spans $r,$net]} {
                continue
            }
            set track_y [input_pairs::track_y $rows_geometry $r $net]
            set x [dict get $strap_x $net]
            set xs [dict get $spans $r,$net]
            if {$net in $left_straps} {
                set far [tcl::mathfunc::max {*}$xs]
                set far [expr {$far + $track_width / 2.0}]
            } else {
                set far [tcl::mathfunc::min {*}$xs]
                set far [expr {$far - $track_width / 2.0}]
            }
            layout::paint_um metal2 $x [expr {$track_y - $track_width / 2.0}] \
                $far [expr {$track_y + $track_width / 2.0}]
            layout::via_stack $x $track_y metal2 metal3
            dict lappend strap_ends $net $track_y
        }
    }
    dict for {net ys} $strap_ends {
        set x [dict get $strap_x $net]
        dict set strap_ends $net [list [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]]
        lassign [dict get $strap_ends $net] y0 y1
        layout::paint_um metal3 [expr {$x - $strap_width / 2.0}] $y0 [expr {$x + $strap_width / 2.0}] $y1
    }

    # guard ring, with the dummies tied to it
    set ring_margin 0.6
    set outermost [expr {0.8 + ([llength $left_straps] - 1) * $strap_pitch + $strap_width / 2.0}]
    set inner_left [expr {$array_left - $outermost - $ring_margin}]
    set inner_right [expr {$array_right + $outermost + $ring_margin}]
    set inner_bottom [expr {$array_bottom - $ring_margin}]
    set inner_top [expr {$array_top + $ring_margin}]
    set ring [layout::guard_ring $inner_left $inner_bottom $inner_right $inner_top thick]
    for {set r 1} {$r < $rows} {incr r} {
        set y [expr {$r * $row_pitch - $row_gap / 2.0}]
        layout::tap_bar $inner_left [expr {$y - $tap_width / 2.0}] \
            $inner_right [expr {$y + $tap_width / 2.0}] thick
    }
    foreach span [dict get $spans dummy] {
        lassign $span x y0 y1
        if {$x < $array_right / 2.0} {
            layout::paint_um metal1 $inner_left $y0 $x $y1
        } else {
            layout::paint_um metal1 $x $y0 $inner_right $y1
        }
    }

    # ports
    set index 1
    foreach net $ports {
        if {$net eq "vss"} {
            lassign $ring x0 y0
            layout::port_label vss $index metal1 $x0 $y0 $inner_right $inner_bottom
        } else {
            set x [dict get $strap_x $net]
            lassign [dict get $strap_ends $net] y0 y1
            layout::port_label $net $index metal3 [expr {$x - $strap_width / 2.0}] $y0 \
                [expr {$x + $strap_width / 2.0}] $y1
        }
        incr index
    }

    layout::write_gds input_pairs
    lassign $ring x0 y0 x1 y1
    puts "input_pairs: $rows rows of $columns fingers and 2 dummies,\
        [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
}

layout::generate input_pairs {
    input_pairs::draw
}
