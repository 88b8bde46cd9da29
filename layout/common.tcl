package require json

namespace eval layout {
    variable sizes_file ""
    variable grid 0.005
    variable marked {}
}

# errors and exit

proc layout::fail {message} {
    puts stderr "error: $message"
    flush stderr
    exit 1
}

# Magic carries on after a Tcl error in a script, so every generator runs its
# body through this proc: any error ends Magic with status 1 and no GDS.
proc layout::generate {cell body} {
    file delete -force $cell.gds ${cell}_partial.gds
    if {[catch {uplevel 1 $body} message]} {
        file delete -force $cell.gds ${cell}_partial.gds
        layout::fail "$cell: $message"
    }
    exit 0
}

# sizes file

# tcllib's json hands back strings and numbers alike, so every JSON string is
# parsed a second time with a leading marker character; size_number refuses a
# value that carries it, such as "0.9" for 0.9
proc layout::read_sizes {section} {
    variable sizes_file
    variable marked
    if {![info exists ::env(SIZES)] || $::env(SIZES) eq ""} {
        error "the environment variable SIZES does not name a sizes file"
    }
    set sizes_file $::env(SIZES)
    if {![file isfile $sizes_file] || ![file readable $sizes_file]} {
        error "sizes file $sizes_file cannot be read"
    }
    set channel [open $sizes_file r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} sizes]} {
        error "sizes file $sizes_file is not valid JSON: $sizes"
    }
    regsub -all {"((?:[^"\\]|\\.)*)"} $text "\"\x01\\1\"" text
    set marked [json::json2dict $text]
    if {[catch {dict exists $sizes $section} present] || !$present} {
        error "sizes file $sizes_file has no section $section"
    }
    set values [dict get $sizes $section]
    if {[catch {dict size $values}]} {
        error "sizes file $sizes_file: section $section is not an object"
    }
    return $values
}

proc layout::marked_value {section key} {
    variable marked
    set path [list \x01$section]
    foreach name $key {
        lappend path \x01$name
    }
    return [dict get $marked {*}$path]
}

# key may be a path such as {units rin}; min and max are inclusive
proc layout::size_number {values section key {min ""} {max ""}} {
    variable sizes_file
    set name "$section.[join $key .]"
    if {[catch {dict exists $values {*}$key} present] || !$present} {
        error "sizes file $sizes_file has no $name"
    }
    set value [dict get $values {*}$key]
    if {[string index [layout::marked_value $section $key] 0] eq "\x01"} {
        error "sizes file $sizes_file: $name = \"$value\" is a string, not a number"
    }
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "sizes file $sizes_file: $name = '$value' is not a number"
    }
    if {$min ne "" && $value < $min} {
        error "sizes file $sizes_file: $name = $value is below $min"
    }
    if {$max ne "" && $value > $max} {
        error "sizes file $sizes_file: $name = $value is above $max"
    }
    return $value
}

proc layout::size_integer {values section key {min ""} {max ""}} {
    variable sizes_file
    set value [layout::size_number $values $section $key $min $max]
    if {$value != round($value)} {
        error "sizes file $sizes_file: $section.[join $key .] = $value is not a whole number"
    }
    return [expr {int(round($value))}]
}

proc layout::size_string {values section key allowed} {
    variable sizes_file
    set name "$section.[join $key .]"
    if {[catch {dict exists $values {*}$key} present] || !$present} {
        error "sizes file $sizes_file has no $name"
    }
    set value [dict get $values {*}$key]
    if {[lsearch -exact $allowed $value] < 0} {
        error "sizes file $sizes_file: $name = '$value' is not one of: [join $allowed {, }]"
    }
    return $value
}

# geometry in microns

proc layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc layout::box_um {x0 y0 x1 y1} {
    set left [layout::snap [expr {min($x0, $x1)}]]
    set right [layout::snap [expr {max($x0, $x1)}]]
    set bottom [layout::snap [expr {min($y0, $y1)}]]
    set top [layout::snap [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc layout::paint_um {layer x0 y0 x1 y1} {
    layout::box_um $x0 $y0 $x1 $y1
    paint $layer
}

proc layout::square_um {layer x y size} {
    set half [expr {$size / 2.0}]
    layout::paint_um $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# via stack centred on x y, from li, metal1 or metal2 up to metal1, metal2 or
# metal3; each pad is square, wide enough for the one-sided enclosures and
# for the minimum area of a stack that ends alone
proc layout::via_stack {x y from to} {
    set levels {li metal1 metal2 metal3}
    set bottom [lsearch -exact $levels $from]
    set top [lsearch -exact $levels $to]
    if {$bottom < 0 || $top < 0 || $top <= $bottom} {
        error "via_stack: no stack from $from to $to"
    }
    set cuts {viali via1 via2}
    set cut_sizes {0.17 0.26 0.28}
    set lower_pads {0.25 0.32 0.38}
    set upper_pads {0.29 0.32 0.49}
    for {set level $bottom} {$level < $top} {incr level} {
        layout::square_um [lindex {locali metal1 metal2} $level] $x $y [lindex $lower_pads $level]
        layout::square_um [lindex {metal1 metal2 metal3} $level] $x $y [lindex $upper_pads $level]
        layout::square_um [lindex $cuts $level] $x $y [lindex $cut_sizes $level]
    }
}

# p+ substrate tap over the box x0 y0 x1 y1, with li and metal1 over all of
# it; kind thin uses psd, thick uses mvpsd next to thick-oxide devices
proc layout::tap_bar {x0 y0 x1 y1 {kind thin}} {
    switch -- $kind {
        thin {set tap psd; set contact psc}
        thick {set tap mvpsd; set contact mvpsc}
        default {error "tap_bar: kind $kind is neither thin nor thick"}
    }
    set width [expr {min(abs($x1 - $x0), abs($y1 - $y0))}]
    if {$width < 0.41 - 1e-9} {
        error "tap_bar: width $width is below 0.41 um"
    }

    # contacts along the centre line, then the bands over them
    set inset [expr {($width - 0.17) / 2.0}]
    set cx0 [expr {min($x0, $x1) + $inset}]
    set cy0 [expr {min($y0, $y1) + $inset}]
    set cx1 [expr {max($x0, $x1) - $inset}]
    set cy1 [expr {max($y0, $y1) - $inset}]
    layout::paint_um $contact $cx0 $cy0 $cx1 $cy1
    layout::paint_um viali $cx0 $cy0 $cx1 $cy1
    foreach layer [list $tap locali metal1] {
        layout::paint_um $layer $x0 $y0 $x1 $y1
    }
}

# closed ring of tap bars outside the box x0 y0 x1 y1; returns the outer
# edge of the ring
proc layout::guard_ring {x0 y0 x1 y1 {kind thin} {width 0.41}} {
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    layout::tap_bar $ox0 $oy0 $ox1 $y0 $kind
    layout::tap_bar $ox0 $y1 $ox1 $oy1 $kind
    layout::tap_bar $ox0 $oy0 $x0 $oy1 $kind
    layout::tap_bar $x1 $oy0 $ox1 $oy1 $kind
    return [list $ox0 $oy0 $ox1 $oy1]
}

# label on metal made into a port with the given index
proc layout::port_label {name index layer x0 y0 x1 y1} {
    layout::box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# written under a temporary name first, so an error leaves no GDS
proc layout::write_gds {cell} {
    load $cell
    file delete -force ${cell}_partial.gds
    gds write ${cell}_partial.gds
    if {![file exists ${cell}_partial.gds]} {
        error "Magic wrote no GDS for $cell"
    }
    file rename -force ${cell}_partial.gds $cell.gds
}
