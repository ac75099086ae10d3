# Centroid check of pairs and mirrors, from the channels and the nets that
# reach them

# Channel rects of one layer that share an edge make one device. Returns
# the devices, each {layer rects}.
proc prim::geometry::devices {channels layers} {
    lassign [connect $channels $layers] roots grid
    set groups [dict create]
    set i 0
    foreach box $channels layer $layers root $roots {
        foreach hit [meeting $grid $channels $box $layer] {
            lassign $hit j dx dy
            if {$dx > 0 && $dy > 0 && $j != $i} {
                error "$layer channels overlap at [um_box $box] um and [um_box [lindex $channels $j]] um"
            }
        }
        dict lappend groups $root $box
        incr i
    }
    set out {}
    dict for {root rects} $groups {
        lappend out [list [lindex $layers $root] $rects]
    }
    return $out
}

# sum of area, area times (x1 + x2) and area times (y1 + y2), all exact
proc prim::geometry::moments {rects} {
    set area 0
    set xs 0
    set ys 0
    foreach box $rects {
        lassign $box x1 y1 x2 y2
        set piece [expr {($x2 - $x1) * ($y2 - $y1)}]
        incr area $piece
        incr xs [expr {$piece * ($x1 + $x2)}]
        incr ys [expr {$piece * ($y1 + $y2)}]
    }
    return [list $area $xs $ys]
}

# The channels of a layout and the nets their diffusion reaches, with the
# nets that the top file's labels name. Returns a dict: devices (each
# {layer rects}), reach (per device, the nets of its two diffusion sides),
# named (label text -> nets) and bare (nets of diffusion alone).
proc prim::geometry::channel_nets {path mag} {
    variable planes
    variable channels

    # flat conductors and channels, leaving out rects of no area
    set boxes {}
    set layers {}
    set sheets {}
    set channel_rects {}
    set channel_layers {}
    foreach {layer box} [flatten $path $mag] {
        lassign $box x1 y1 x2 y2
        if {$x1 == $x2 || $y1 == $y2} {
            continue
        }
        if {$layer in $channels} {
            lappend channel_rects $box
            lappend channel_layers $layer
        } else {
            lappend boxes $box
            lappend layers $layer
            lappend sheets [dict get $planes $layer]
        }
    }
    lassign [connect $boxes $sheets] nets grid

    set named [dict create]
    foreach label [dict get $mag labels] {
        set layer [dict get $label layer]
        set text [dict get $label text]
        set where "$path:[dict get $label line]: label $text on $layer"
        if {![dict exists $planes $layer]} {
            error "$where lands on no conductor"
        }
        # A label lying on one net and only touching another names the one
        # it lies on. A label on a contact layer names only that contact.
        set inside {}
        set edge {}
        foreach hit [meeting $grid $boxes [dict get $label box] [dict get $planes $layer]] {
            lassign $hit j dx dy
            if {$layer ni [list [lindex $layers $j] {*}[dict get $planes [lindex $layers $j]]]} {
                continue
            }
            if {$dx > 0 && $dy > 0} {
                lappend inside [lindex $nets $j]
            } else {
                lappend edge [lindex $nets $j]
            }
        }
        set found [lsort -unique [expr {[llength $inside] ? $inside : $edge}]]
        if {![llength $found]} {
            error "$where lands on no conductor"
        }
        if {[llength $found] > 1} {
            error "$where meets [llength $found] separate nets"
        }
        dict lappend named $text [lindex $found 0]
    }

    set found [devices $channel_rects $channel_layers]
    set reach {}
    foreach device $found {
        lassign $device layer rects
        set sides {}
        foreach box $rects {
            foreach hit [meeting $grid $boxes $box [string map {nmos ndiff pmos pdiff} $layer]] {
                lassign $hit j dx dy
                if {$dx + $dy > 0} {
                    lappend sides [lindex $nets $j]
                }
            }
        }
        lappend reach [lsort -unique $sides]
    }

    # nets of bare diffusion, with no contact up to metal
    set covered [dict create]
    foreach net $nets layer $layers {
        if {$layer ni {ndiff pdiff}} {
            dict set covered $net 1
        }
    }
    set bare [lsort -unique [lmap net $nets {
        if {[dict exists $covered $net]} continue
        set net
    }]]
    return [dict create devices $found reach $reach named $named bare $bare]
}

