# Devices side by side that need no common centroid: each device's units,
# or strings of units, in one run, the devices in the order given, filling
# the rows in turn.

# prim::group NAME TYPE DEVICES ?-rows ROWS?
# DEVICES: {name drain gate source count length} each, COUNT strings of
# LENGTH units (1 for single units). The ports are the devices' nets and
# the rails; every row must hold the same number of slots, and a string
# stays in one row.
proc prim::group {name type devices args} {
    set rows [dict get [whole_options group {-rows 1} $args] -rows]
    if {![llength $devices]} {
        error "$name: a group needs at least one device"
    }
    set rails [rails $type]
    set terminals [dict create]
    set lengths [dict create]
    set order {}
    set slots 0
    foreach device $devices {
        if {[llength $device] != 6} {
            error "$name: device \"$device\" is not {name drain gate source count length}"
        }
        lassign $device device_name drain gate source count length
        if {[dict exists $terminals $device_name]} {
            error "$name: device $device_name is listed twice"
        }
        foreach value [list $count $length] {
            if {![string is integer -strict $value] || $value < 1} {
                error "$name: device $device_name has count $count and length $length, not positive whole numbers"
            }
        }
        foreach net [list $drain $gate $source] {
            if {$net in $rails} {
                error "$name: device $device_name is on $net, which is the ring's rail"
            }
        }
        dict set terminals $device_name [list $drain $gate $source]
        dict set lengths $device_name $length
        for {set i 0} {$i < $count} {incr i} {
            lappend order $device_name
        }
        incr slots [expr {$count * $length}]
    }
    if {$slots % $rows} {
        error "$name: $slots slots do not fill $rows rows evenly"
    }

    # strings in order, a new row where the slots of one are full
    set width [expr {$slots / $rows}]
    set strings {}
    set row {}
    set filled 0
    foreach device_name $order {
        lappend row $device_name
        incr filled [dict get $lengths $device_name]
        if {$filled > $width} {
            error "$name: a string of $device_name would cross from one row into the next"
        }
        if {$filled == $width} {
            lappend strings $row
            set row {}
            set filled 0
        }
    }
    lassign [string_rows $strings $terminals $lengths] slot_rows stage_devices stages

    set contacts {}
    set gates {}
    dict for {device_name nets} $terminals {
        lassign $nets drain gate source
        lappend contacts $drain $source
        lappend gates $gate
    }
    set contacts [lsort -unique $contacts]
    set gates [lsort -unique $gates]
    set ports [concat [lsort -unique [concat $contacts $gates]] $rails]
    return [mos_array $name $type $ports $slot_rows $stage_devices [list $contacts $gates] $stages {} 0]
}
