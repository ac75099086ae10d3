# Common-centroid pair: a units or strings of A against b of B in one or
# more rows, each row ending in dummies, inside the device's ring.

# n units of the scarcer device spread evenly over a run of slots
proc prim::spread {length scarce count other} {
    set run [lrepeat $length $other]
    for {set i 0} {$i < $count} {incr i} {
        lset run [expr {int(($i + 0.5) * $length / $count)}] $scarce
    }
    return $run
}

# One mirror-symmetric row of a A and b B; the odd device, if any, takes
# the middle slot. Equal counts alternate from A outwards (ABBA).
proc prim::pair_row {a b} {
    set half [expr {($a + $b) / 2}]
    if {$a == $b} {
        set left {}
        for {set i 0} {$i < $half} {incr i} {
            lappend left [expr {$i % 2 ? "B" : "A"}]
        }
    } elseif {$a < $b} {
        set left [spread $half A [expr {$a / 2}] B]
    } else {
        set left [spread $half B [expr {$b / 2}] A]
    }
    set middle {}
    if {$a % 2} {
        set middle A
    } elseif {$b % 2} {
        set middle B
    }
    return [concat $left $middle [lreverse $left]]
}

# Rows of slots, bottom first, whose A and B centroids coincide. Every row
# holds the same share of A and of B and is mirror-symmetric, except that
# rows with an odd share of both pair off, each the other turned through
# 180 degrees. With equal shares, every other row swaps A and B when swap
# is set.
proc prim::pair_rows {a b rows {swap 1}} {
    foreach count [list $a $b] {
        if {![string is integer -strict $count] || $count < 1} {
            error "unit counts must be positive whole numbers, got $a:$b"
        }
    }
    if {![string is integer -strict $rows] || $rows < 1} {
        error "a pair has a whole number of rows, at least one, got \"$rows\""
    }
    if {$rows == 1} {
        if {$a % 2 && $b % 2} {
            error "$a:$b has no common centroid in one row: with both counts odd, A and B cannot both sit symmetrically about the middle"
        }
        return [list [pair_row $a $b]]
    }
    if {$a % $rows || $b % $rows} {
        if {$rows == 2} {
            error "$a:$b has no common centroid in two rows: each row needs half of A and half of B, so both counts must be even"
        }
        error "$a:$b has no common centroid in $rows rows: each row needs the same share of A and of B, so both counts must divide by $rows"
    }
    set share_a [expr {$a / $rows}]
    set share_b [expr {$b / $rows}]

    if {$share_a % 2 && $share_b % 2} {
        if {$rows % 2} {
            error "$a:$b has no common centroid in $rows rows: rows with an odd share of both A and B must pair off, so their number must be even"
        }
        set lower [spread [expr {$share_a + $share_b}] A $share_a B]
        if {$share_a > $share_b} {
            set lower [spread [expr {$share_a + $share_b}] B $share_b A]
        }
        set out {}
        for {set r 0} {$r < $rows} {incr r} {
            lappend out [expr {$r % 2 ? [lreverse $lower] : $lower}]
        }
        return $out
    }
    set lower [pair_row $share_a $share_b]
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        if {$swap && $share_a == $share_b && $r % 2} {
            lappend out [string map {A B B A} $lower]
        } else {
            lappend out $lower
        }
    }
    return $out
}

# prim::pair NAME TYPE A B ?-rows ROWS? ?-gates shared|separate?
#     ?-sources shared|separate? ?-series N | {NA NB}?
# A and B count strings of N units in series (one unit by default). Drains
# are always separate (DA, DB). Shared gates are G, separate ones GA and
# GB; shared sources are S, separate ones SA and SB.
proc prim::pair {name type a b args} {
    if {[llength $args] % 2} {
        error "pair options come in pairs, got \"$args\""
    }
    set options [dict create -rows 1 -gates separate -sources shared -series 1]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown pair option \"$key\""
        }
        if {$key in {-gates -sources} && $value ni {shared separate}} {
            error "$key must be shared or separate, got \"$value\""
        }
        dict set options $key $value
    }
    set series [dict get $options -series]
    set bad [expr {[llength $series] ni {1 2}}]
    foreach length $series {
        if {![string is integer -strict $length] || $length < 1} {
            set bad 1
        }
    }
    if {$bad} {
        error "-series must be one or two positive whole numbers, got \"$series\""
    }
    if {[llength $series] == 1} {
        lappend series $series
    }

    # strings of unequal length would not line up if rows swapped A and B
    set swap [expr {[lindex $series 0] == [lindex $series 1]}]
    set rows [pair_rows $a $b [dict get $options -rows] $swap]
    if {!$swap} {
        foreach row $rows {
            if {$row ne [lreverse $row]} {
                error "$a:$b in [dict get $options -rows] rows turns rows through 180 degrees, where strings of unequal length would not line up"
            }
        }
    }

    set gates [expr {[dict get $options -gates] eq "shared" ? {G G} : {GA GB}}]
    set sources [expr {[dict get $options -sources] eq "shared" ? {S S} : {SA SB}}]
    set terminals [dict create \
        A [list DA [lindex $gates 0] [lindex $sources 0]] \
        B [list DB [lindex $gates 1] [lindex $sources 1]]]
    lassign [string_rows $rows $terminals [dict create A [lindex $series 0] B [lindex $series 1]]] \
        slots devices strings
    set below [concat [lsort -unique $sources] DA DB]
    set above [lsort -unique $gates]
    set ports [concat DA DB $above [lsort -unique $sources] [rails $type]]
    return [mos_array $name $type $ports $slots $devices [list $below $above] $strings]
}
