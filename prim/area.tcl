# Area of a layout description before it is drawn, and its comparison
# with signoff's area figures

# Outline of every placed leaf and every painted shape in um^2
proc prim::area {desc} {
    variable unit_um
    if {[catch {dict size $desc}]} {
        error "not a layout description: \"[string range $desc 0 40]\""
    }
    foreach key {name places paint} {
        if {![dict exists $desc $key]} {
            error "layout description has no $key"
        }
    }
    set name [dict get $desc name]
    foreach place [dict get $desc places] {
        lassign $place leaf x y orient
        if {[llength $place] != 4 || ![string is integer -strict $x] || ![string is integer -strict $y]} {
            error "$name: placement \"$place\" is not {leaf x y orient}"
        }
    }
    foreach shape [dict get $desc paint] {
        if {[llength $shape] != 5} {
            error "$name: shape \"$shape\" is not {layer x1 y1 x2 y2}"
        }
        foreach value [lrange $shape 1 end] {
            if {![string is integer -strict $value]} {
                error "$name: shape \"$shape\" is not {layer x1 y1 x2 y2}"
            }
        }
    }
    lassign [bounds $desc] x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1) * $unit_um * $unit_um}]
}

# Areas (cell -> um^2) against signoff's figures (CELL.area_um2 -> um^2),
# each within PERCENT of signoff's. Returns {ok LINES}; the last line
# names the largest difference.
proc prim::area_check {areas figures percent} {
    set ok 1
    set lines {}
    set worst ""
    dict for {cell area} $areas {
        set key $cell.area_um2
        if {![dict exists $figures $key]} {
            lappend lines "FAIL  area $cell: signoff gave no $key"
            set ok 0
            continue
        }
        set figure [dict get $figures $key]
        if {![string is double -strict $figure] || !($figure > 0) || $figure == Inf} {
            lappend lines "FAIL  area $cell: signoff's $key is \"$figure\", not a positive area"
            set ok 0
            continue
        }
        set off [expr {100.0 * ($area - $figure) / $figure}]
        set line [format "area %s %.2f um2, signoff %s um2, %+.2f %%" $cell $area $figure $off]
        if {abs($off) <= $percent} {
            lappend lines "PASS  $line"
        } else {
            lappend lines "FAIL  $line (limit $percent %)"
            set ok 0
        }
        if {$worst eq "" || abs($off) > abs($worst_off)} {
            set worst $cell
            set worst_off $off
        }
    }
    if {$worst eq ""} {
        lappend lines "FAIL  area: no cell compared"
        return [list 0 $lines]
    }
    lappend lines [format "largest difference %+.2f %% (%s)" $worst_off $worst]
    return [list $ok $lines]
}
