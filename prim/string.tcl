# String cells: units in series with a contact at each end and every
# diffusion of their devices inside, so that the kit's KLayout deck compares
# each string once, as a subcircuit of the cell's name. One string of N units
# is FAMILY_stringN (D G S B); strings that share contacts are one cell,
# FAMILY_strings_N_M... (C0 to Ck from the left, G1 to Gk, B).

proc prim::string_name {type lengths} {
    if {[llength $lengths] == 1} {
        return ${type}_string$lengths
    }
    return ${type}_strings_[join $lengths _]
}

proc prim::string_cell {type lengths} {
    variable families
    variable frame

    if {![dict exists $families $type]} {
        error "device type must be one of [join [dict keys $families] {, }], got \"$type\""
    }
    if {![llength $lengths]} {
        error "a string cell holds at least one string"
    }
    foreach length $lengths {
        if {![string is integer -strict $length] || $length < 2} {
            error "a string has a whole number of units, at least two, got \"$length\""
        }
    }
    set family [dict get $families $type]
    set count [llength $lengths]
    if {$count > 1 && ![dict get $family shared]} {
        error "$type strings cannot share a contact"
    }
    lassign [dict get $family channel] channel_bottom channel_top
    set diffusion [expr {[dict get $family kind] eq "nmos" ? "ndiff" : "pdiff"}]
    set cont [dict get $family cont]
    set turned [expr {[dict get $family shared] ? 0 : "h"}]

    if {$count == 1} {
        set contacts {D S}
        set gates {G}
    } else {
        set contacts {}
        set gates {}
        for {set i 0} {$i <= $count} {incr i} {
            lappend contacts C$i
        }
        for {set i 1} {$i <= $count} {incr i} {
            lappend gates G$i
        }
    }
    set ports [expr {$count == 1 ? {D G S B} : [concat $contacts $gates B]}]
    set desc [new [string_name $type $lengths] $ports]

    # contact, unit, bare diffusion, unit, ..., unit, contact
    place desc $cont 0 0
    label desc [lindex $contacts 0] metal1 12 8 28 40
    set x 0
    set i 0
    foreach length $lengths {
        for {set k 0} {$k < $length} {incr k} {
            set ux [expr {$x + 40 + 240 * $k}]
            place desc [dict get $family unit] $ux 0
            if {$k < $length - 1} {
                paint desc $diffusion [expr {$ux + 200}] $channel_bottom [expr {$ux + 240}] $channel_top
            }
        }
        set right [expr {$x + 240 * $length}]
        place desc $cont $right 0 [expr {$i < $count - 1 ? 0 : $turned}]
        label desc [lindex $contacts $i+1] metal1 [expr {$right + 12}] 8 [expr {$right + 28}] 40

        # One metal1 bar over the gate pads gives the string one gate in
        # its cell; the deck would give it a pin per unit otherwise.
        paint desc metal1 [expr {$x + 126}] 184 [expr {$right - 86}] 200
        label desc [lindex $gates $i] metal1 [expr {$x + 126}] 184 [expr {$x + 154}] 200

        set upper [lindex $contacts $i]
        set prefix [expr {$count == 1 ? "" : "[expr {$i + 1}]_"}]
        for {set k 1} {$k <= $length} {incr k} {
            set lower [expr {$k == $length ? [lindex $contacts $i+1] : "n$prefix$k"}]
            device desc M$prefix$k $type [list $upper [lindex $gates $i] $lower B]
            set upper $lower
        }
        set x $right
        incr i
    }
    # The units and contacts carry their own well, the bare diffusion
    # between them does not; the deck gave each gap a pin of its own.
    if {[dict get $family kind] eq "pmos"} {
        paint desc nwell 0 0 [expr {$x + 40}] 200
    }
    dict set frame [dict get $desc name] [list [expr {$x + 40}] 200]
    return $desc
}

# one instance of a generated cell; the cell's description goes with it
proc prim::instance {descVar name cell terminals} {
    upvar 1 $descVar desc
    set cell_name [dict get $cell name]
    if {[llength $terminals] != [llength [dict get $cell ports]]} {
        error "$name has [llength $terminals] nets, $cell_name has [llength [dict get $cell ports]] ports"
    }
    if {[dict exists $desc cells $cell_name] && [dict get $desc cells $cell_name] ne $cell} {
        error "[dict get $desc name] holds two different cells named $cell_name"
    }
    dict set desc cells $cell_name $cell
    dict lappend desc devices [list $name $cell_name $terminals {}]
}

# Every leaf that a description places, its generated cells opened up, as
# {leaf x y orient} in the description's own coordinates. A leaf inside a
# turned cell carries the orientation of both; cells and leaves are placed
# upright, mirrored (h), upside down (v) or both (180).
proc prim::leaf_places {desc} {
    set flips {0 {0 0} h {1 0} v {0 1} 180 {1 1}}
    set out {}
    foreach place [dict get $desc places] {
        lassign $place leaf x y orient
        if {![dict exists $desc cells $leaf]} {
            lappend out $place
            continue
        }
        if {![dict exists $flips $orient]} {
            error "generated cell $leaf is placed as $orient, not as 0, h, v or 180"
        }
        lassign [dict get $flips $orient] flip_x flip_y
        lassign [size $leaf] width height
        foreach inner [leaf_places [dict get $desc cells $leaf]] {
            lassign $inner child u v turn
            if {![dict exists $flips $turn]} {
                error "leaf $child of $leaf is placed as $turn, not as 0, h, v or 180"
            }
            lassign [size $child $turn] w h
            if {$flip_x} {
                set u [expr {$width - $u - $w}]
            }
            if {$flip_y} {
                set v [expr {$height - $v - $h}]
            }
            lassign [dict get $flips $turn] turn_x turn_y
            set both [list [expr {$turn_x ^ $flip_x}] [expr {$turn_y ^ $flip_y}]]
            set turn [lindex [dict keys [dict filter $flips value $both]] 0]
            lappend out [list $child [expr {$x + $u}] [expr {$y + $v}] $turn]
        }
    }
    return $out
}
