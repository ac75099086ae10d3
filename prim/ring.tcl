# Guard ring: p-tap (ptap) or n-well (ntap) segments in a closed loop
# around a box given in um. The box is rounded out to the segment pitch.

namespace eval prim {
    variable segment_pitch 120
}

proc prim::ring_box {box} {
    variable grid
    variable segment_pitch
    variable unit_um

    if {[llength $box] != 4} {
        error "ring box must be {x1 y1 x2 y2} in um, got \"$box\""
    }
    foreach value $box {
        if {![string is double -strict $value]
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "ring box \"$box\" holds \"$value\", which is not a number"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 < $x1 || $y2 < $y1} {
        error "ring box \"$box\" is negative"
    }
    if {$x2 == $x1 || $y2 == $y1} {
        error "ring box \"$box\" is empty"
    }

    # snap the corner down to the grid, round the size up to whole segments
    set left [expr {int(floor($x1 / $unit_um / $grid + 1e-9)) * $grid}]
    set bottom [expr {int(floor($y1 / $unit_um / $grid + 1e-9)) * $grid}]
    set width [expr {$x2 / $unit_um - $left}]
    set height [expr {$y2 / $unit_um - $bottom}]
    set columns [expr {int(ceil($width / $segment_pitch - 1e-9))}]
    set rows [expr {int(ceil($height / $segment_pitch - 1e-9))}]
    return [list $left $bottom [expr {$left + $columns * $segment_pitch}] \
                 [expr {$bottom + $rows * $segment_pitch}]]
}

# Adds the ring to the description and returns its inner and outer box in
# units. The net label goes on metal1 of the first bottom segment.
proc prim::guard_ring {descVar kind box {net ""}} {
    upvar 1 $descVar desc
    variable segment_pitch

    if {$kind ni {ptap ntap}} {
        error "ring kind must be ptap or ntap, got \"$kind\""
    }
    lassign [ring_box $box] x1 y1 x2 y2
    lassign [size ${kind}_seg] - width

    # sides
    for {set x $x1} {$x < $x2} {incr x $segment_pitch} {
        place desc ${kind}_seg $x [expr {$y1 - $width}]
        place desc ${kind}_seg $x $y2
    }
    for {set y $y1} {$y < $y2} {incr y $segment_pitch} {
        place desc ${kind}_seg [expr {$x1 - $width}] $y 90
        place desc ${kind}_seg $x2 $y 90
    }

    # corners, drawn for the lower left
    place desc ${kind}_corner [expr {$x1 - $width}] [expr {$y1 - $width}] 0
    place desc ${kind}_corner $x2 [expr {$y1 - $width}] h
    place desc ${kind}_corner [expr {$x1 - $width}] $y2 v
    place desc ${kind}_corner $x2 $y2 180

    if {$kind eq "ntap"} {
        paint desc nwell $x1 $y1 $x2 $y2
    }
    if {$net ne ""} {
        paint desc metal1 $x1 [expr {$y1 - $width}] [expr {$x1 + $segment_pitch}] $y1
        label desc $net metal1 $x1 [expr {$y1 - $width}] [expr {$x1 + $segment_pitch}] $y1
    }
    return [list [list $x1 $y1 $x2 $y2] \
        [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]]
}
