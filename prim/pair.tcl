# Common-centroid pair: a units of A against b units of B in one or two
# rows, each row ending in dummies, inside the device's ring.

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

# rows of slots, bottom first, whose A and B centroids coincide
proc prim::pair_rows {a b rows} {
    foreach count [list $a $b] {
        if {![string is integer -strict $count] || $count < 1} {
            error "unit counts must be positive whole numbers, got $a:$b"
        }
    }
    switch -- $rows {
        1 {
            if {$a % 2 && $b % 2} {
                error "$a:$b has no common centroid in one row: with both counts odd, A and B cannot both sit symmetrically about the middle"
            }
            return [list [pair_row $a $b]]
        }
        2 {
            if {$a % 2 || $b % 2} {
                error "$a:$b has no common centroid in two rows: each row needs half of A and half of B, so both counts must be even"
            }
            set half_a [expr {$a / 2}]
            set half_b [expr {$b / 2}]
            if {$half_a % 2 && $half_b % 2} {
                # the upper row turned through 180 degrees
                set lower [spread [expr {$half_a + $half_b}] A $half_a B]
                if {$half_a > $half_b} {
                    set lower [spread [expr {$half_a + $half_b}] B $half_b A]
                }
                return [list $lower [lreverse $lower]]
            }
            set lower [pair_row $half_a $half_b]
            if {$half_a == $half_b} {
                return [list $lower [string map {A B B A} $lower]]
            }
            return [list $lower $lower]
        }
        default {
            error "a pair has one or two rows, got \"$rows\""
        }
    }
}

# prim::pair NAME TYPE A B ?-rows 1|2? ?-gates shared|separate? ?-sources shared|separate?
# Drains are always separate (DA, DB). Shared gates are G, separate ones GA
# and GB; shared sources are S, separate ones SA and SB.
proc prim::pair {name type a b args} {
    if {[llength $args] % 2} {
        error "pair options come in pairs, got \"$args\""
    }
    set options [dict create -rows 1 -gates separate -sources shared]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown pair option \"$key\""
        }
        if {$key in {-gates -sources} && $value ni {shared separate}} {
            error "$key must be shared or separate, got \"$value\""
        }
        dict set options $key $value
    }
    set rows [pair_rows $a $b [dict get $options -rows]]

    set gates [expr {[dict get $options -gates] eq "shared" ? {G G} : {GA GB}}]
    set sources [expr {[dict get $options -sources] eq "shared" ? {S S} : {SA SB}}]
    set devices [dict create \
        A [list DA [lindex $gates 0] [lindex $sources 0]] \
        B [list DB [lindex $gates 1] [lindex $sources 1]]]
    set below [concat [lsort -unique $sources] DA DB]
    set above [lsort -unique $gates]
    set ports [concat DA DB $above [lsort -unique $sources] \
        [expr {$type eq "pmos" ? {VDD VSS} : {VSS}}]]
    return [mos_array $name $type $ports $rows $devices [list $below $above]]
}