# Devices that each drain label reaches. From the labelled net the walk
# goes through a device to the net on its other side and on, as long as
# that net is bare diffusion with no label, the inner node of a series
# string, so a string counts with every stage. A net with a contact is a
# terminal, labelled or not, and the walk stops there.
# Returns {groups left misses}: groups maps each drain to its devices'
# rects, left counts the devices that no drain reaches, and misses holds
# the drains that share a net and the devices that two drains reach.
proc prim::geometry::drain_groups {layout drains} {
    set named [dict get $layout named]
    set reach [dict get $layout reach]
    set devices [dict get $layout devices]
    set misses {}

    set inner [dict create]
    foreach net [dict get $layout bare] {
        dict set inner $net 1
    }
    foreach net [concat {*}[dict values $named]] {
        dict unset inner $net
    }
    set start [dict create]
    foreach name $drains {
        dict set start $name [lsort -unique [dict get $named $name]]
        if {[llength [dict get $start $name]] > 1} {
            lappend misses "centroid miss: the $name labels sit on [llength [dict get $start $name]] separate nets"
        }
    }
    for {set i 0} {$i < [llength $drains]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $drains]} {incr j} {
            set one [lindex $drains $i]
            set two [lindex $drains $j]
            set nets [concat [dict get $start $one] [dict get $start $two]]
            if {[llength [lsort -unique $nets]] < [llength $nets]} {
                lappend misses "centroid miss: $one and $two are one net"
            }
        }
    }

    # devices on each net
    set on [dict create]
    set index 0
    foreach sides $reach {
        foreach net $sides {
            dict lappend on $net $index
        }
        incr index
    }

    set owners [dict create]
    foreach name $drains {
        set seen [dict create]
        set queue [dict get $start $name]
        foreach net $queue {
            dict set seen $net 1
        }
        while {[llength $queue]} {
            set queue [lassign $queue net]
            if {![dict exists $on $net]} {
                continue
            }
            foreach device [dict get $on $net] {
                if {[dict exists $owners $device] && $name in [dict get $owners $device]} {
                    continue
                }
                dict lappend owners $device $name
                foreach other [lindex $reach $device] {
                    if {![dict exists $inner $other] || [dict exists $seen $other]} {
                        continue
                    }
                    dict set seen $other 1
                    lappend queue $other
                }
            }
        }
    }

    set groups [dict create]
    foreach name $drains {
        dict set groups $name {}
    }
    set both {}
    set left 0
    set index 0
    foreach device $devices {
        set rects [lindex $device 1]
        if {![dict exists $owners $index]} {
            incr left
        } elseif {[llength [dict get $owners $index]] > 1} {
            lappend both [list [outline $rects] [dict get $owners $index]]
        } else {
            dict lappend groups [dict get $owners $index] $rects
        }
        incr index
    }
    foreach entry [lsort -integer -index {0 0} [lsort -integer -index {0 1} $both]] {
        lassign $entry box names
        set names [lsort -command [list order_of $drains] $names]
        lappend misses "centroid miss: device at [um_box $box] um reaches both [join $names { and }]"
    }
    return [list $groups $left $misses]
}

proc prim::geometry::order_of {names one two} {
    expr {[lsearch -exact $names $one] - [lsearch -exact $names $two]}
}

# area-weighted centroid of a group as {area xs ys} and its line
proc prim::geometry::group_centroid {name rects} {
    lassign [moments [concat {*}$rects]] area xs ys
    set den [expr {2000 * $area}]
    return [list [list $area $xs $ys] \
        "$name centroid [decimals $xs $den 3] [decimals $ys $den 3] um, [llength $rects] devices"]
}

