# Placement helper: an instance is described once, as a dict, and both the
# Magic drawing and the SPICE netlist are written from that description.
# Coordinates are integers in the leaves' own unit of 10 nm.

namespace eval prim {
    variable unit_um 0.01
    variable grid 20

    # leaf frames, width and height
    variable frame [dict create \
        nmos_unit {200 200} pmos_unit {200 200} \
        nmos_cont {40 200}  pmos_cont {40 200} \
        nmos_dummy {280 200} pmos_dummy {280 200} \
        pmos_narrow_unit {200 200} pmos_narrow_cont {40 200} pmos_narrow_dummy {280 200} \
        strap {40 40} npn_unit {630 670} \
        ptap_seg {120 60} ptap_corner {60 60} \
        ntap_seg {120 80} ntap_corner {80 80}]

    # kit device and netlist parameters of each unit leaf
    variable unit_device [dict create \
        nmos {model sg13_lv_nmos params {w=1u l=2u ng=1}} \
        pmos {model sg13_lv_pmos params {w=1u l=2u ng=1}} \
        pmos_narrow {model sg13_lv_pmos params {w=0.15u l=2u ng=1}} \
        npn  {model npn13G2 params {Nx=1}}]

    # Leaves of each MOS family and the channel's extent in y. The narrow
    # contact end widens its diffusion for the contact on one side only, so
    # it is turned to face its unit and cannot be shared by two units.
    variable families [dict create \
        nmos {kind nmos unit nmos_unit cont nmos_cont dummy nmos_dummy channel {40 140} shared 1} \
        pmos {kind pmos unit pmos_unit cont pmos_cont dummy pmos_dummy channel {40 140} shared 1} \
        pmos_narrow {kind pmos unit pmos_narrow_unit cont pmos_narrow_cont dummy pmos_narrow_dummy \
                     channel {125 140} shared 0}]
}

proc prim::new {name ports} {
    return [dict create name $name ports $ports places {} paint {} labels {} devices {} cells {}]
}

proc prim::on_grid {args} {
    variable grid
    foreach value $args {
        if {![string is integer -strict $value] || $value % $grid != 0} {
            error "coordinate $value is not on the $grid-unit placement grid"
        }
    }
}

# leaf size after an orientation of 90 or 270 degrees
proc prim::size {leaf {orient 0}} {
    variable frame
    if {![dict exists $frame $leaf]} {
        error "unknown leaf $leaf"
    }
    lassign [dict get $frame $leaf] width height
    if {$orient in {90 270 90h 90v 270h 270v}} {
        return [list $height $width]
    }
    return [list $width $height]
}

proc prim::place {descVar leaf x y {orient 0}} {
    upvar 1 $descVar desc
    on_grid $x $y
    size $leaf $orient
    dict lappend desc places [list $leaf $x $y $orient]
}

proc prim::paint {descVar layer x1 y1 x2 y2} {
    upvar 1 $descVar desc
    dict lappend desc paint [list $layer {*}[box_normal $x1 $y1 $x2 $y2]]
}

proc prim::label {descVar net layer x1 y1 x2 y2} {
    upvar 1 $descVar desc
    if {$net ni [dict get $desc ports]} {
        error "label $net is not a port of [dict get $desc name]"
    }
    dict lappend desc labels [list $net $layer {*}[box_normal $x1 $y1 $x2 $y2]]
}

# one kit device; terminals in the kit's order
proc prim::device {descVar name type terminals} {
    upvar 1 $descVar desc
    variable unit_device
    dict lappend desc devices [list $name [dict get $unit_device $type model] $terminals \
        [dict get $unit_device $type params]]
}

proc prim::box_normal {x1 y1 x2 y2} {
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                 [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# bounding box of every placed leaf
proc prim::extent {desc} {
    set boxes {}
    foreach place [dict get $desc places] {
        lassign $place leaf x y orient
        lassign [size $leaf $orient] width height
        lappend boxes [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
    }
    if {![llength $boxes]} {
        error "[dict get $desc name] places no leaf"
    }
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# bounding box of every placed leaf and every painted shape
proc prim::bounds {desc} {
    lassign [extent $desc] x1 y1 x2 y2
    foreach shape [dict get $desc paint] {
        lassign $shape - a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Options of a generator that are all positive whole numbers: DEFAULTS
# with ARGUMENTS ({-key value ...}) over them, each key known
proc prim::whole_options {kind defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$kind options come in pairs, got \"$arguments\""
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown $kind option \"$key\""
        }
        if {![string is integer -strict $value] || $value < 1} {
            error "$key must be a positive whole number, got \"$value\""
        }
        dict set options $key $value
    }
    return $options
}

# rail ports of a MOS family: nMOS sits on VSS, pMOS on VDD with VSS outside
proc prim::rails {type} {
    variable families
    if {![dict exists $families $type]} {
        error "device type must be one of [join [dict keys $families] {, }], got \"$type\""
    }
    return [expr {[dict get $families $type kind] eq "pmos" ? {VDD VSS} : {VSS}}]
}
