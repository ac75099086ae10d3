# 1:N current mirror: a diode-connected reference and any number of outputs,
# each a whole multiple of the reference, interdigitated on one shared
# source in one or more rows.

# Slot order of units of several devices, each spread over the whole run:
# every slot goes to the device furthest behind its share.
proc prim::interleave {counts} {
    set total 0
    dict for {device count} $counts {
        incr total $count
    }
    set placed [dict map {device count} $counts {expr 0}]
    set order {}
    for {set i 1} {$i <= $total} {incr i} {
        set best ""
        dict for {device count} $counts {
            set lag [expr {$i * $count - [dict get $placed $device] * $total}]
            if {$best eq "" || $lag > $best_lag} {
                set best $device
                set best_lag $lag
            }
        }
        dict incr placed $best
        lappend order $best
    }
    return $order
}

# Rows of the devices of COUNTS, R rows of equal length, where the slot at
# row r, place c holds the same device as the slot at R-1-r, C-1-c. Turned
# through 180 degrees the rows then hold every device in the same slots, so
# every device has its centroid at the middle. The reference takes the
# slots nearest the middle, weighing a place along a row as WIDTH rows; the
# others are spread over the rest. Returns {} where no such rows exist: a
# device with an odd count needs the middle slot, which only an odd number
# of rows of odd length has, and only one device can take it.
proc prim::centred_rows {counts rows reference width} {
    set total 0
    set odd {}
    dict for {device count} $counts {
        incr total $count
        if {$count % 2} {
            lappend odd $device
        }
    }
    if {$total % $rows} {
        return {}
    }
    set length [expr {$total / $rows}]
    set middle [expr {$total % 2 ? ($total - 1) / 2 : -1}]
    if {[llength $odd] != ($middle >= 0)} {
        return {}
    }
    set slots [lrepeat $total ""]
    set halves [dict map {device count} $counts {expr {$count / 2}}]
    if {$middle >= 0} {
        lset slots $middle [lindex $odd 0]
    }

    # the reference's half on the lower half's slots nearest the middle
    set half [expr {$total / 2}]
    set near {}
    for {set i 0} {$i < $half} {incr i} {
        set dr [expr {$i / $length - ($rows - 1) / 2.0}]
        set dc [expr {$i % $length - ($length - 1) / 2.0}]
        lappend near [list $i [expr {($dc * $width) ** 2 + $dr ** 2}]]
    }
    set near [lsort -real -index 1 [lsort -integer -index 0 $near]]
    foreach entry [lrange $near 0 [dict get $halves $reference]-1] {
        lset slots [lindex $entry 0] $reference
    }
    dict set halves $reference 0

    # the others spread over the rest of the lower half, then turned
    set order [interleave [dict filter $halves script {device count} {expr {$count > 0}}]]
    for {set i 0} {$i < $half} {incr i} {
        if {[lindex $slots $i] eq ""} {
            set order [lassign $order device]
            lset slots $i $device
        }
        lset slots [expr {$total - 1 - $i}] [lindex $slots $i]
    }
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend out [lrange $slots [expr {$r * $length}] [expr {($r + 1) * $length - 1}]]
    }
    return $out
}

# prim::mirror NAME TYPE RATIOS ?-reference UNITS? ?-rows ROWS? ?-series N?
# Output k has its ratio times the reference's units (a whole number) and
# drives Dk. The reference's drain is the gate net G. With a series length
# every unit is a string of N units. The rows are turned through 180
# degrees onto themselves where the counts allow it (centred_rows), and
# interleaved in order otherwise. With more than one output the drains
# leave on metal3 columns.
proc prim::mirror {name type ratios args} {
    set options [whole_options mirror {-reference 1 -rows 1 -series 1} $args]
    if {![llength $ratios]} {
        error "a mirror needs at least one output"
    }
    set reference [dict get $options -reference]
    set rows [dict get $options -rows]
    set series [dict get $options -series]

    set counts [dict create R $reference]
    set terminals [dict create R {G G S}]
    set lengths [dict create R $series]
    set drains {}
    set k 0
    foreach ratio $ratios {
        if {![string is double -strict $ratio] || !($ratio > 0) || $ratio == Inf} {
            error "mirror ratio \"$ratio\" is not a positive number"
        }
        set units [expr {$ratio * $reference}]
        if {$units != round($units)} {
            error "mirror ratio $ratio of $reference reference units is not a whole number of units"
        }
        incr k
        dict set counts M$k [expr {round($units)}]
        dict set terminals M$k [list D$k G S]
        dict set lengths M$k $series
        lappend drains D$k
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set what [expr {$series == 1 ? "units" : "strings"}]
    if {$total % $rows} {
        error "$total $what do not fill $rows rows evenly"
    }
    # a place along a row is N slots of 2.4 um, a row about 4 um high
    set strings [centred_rows $counts $rows R [expr {2.4 * $series / 4.0}]]
    if {![llength $strings]} {
        set order [interleave $counts]
        set length [expr {$total / $rows}]
        for {set r 0} {$r < $rows} {incr r} {
            lappend strings [lrange $order [expr {$r * $length}] [expr {($r + 1) * $length - 1}]]
        }
    }
    lassign [string_rows $strings $terminals $lengths] slots devices stages

    set ports [concat G $drains S [rails $type]]
    if {[llength $drains] > 1} {
        return [mos_array $name $type $ports $slots $devices {S G} $stages [concat G $drains]]
    }
    return [mos_array $name $type $ports $slots $devices [list [concat S G $drains] G] $stages]
}
