if {[catch {source [file join [file dirname [file normalize [info script]]] common.tcl]} message]} {
    puts stderr "error: feedback_array: cannot load common.tcl: $message"
    exit 1
}

namespace eval feedback {
    variable cell feedback_array
    variable model sky130_fd_pr__res_high_po_1p41
    variable unit_w 1.41
    variable l_range {0.51 50}
    variable kinds {rin rf4 rf13 sense}
    variable ports {inp inn ap an outp outn f4p f4n f13p f13n cms vss}

    # resistor kind, then start and end of the p side and of the n side
    variable ends {
        rin   {inp ap inn an}
        rf4   {outp f4p outn f4n}
        rf13  {outp f13p outn f13n}
        sense {outp cms outn cms}
    }

    # Lengths below are in Magic's internal units of 5 nm. The column pitch
    # is the spacing that the kit's generator uses for nx > 1.
    variable pitch 378
    variable drop_offset 99
    variable drop_half 32
    variable slot_pitch 189
    variable strap_half 38
    variable track_pitch 120
    variable track_half 32
    variable track_margin 100
    variable track_end 40
    variable track_gap 60
    variable ring_gap 200
    variable ring_clearance 60
    variable port_reach 200
    variable port_length 120

    # pad of the unit's contact head, measured from the unit's outer end,
    # and how far into it a drop starts
    variable pad_outer 6
    variable pad_inner 427
    variable drop_overlap 100

    # cost of a link in um of wire for each channel it has to cross
    variable channel_cost 10.0
    variable port_channel_cost 2.0
}

proc feedback::um {units} {
    return [expr {$units * 0.005}]
}

proc feedback::paint_units {layer x0 y0 x1 y1} {
    layout::paint_um $layer [um $x0] [um $y0] [um $x1] [um $y1]
}

# sizes

proc feedback::read_sizes {} {
    variable model
    variable unit_w
    variable l_range
    variable kinds
    set section feedback_array
    set values [layout::read_sizes $section]
    set file $layout::sizes_file

    layout::size_string $values $section model [list $model]
    set w [layout::size_number $values $section unit_w_um]
    if {abs($w - $unit_w) > 1e-9} {
        error "sizes file $file: $section.unit_w_um = $w, but a $model unit is $unit_w um wide"
    }
    set l [layout::size_number $values $section unit_l_um {*}$l_range]

    if {![dict exists $values units] || [catch {dict keys [dict get $values units]} keys]} {
        error "sizes file $file has no object $section.units"
    }
    foreach key $keys {
        if {[lsearch -exact $kinds $key] < 0} {
            error "sizes file $file: $section.units.$key is not a resistor of this cell"
        }
    }
    set counts {}
    set side_total 0
    foreach kind $kinds {
        set count [layout::size_integer $values $section [list units $kind] 1]
        if {$count % 2} {
            error "sizes file $file: $section.units.$kind = $count is odd, and point symmetry needs an even count"
        }
        dict set counts $kind $count
        incr side_total $count
    }

    set rows [layout::size_integer $values $section rows 1]
    if {$rows % 2} {
        error "sizes file $file: $section.rows = $rows is odd"
    }
    if {$side_total % $rows} {
        error "sizes file $file: $section.rows = $rows does not divide the $side_total units of one side into equal rows"
    }
    set columns [expr {2 * $side_total / $rows}]
    return [dict create l $l counts $counts rows $rows columns $columns]
}

# placement

