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

# prim::mirror NAME TYPE RATIOS ?-reference UNITS? ?-rows ROWS? ?-series N?
# Output k has its ratio times the reference's units and drives Dk. The
# reference's drain is the gate net G. With a series length every unit is
# a string of N units.
proc prim::mirror {name type ratios args} {
    if {[llength $args] % 2} {
        error "mirror options come in pairs, got \"$args\""
    }
    set options [dict create -reference 1 -rows 1 -series 1]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown mirror option \"$key\""
        }
        if {![string is integer -strict $value] || $value < 1} {
            error "$key must be a positive whole number, got \"$value\""
        }
        dict set options $key $value
    }
    if {![llength $ratios]} {
        error "a mirror needs at least one output"
    }
    foreach ratio $ratios {
        if {![string is integer -strict $ratio] || $ratio < 1} {
            error "mirror ratio \"$ratio\" is not a positive whole number"
        }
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
        incr k
        dict set counts M$k [expr {$ratio * $reference}]
        dict set terminals M$k [list D$k G S]
        dict set lengths M$k $series
        lappend drains D$k
    }
    set order [interleave $counts]
    set total [llength $order]
    set what [expr {$series == 1 ? "units" : "strings"}]
    if {$total % $rows} {
        error "$total $what do not fill $rows rows evenly"
    }
    set length [expr {$total / $rows}]
    set strings {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend strings [lrange $order [expr {$r * $length}] [expr {($r + 1) * $length - 1}]]
    }
    lassign [string_rows $strings $terminals $lengths] slots devices stages

    set ports [concat G $drains S [rails $type]]
    return [mos_array $name $type $ports $slots $devices [list [concat S G $drains] G] $stages]
}
