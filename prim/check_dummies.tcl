# Dummy check: every MOS row starts and ends with a dummy leaf

namespace eval prim::geometry {
    # leaves of a MOS row, and the leaves the dummy check steps over
    variable row_leaves {
        nmos_unit pmos_unit pmos_narrow_unit nmos_cont pmos_cont pmos_narrow_cont
        nmos_dummy pmos_dummy pmos_narrow_dummy
    }
    variable dummy_leaves {nmos_dummy pmos_dummy pmos_narrow_dummy}
    variable other_leaves {ptap_* ntap_* strap npn_unit}
}

# Leaves whose boxes overlap in y by some length, taken transitively, make
# one row. Returns the rows from the bottom up, each a list of uses.
proc prim::geometry::rows {leaves} {
    set rows {}
    set row {}
    set top ""
    set keyed [lmap use $leaves {list [lindex [dict get $use parent] 1] $use}]
    foreach pair [lsort -integer -index 0 $keyed] {
        set use [lindex $pair 1]
        lassign [dict get $use parent] - y1 - y2
        if {[llength $row] && $y1 >= $top} {
            lappend rows $row
            set row {}
        }
        if {![llength $row] || $y2 > $top} {
            set top $y2
        }
        lappend row $use
    }
    if {[llength $row]} {
        lappend rows $row
    }
    return $rows
}

# Dummy check of one layout: every MOS row starts and ends with a dummy
# leaf. Returns {ok LINES}.
proc prim::geometry::dummies {path} {
    variable row_leaves
    variable dummy_leaves
    variable other_leaves
    set mag [read_mag $path]

    # Generated cells are opened down to their leaves. A leaf the check
    # does not know may hold a row of its own, so it stops the check rather
    # than being stepped over.
    set leaves {}
    foreach use [leaf_uses $path $mag] {
        set cell [dict get $use cell]
        set where [dict get $use where]
        if {$cell in $row_leaves} {
            lassign [dict get $use parent] x1 y1 x2 y2
            if {$x1 == $x2 || $y1 == $y2} {
                error "$where: $cell [dict get $use instance] has no area"
            }
            lappend leaves $use
            continue
        }
        set known 0
        foreach pattern $other_leaves {
            if {[string match $pattern $cell]} {
                set known 1
            }
        }
        if {!$known} {
            error "$where: cell $cell of [dict get $use instance] is no leaf the dummy check knows"
        }
    }
    if {![llength $leaves]} {
        error "$path places no MOS row, so the dummy check has nothing to judge"
    }

    set ok 1
    set lines {}
    set number 0
    foreach row [rows $leaves] {
        incr number
        set boxes [lmap use $row {dict get $use parent}]
        lassign [outline $boxes] x1 y1 x2 y2
        set name [format "row %d at y %.3f to %.3f um" $number [expr {$y1 / 1000.0}] [expr {$y2 / 1000.0}]]

        # every leaf on the outer edge must be a dummy; several may share it
        set misses {}
        foreach {side index edge} [list "starts on the left" 0 $x1 "ends on the right" 2 $x2] {
            set ends {}
            foreach use $row box $boxes {
                if {[lindex $box $index] == $edge && [dict get $use cell] ni $dummy_leaves} {
                    lappend ends "[dict get $use cell] [dict get $use instance]"
                }
            }
            foreach end [lsort -dictionary $ends] {
                lappend misses "dummy missing: $name $side with $end"
            }
        }
        if {[llength $misses]} {
            set ok 0
            lappend lines {*}$misses
        } else {
            set count [expr {[llength $row] == 1 ? "1 leaf" : "[llength $row] leaves"}]
            lappend lines "$name: $count, dummy at both ends"
        }
    }
    return [list $ok $lines]
}