# Fills the upper left quadrant with half of every kind's units, row by row.
# Each cell takes the kind that is furthest behind its even share, weighted
# by how many of its units are left, and avoids the kinds of its left and
# upper neighbours while another kind is left. A pass of swaps then removes
# what neighbours of one kind remain where a swap can.
proc feedback::fill_quadrant {counts half_rows half_columns} {
    variable kinds
    set cells [expr {$half_rows * $half_columns}]
    foreach kind $kinds {
        set share($kind) [expr {[dict get $counts $kind] / 2}]
        set placed($kind) 0
    }
    set quadrant {}
    set index 0
    for {set i 0} {$i < $half_rows} {incr i} {
        for {set j 0} {$j < $half_columns} {incr j} {
            set near {}
            if {$j > 0} {lappend near [dict get $quadrant $i,[expr {$j - 1}]]}
            if {$i > 0} {lappend near [dict get $quadrant [expr {$i - 1}],$j]}
            set choice ""
            foreach strict {1 0} {
                set best ""
                foreach kind $kinds {
                    set left [expr {$share($kind) - $placed($kind)}]
                    if {$left <= 0} continue
                    if {$strict && [lsearch -exact $near $kind] >= 0} continue
                    set score [expr {double($index + 1) * $share($kind) / $cells - $placed($kind)
                        + double($left) / ($cells - $index)}]
                    if {$best eq "" || $score > $best + 1e-9} {
                        set best $score
                        set choice $kind
                    }
                }
                if {$choice ne ""} break
            }
            dict set quadrant $i,$j $choice
            incr placed($choice)
            incr index
        }
    }
    return [separate_neighbours $quadrant]
}

proc feedback::same_neighbours {quadrant cell} {
    lassign [split $cell ,] i j
    set kind [dict get $quadrant $cell]
    set count 0
    foreach {di dj} {0 -1 0 1 -1 0 1 0} {
        set other [expr {$i + $di}],[expr {$j + $dj}]
        if {[dict exists $quadrant $other] && [dict get $quadrant $other] eq $kind} {incr count}
    }
    return $count
}

proc feedback::separate_neighbours {quadrant} {
    set cells [dict keys $quadrant]
    for {set pass 0} {$pass < [llength $cells]} {incr pass} {
        set swapped 0
        foreach a $cells {
            if {[same_neighbours $quadrant $a] == 0} continue
            lassign [split $a ,] ai aj
            set others {}
            foreach b $cells {
                lassign [split $b ,] bi bj
                lappend others [list $b [expr {abs($bi - $ai) + abs($bj - $aj)}]]
            }
            foreach item [lsort -index 1 -integer $others] {
                set b [lindex $item 0]
                set kind_a [dict get $quadrant $a]
                set kind_b [dict get $quadrant $b]
                if {$kind_a eq $kind_b} continue
                set before [expr {[same_neighbours $quadrant $a] + [same_neighbours $quadrant $b]}]
                dict set quadrant $a $kind_b
                dict set quadrant $b $kind_a
                if {[same_neighbours $quadrant $a] + [same_neighbours $quadrant $b] < $before} {
                    set swapped 1
                    break
                }
                dict set quadrant $a $kind_a
                dict set quadrant $b $kind_b
            }
            if {$swapped} break
        }
        if {!$swapped} break
    }
    return $quadrant
}