# The offset of ONE from TWO, each {area xs ys}, is apart / scale nm.
# Comparing the whole numbers keeps a 1.0 nm offset a pass whatever the
# rounding. Returns {offset misses}, the larger miss first.
proc prim::geometry::offset {one two name other} {
    lassign $one area(1) xs(1) ys(1)
    lassign $two area(2) xs(2) ys(2)
    set scale [expr {2 * $area(1) * $area(2)}]
    set apart(x) [expr {$xs(1) * $area(2) - $xs(2) * $area(1)}]
    set apart(y) [expr {$ys(1) * $area(2) - $ys(2) * $area(1)}]
    set offset "[decimals $apart(x) $scale 1] [decimals $apart(y) $scale 1] nm"

    set axes {x y}
    if {abs($apart(y)) > abs($apart(x))} {
        set axes {y x}
    }
    set words {x {{right of} {left of}} y {above below}}
    set misses {}
    foreach axis $axes {
        if {abs($apart($axis)) > $scale} {
            set way [lindex [dict get $words $axis] [expr {$apart($axis) < 0}]]
            set value [decimals [expr {abs($apart($axis))}] $scale 3]
            lappend misses "centroid miss: in $axis, $name lies $value nm $way $other (limit 1 nm)"
        }
    }
    return [list $offset $misses]
}

# Centroid check of a common-centroid pair: the devices that the DA drain
# reaches and those that the DB drain reaches must share their centroid to
# 1 nm in x and in y. Returns {ok LINES}.
proc prim::geometry::centroid {path} {
    set mag [read_mag $path]
    set texts [lmap label [dict get $mag labels] {dict get $label text}]
    foreach name {DA DB} {
        if {$name ni $texts} {
            error "$path has no $name label, so it is not a pair instance"
        }
    }
    lassign [drain_groups [channel_nets $path $mag] {DA DB}] groups left misses

    set lines {}
    set found {}
    foreach name {A B} {
        set rects [dict get $groups D$name]
        if {![llength $rects]} {
            lappend misses "centroid miss: no device reaches D$name"
            continue
        }
        lassign [group_centroid $name $rects] sums($name) line
        lappend lines $line
        lappend found $name
    }
    if {[llength $found] == 2} {
        lassign [offset $sums(A) $sums(B) A B] offset apart
        lappend lines "offset $offset"
        lappend misses {*}$apart
    }
    lappend lines "$left devices reach neither drain and are left out"
    return [list [expr {![llength $misses]}] [concat $lines $misses]]
}

# Centroid check of a mirror: every output drain D1, D2, ... must reach
# devices whose centroid lies within 1 nm of the reference diode's, the
# devices that the gate net G reaches through their diffusion. Returns
# {ok LINES}.
proc prim::geometry::mirror {path} {
    set mag [read_mag $path]
    set texts [lmap label [dict get $mag labels] {dict get $label text}]
    if {"G" ni $texts} {
        error "$path has no G label, so it is not a mirror instance"
    }
    set outputs [lsort -dictionary -unique [lsearch -all -inline -regexp $texts {^D[0-9]+$}]]
    if {![llength $outputs]} {
        error "$path has no output label D1, D2, ..., so it is not a mirror instance"
    }
    lassign [drain_groups [channel_nets $path $mag] [concat G $outputs]] groups left misses

    set lines {}
    set rects [dict get $groups G]
    if {![llength $rects]} {
        lappend misses "centroid miss: no device reaches G, so there is no reference diode"
    } else {
        lassign [group_centroid reference $rects] reference line
        lappend lines $line
    }
    foreach name $outputs {
        set rects [dict get $groups $name]
        if {![llength $rects]} {
            lappend misses "centroid miss: no device reaches $name"
            continue
        }
        lassign [group_centroid $name $rects] sums line
        lappend lines $line
        if {[info exists reference]} {
            lassign [offset $sums $reference $name {the reference}] offset apart
            lappend lines "$name offset $offset"
            lappend misses {*}$apart
        }
    }
    lappend lines "$left devices reach no labelled drain and are left out"
    return [list [expr {![llength $misses]}] [concat $lines $misses]]
}