proc feedback::reflect {unit rows columns} {
    lassign $unit r c
    return [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
}

proc feedback::mirror {unit columns} {
    lassign $unit r c
    return [list $r [expr {$columns - 1 - $c}]]
}

# The quadrant cell (i, j) sits in row rows-1-i. Its kind's p side takes the
# cell and its point reflection, the n side takes the two mirror images about
# the vertical axis, so each resistor is point-symmetric and the n side is
# the mirror of the p side.
proc feedback::label_grid {quadrant rows columns} {
    set grid {}
    dict for {key kind} $quadrant {
        lassign [split $key ,] i j
        set unit [list [expr {$rows - 1 - $i}] $j]
        set image [reflect $unit $rows $columns]
        dict set grid [join $unit ,] ${kind}_p
        dict set grid [join $image ,] ${kind}_p
        dict set grid [join [mirror $unit $columns] ,] ${kind}_n
        dict set grid [join [mirror $image $columns] ,] ${kind}_n
    }
    return $grid
}

# Every resistor must have its units centred on the array in x and in y,
# on the rows as drawn. Row heights are in internal units.
proc feedback::check_placement {grid columns row_heights} {
    set rows [llength $row_heights]
    set twice_middle [expr {[lindex $row_heights 0] + [lindex $row_heights end]}]
    set sums {}
    dict for {key resistor} $grid {
        lassign [split $key ,] r c
        dict incr sums $resistor,x [expr {2 * $c - ($columns - 1)}]
        dict incr sums $resistor,y [expr {2 * [lindex $row_heights $r] - $twice_middle}]
    }
    dict for {key sum} $sums {
        if {$sum != 0} {
            lassign [split $key ,] resistor axis
            error "placement: $resistor is not centred in $axis on the drawn rows"
        }
    }
}

# The p chain walks the quadrant as a serpentine that ends next to the
# centre, then walks the point reflection of that path backwards, so the link
# across the centre is short. The n chain is its mirror image.
proc feedback::p_chain {quadrant kind rows columns} {
    set half_rows [expr {$rows / 2}]
    set half_columns [expr {$columns / 2}]
    set path {}
    for {set i 0} {$i < $half_rows} {incr i} {
        set order {}
        for {set j 0} {$j < $half_columns} {incr j} {lappend order $j}
        if {($half_rows - 1 - $i) % 2} {set order [lreverse $order]}
        foreach j $order {
            if {[dict get $quadrant $i,$j] eq $kind} {
                lappend path [list [expr {$rows - 1 - $i}] $j]
            }
        }
    }
    set chain $path
    foreach unit [lreverse $path] {
        lappend chain [reflect $unit $rows $columns]
    }
    return $chain
}

# terminals and sides

proc feedback::channel {unit side} {
    lassign $unit r c
    return [expr {$side eq "top" ? $r + 1 : $r}]
}

proc feedback::opposite {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# Top and bottom drops of a column sit on opposite sides of its centre,
# swapped in the right half so that the n side mirrors the p side.
proc feedback::drop_x {unit side columns} {
    variable pitch
    variable drop_offset
    lassign $unit r c
    set x [expr {($c + 1) * $pitch}]
    set shift [expr {$side eq "top" ? -$drop_offset : $drop_offset}]
    if {$c >= $columns / 2} {set shift [expr {-$shift}]}
    return [expr {$x + $shift}]
}

proc feedback::exit_side {unit rows} {
    return [expr {[lindex $unit 0] >= $rows / 2 ? "top" : "bottom"}]
}

proc feedback::port_cost {unit side rows direction} {
    variable port_channel_cost
    set h [channel $unit $side]
    set distance [expr {$direction eq "top" ? $rows - $h : $h}]
    return [expr {$port_channel_cost * $distance}]
}

# Picks the side by which each unit of a chain is entered, by dynamic
# programming over the chain, so that links stay within one channel where
# the order allows and the ends face their port's edge.
proc feedback::choose_sides {chain rows columns} {
    variable channel_cost
    set start_exit [exit_side [lindex $chain 0] $rows]
    set end_exit [exit_side [lindex $chain end] $rows]
    set count [llength $chain]

    foreach side {top bottom} {
        set cost(0,$side) [port_cost [lindex $chain 0] $side $rows $start_exit]
    }
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $chain [expr {$i - 1}]]
        set unit [lindex $chain $i]
        foreach side {top bottom} {
            set best ""
            foreach previous {top bottom} {
                set leaving [opposite $previous]
                set span [um [expr {abs([drop_x $before $leaving $columns] - [drop_x $unit $side $columns])}]]
                set climb [expr {abs([channel $before $leaving] - [channel $unit $side])}]
                set total [expr {$cost([expr {$i - 1}],$previous) + $span + $channel_cost * $climb}]
                if {$best eq "" || $total < $best} {
                    set best $total
                    set from($i,$side) $previous
                }
            }
            set cost($i,$side) $best
        }
    }

    set last [expr {$count - 1}]
    set best ""
    foreach side {top bottom} {
        set total [expr {$cost($last,$side) + [port_cost [lindex $chain end] [opposite $side] $rows $end_exit]}]
        if {$best eq "" || $total < $best} {
            set best $total
            set side_last $side
        }
    }
    set sides [list $side_last]
    for {set i $last} {$i > 0} {incr i -1} {
        set side_last $from($i,$side_last)
        set sides [linsert $sides 0 $side_last]
    }
    return $sides
}

# nets

proc feedback::add_pin {netsVar name unit side columns} {
    upvar 1 $netsVar nets
    set pins {}
    if {[dict exists $nets $name pins]} {set pins [dict get $nets $name pins]}
    lappend pins [list [channel $unit $side] [drop_x $unit $side $columns] $unit $side]
    dict set nets $name pins $pins
    if {![dict exists $nets $name exit]} {dict set nets $name exit none}
}

# Returns a dict of nets, each with pins {channel x unit side}, the edge its
# port leaves by (top, bottom or none) and its mirror net.
proc feedback::build_nets {quadrant rows columns} {
    variable kinds
    variable ends
    set nets {}
    foreach kind $kinds {
        lassign [dict get $ends $kind] p_start p_end n_start n_end
        set p_units [p_chain $quadrant $kind $rows $columns]
        set n_units {}
        foreach unit $p_units {lappend n_units [mirror $unit $columns]}
        set sides [choose_sides $p_units $rows $columns]
        set count [llength $p_units]

        foreach side_name {p n} units [list $p_units $n_units] \
                start [list $p_start $n_start] end [list $p_end $n_end] {
            set resistor ${kind}_$side_name
            for {set i 0} {$i < $count} {incr i} {
                set unit [lindex $units $i]
                set entry [lindex $sides $i]
                set in [expr {$i == 0 ? $start : "${resistor}_$i"}]
                set out [expr {$i == $count - 1 ? $end : "${resistor}_[expr {$i + 1}]"}]
                add_pin nets $in $unit $entry $columns
                add_pin nets $out $unit [opposite $entry] $columns
            }
            dict set nets $start exit [exit_side [lindex $units 0] $rows]
            dict set nets $end exit [exit_side [lindex $units end] $rows]
            for {set i 1} {$i < $count} {incr i} {
                dict set nets ${kind}_p_$i mirror ${kind}_n_$i
                dict set nets ${kind}_n_$i mirror ${kind}_p_$i
            }
        }
        foreach {p n} [list $p_start $n_start $p_end $n_end] {
            dict set nets $p mirror $n
            dict set nets $n mirror $p
        }
    }
    return $nets
}

# routing

proc feedback::channel_span {net rows} {
    set channels {}
    foreach pin [dict get $net pins] {lappend channels [lindex $pin 0]}
    switch -- [dict get $net exit] {
        top {lappend channels [expr {$rows + 1}]}
        bottom {lappend channels -1}
    }
    set channels [lsort -integer -unique $channels]
    return [list [lindex $channels 0] [lindex $channels end]]
}

proc feedback::needs_strap {net rows} {
    lassign [channel_span $net $rows] low high
    return [expr {$low != $high || [dict get $net exit] ne "none"}]
}

proc feedback::pin_ranges {net} {
    set ranges {}
    foreach pin [dict get $net pins] {
        lassign $pin h x
        if {[dict exists $ranges $h]} {
            lassign [dict get $ranges $h] low high
            dict set ranges $h [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set ranges $h [list $x $x]
        }
    }
    return $ranges
}

proc feedback::slot_free {usedVar slot low high} {
    upvar 1 $usedVar used
    if {![info exists used($slot)]} {return 1}
    foreach span $used($slot) {
        lassign $span a b
        if {$low <= $b && $a <= $high} {return 0}
    }
    return 1
}

# Every net that spans channels or leaves by an edge gets one vertical
# metal3 strap. Slots lie at half the column pitch, and only the odd ones,
# in the gaps between columns, are used, so that no strap crosses a
# resistor body. Straps on one slot must not share a channel. A p net and
# its n mirror take mirrored slots.
proc feedback::assign_straps {nets rows columns} {
    variable slot_pitch
    set last_slot [expr {2 * $columns + 1}]
    set mirror_sum [expr {2 * ($columns + 1)}]

    set order {}
    set seen {}
    dict for {name net} $nets {
        if {![needs_strap $net $rows]} continue
        if {[lsearch -exact $seen [dict get $net mirror]] >= 0} continue
        lappend seen $name
        lassign [channel_span $net $rows] low high
        lappend order [list $name [expr {$high - $low}]]
    }
    set order [lsort -index 1 -integer -decreasing [lsort -index 0 $order]]

    set straps {}
    foreach item $order {
        set name [lindex $item 0]
        set net [dict get $nets $name]
        set mate [dict get $net mirror]
        lassign [channel_span $net $rows] low high
        set ranges [pin_ranges $net]
        set all_low 1e12
        set all_high -1e12
        dict for {h range} $ranges {
            set all_low [expr {min($all_low, [lindex $range 0])}]
            set all_high [expr {max($all_high, [lindex $range 1])}]
        }
        set middle [expr {($all_low + $all_high) / 2.0}]

        set best ""
        for {set slot 1} {$slot <= $last_slot} {incr slot 2} {
            set image [expr {$mirror_sum - $slot}]
            if {![slot_free used $slot $low $high]} continue
            if {$mate ne $name && ($image == $slot || ![slot_free used $image $low $high])} continue
            set x [expr {$slot * $slot_pitch}]
            set extra 0
            dict for {h range} $ranges {
                lassign $range a b
                incr extra [expr {max($b, $x) - min($a, $x) - ($b - $a)}]
            }
            set score [list $extra [expr {abs($x - $middle)}] $slot]
            if {$best eq "" || [lindex $score 0] < [lindex $best 0] ||
                ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
                set best $score
            }
        }
        if {$best eq ""} {
            error "no free metal3 slot for net $name across channels $low to $high"
        }
        set slot [lindex $best 2]
        lappend used($slot) [list $low $high]
        dict set straps $name $slot
        if {$mate ne $name} {
            set image [expr {$mirror_sum - $slot}]
            lappend used($image) [list $low $high]
            dict set straps $mate $image
        }
    }
    return $straps
}

# track segment of every net in every channel where it has pins
proc feedback::segments {nets straps} {
    variable slot_pitch
    variable track_end
    set segments {}
    dict for {name net} $nets {
        dict for {h range} [pin_ranges $net] {
            lassign $range a b
            if {[dict exists $straps $name]} {
                set x [expr {[dict get $straps $name] * $slot_pitch}]
                set a [expr {min($a, $x)}]
                set b [expr {max($b, $x)}]
            }
            dict set segments $h $name [list [expr {$a - $track_end}] [expr {$b + $track_end}]]
        }
    }
    return $segments
}

proc feedback::spans_clear {span other} {
    variable track_gap
    lassign $span a b
    lassign $other c d
    return [expr {$a >= $d + $track_gap || $c >= $b + $track_gap}]
}

proc feedback::track_fits {tracksVar t span} {
    upvar 1 $tracksVar tracks
    if {![info exists tracks($t)]} {return 1}
    foreach other $tracks($t) {
        if {![spans_clear $span $other]} {return 0}
    }
    return 1
}

# Left-edge track assignment in one channel. A net and its mirror go on the
# same track when they do not overlap, so both sides get the same drops.
proc feedback::assign_tracks {channel_segments nets} {
    set groups {}
    dict for {name span} $channel_segments {
        set mate [dict get $nets $name mirror]
        if {$mate ne $name && [lsearch -exact $groups $mate] >= 0} continue
        lappend groups $name
    }
    set keyed {}
    foreach name $groups {
        set mate [dict get $nets $name mirror]
        set left [lindex [dict get $channel_segments $name] 0]
        if {$mate ne $name} {
            set left [expr {min($left, [lindex [dict get $channel_segments $mate] 0])}]
        }
        lappend keyed [list $name $left]
    }
    set keyed [lsort -index 1 -integer [lsort -index 0 $keyed]]

    set assigned {}
    foreach item $keyed {
        set name [lindex $item 0]
        set mate [dict get $nets $name mirror]
        set span [dict get $channel_segments $name]
        if {$mate ne $name} {
            set mate_span [dict get $channel_segments $mate]
            if {[spans_clear $span $mate_span]} {
                for {set t 0} {![track_fits tracks $t $span] || ![track_fits tracks $t $mate_span]} {incr t} {}
                lappend tracks($t) $span $mate_span
                dict set assigned $name $t
                dict set assigned $mate $t
                continue
            }
        }
        foreach member [lsort -unique [list $name $mate]] {
            set member_span [dict get $channel_segments $member]
            for {set t 0} {![track_fits tracks $t $member_span]} {incr t} {}
            lappend tracks($t) $member_span
            dict set assigned $member $t
        }
    }
    return $assigned
}

# drawing

proc feedback::draw_unit_prototype {l} {
    variable model
    variable unit_w
    variable cell
    box values 0 0 0 0
    magic::gencell sky130::$model unit_prototype w $unit_w l $l guard 0
    set unit_cell [lindex [cellname list children $cell] 0]
    select cell unit_prototype
    units internal
    lassign [box values] x0 y0 x1 y1
    delete
    select clear
    return [list $unit_cell [expr {($y1 - $y0) / 2}] [expr {($x1 - $x0) / 2}]]
}

proc feedback::place_unit {unit_cell name x y} {
    layout::box_um [um $x] [um $y] [um $x] [um $y]
    getcell $unit_cell child 0 0
    identify $name
}

proc feedback::main {} {
    variable cell
    variable kinds
    variable ports
    variable pitch
    variable drop_half
    variable slot_pitch
    variable strap_half
    variable track_pitch
    variable track_half
    variable track_margin
    variable ring_gap
    variable ring_clearance
    variable port_reach
    variable port_length
    variable pad_outer
    variable pad_inner
    variable drop_overlap

    set sizes [read_sizes]
    set rows [dict get $sizes rows]
    set columns [dict get $sizes columns]
    set counts [dict get $sizes counts]

    # placement and routing
    set quadrant [fill_quadrant $counts [expr {$rows / 2}] [expr {$columns / 2}]]
    set grid [label_grid $quadrant $rows $columns]
    set nets [build_nets $quadrant $rows $columns]
    set straps [assign_straps $nets $rows $columns]
    set segments [segments $nets $straps]
    set tracks {}
    for {set h 0} {$h <= $rows} {incr h} {
        set count 0
        if {[dict exists $segments $h]} {
            set assigned [assign_tracks [dict get $segments $h] $nets]
            dict for {name t} $assigned {
                dict set tracks $h,$name $t
                set count [expr {max($count, $t + 1)}]
            }
        }
        set track_count($h) $count
    }

    # The inner channels all take the most tracks that any of them needs,
    # and the two outer ones the most of either, so the row pitch is equal
    # and the units' centroids agree in y as well as in x.
    set inner 0
    for {set h 1} {$h < $rows} {incr h} {set inner [expr {max($inner, $track_count($h))}]}
    set outer [expr {max($track_count(0), $track_count($rows))}]
    for {set h 0} {$h <= $rows} {incr h} {
        set track_height($h) [expr {$h == 0 || $h == $rows ? $outer : $inner}]
    }

    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        set line {}
        for {set c 0} {$c < $columns} {incr c} {lappend line [dict get $grid $r,$c]}
        puts "row $r: dummy $line dummy"
    }

    # units
    file delete -force $cell.mag
    load $cell
    set prototype [draw_unit_prototype [dict get $sizes l]]
    lassign $prototype unit_cell half_height half_width

    set y 0
    for {set h 0} {$h <= $rows} {incr h} {
        set channel_low($h) $y
        set height [expr {2 * $track_margin + max($track_height($h) - 1, 0) * $track_pitch}]
        set y [expr {$y + $height}]
        if {$h < $rows} {
            set row_y($h) [expr {$y + $half_height}]
            set y [expr {$y + 2 * $half_height}]
        }
    }
    set top_edge $y
    set row_heights {}
    for {set r 0} {$r < $rows} {incr r} {lappend row_heights $row_y($r)}
    check_placement $grid $columns $row_heights

    set dummy 0
    for {set r 0} {$r < $rows} {incr r} {
        place_unit $unit_cell dummy_[incr dummy] 0 $row_y($r)
        for {set c 0} {$c < $columns} {incr c} {
            place_unit $unit_cell unit_${r}_$c [expr {($c + 1) * $pitch}] $row_y($r)
        }
        place_unit $unit_cell dummy_[incr dummy] [expr {($columns + 1) * $pitch}] $row_y($r)
    }

    # drops, tracks and straps
    dict for {name net} $nets {
        set via_y {}
        foreach pin [dict get $net pins] {
            lassign $pin h x unit side
            set t [dict get $tracks $h,$name]
            set track_y [expr {$channel_low($h) + $track_margin + $t * $track_pitch}]
            set r [lindex $unit 0]
            if {$side eq "top"} {
                set from [expr {$row_y($r) + $half_height - $drop_overlap}]
                set to [expr {$track_y + $track_half}]
            } else {
                set from [expr {$row_y($r) - $half_height + $drop_overlap}]
                set to [expr {$track_y - $track_half}]
            }
            paint_units metal1 [expr {$x - $drop_half}] $from [expr {$x + $drop_half}] $to
            layout::via_stack [um $x] [um $track_y] metal1 metal2
        }
        dict for {h range} [pin_ranges $net] {
            set t [dict get $tracks $h,$name]
            set track_y [expr {$channel_low($h) + $track_margin + $t * $track_pitch}]
            lassign [dict get $segments $h $name] a b
            paint_units metal2 $a [expr {$track_y - $track_half}] $b [expr {$track_y + $track_half}]
            if {[dict exists $straps $name]} {
                set x [expr {[dict get $straps $name] * $slot_pitch}]
                layout::via_stack [um $x] [um $track_y] metal2 metal3
                lappend via_y $track_y
            }
        }
        if {[dict exists $straps $name]} {
            set x [expr {[dict get $straps $name] * $slot_pitch}]
            set low [expr {[tcl::mathfunc::min {*}$via_y] - $strap_half}]
            set high [expr {[tcl::mathfunc::max {*}$via_y] + $strap_half}]
            dict set nets $name strap [list $x $low $high]
        }
    }

    # guard ring
    set ring_x0 [expr {-$half_width - $ring_gap}]
    set ring_x1 [expr {($columns + 1) * $pitch + $half_width + $ring_gap}]
    set ring_y0 [expr {-$ring_clearance}]
    set ring_y1 [expr {$top_edge + $ring_clearance}]
    set outer [layout::guard_ring [um $ring_x0] [um $ring_y0] [um $ring_x1] [um $ring_y1]]
    lassign $outer outer_x0 outer_y0 outer_x1 outer_y1

    # dummies tied to the ring
    for {set r 0} {$r < $rows} {incr r} {
        foreach sign {1 -1} {
            set pad_a [expr {$row_y($r) + $sign * ($half_height - $pad_outer - 30)}]
            set pad_b [expr {$row_y($r) + $sign * ($half_height - $pad_inner + 30)}]
            paint_units metal1 [expr {$ring_x0 - 20}] $pad_a [expr {-$half_width + 40}] $pad_b
            set right [expr {($columns + 1) * $pitch}]
            paint_units metal1 [expr {$right + $half_width - 40}] $pad_a [expr {$ring_x1 + 20}] $pad_b
        }
    }

    # straps, and ports past the ring
    set port_boxes {}
    set port_top [expr {round($outer_y1 / 0.005) + $port_reach + $port_length}]
    set port_bottom [expr {round($outer_y0 / 0.005) - $port_reach - $port_length}]
    dict for {name net} $nets {
        if {![dict exists $net strap]} continue
        lassign [dict get $net strap] x low high
        switch -- [dict get $net exit] {
            top {
                set high $port_top
                set label_y [list [expr {$port_top - $port_length}] $port_top]
            }
            bottom {
                set low $port_bottom
                set label_y [list $port_bottom [expr {$port_bottom + $port_length}]]
            }
        }
        paint_units metal3 [expr {$x - $strap_half}] $low [expr {$x + $strap_half}] $high
        if {[dict get $net exit] ne "none"} {
            lassign $label_y y0 y1
            dict set port_boxes $name [list [expr {$x - $strap_half}] $y0 [expr {$x + $strap_half}] $y1]
        }
    }

    # port labels
    set index 0
    foreach port $ports {
        incr index
        if {$port eq "vss"} {
            set middle [expr {($outer_y0 + $outer_y1) / 2.0}]
            layout::port_label vss $index metal1 $outer_x0 [expr {$middle - 0.5}] \
                [um $ring_x0] [expr {$middle + 0.5}]
            continue
        }
        if {![dict exists $port_boxes $port]} {
            error "port $port has no pin"
        }
        lassign [dict get $port_boxes $port] x0 y0 x1 y1
        layout::port_label $port $index metal3 [um $x0] [um $y0] [um $x1] [um $y1]
    }

    select top cell
    units internal
    lassign [box values] x0 y0 x1 y1
    set width [um [expr {$x1 - $x0}]]
    set height [um [expr {$y1 - $y0}]]
    set track_list {}
    for {set h 0} {$h <= $rows} {incr h} {lappend track_list $track_count($h)}
    puts [format "feedback_array: %.3f x %.3f um, %.1f um2, tracks per channel %s" \
        $width $height [expr {$width * $height}] $track_list]

    layout::write_gds $cell
}

layout::generate feedback_array {feedback::main}
