# A row of unit fingers in parallel between two dummies, inside its ring.
# Fingers share diffusion: contact, unit, contact, unit, ... contact, with
# sources on the even contacts and drains on the odd ones. nmos sits in a
# p-tap ring (VSS); pmos sits in an n-well ring (VDD) with a p-tap ring
# (VSS) around that.

namespace eval prim {
    variable row_clearance {60 100}
    variable finger_pitch 240
}

proc prim::mos_row {name type fingers} {
    variable unit_um
    variable row_clearance
    variable finger_pitch

    if {$type ni {nmos pmos}} {
        error "device type must be nmos or pmos, got \"$type\""
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "finger count must be a positive whole number, got \"$fingers\""
    }
    set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    set ports [expr {$type eq "nmos" ? {D G S VSS} : {D G S VDD VSS}}]
    set desc [new $name $ports]

    place desc ${type}_dummy 0 0
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {320 + $finger_pitch * $k}]
        place desc ${type}_cont $x 0
        if {$k % 2 == 0} {
            place desc strap $x -40
            lappend sources $x
        } else {
            paint desc metal1 [expr {$x + 12}] -80 [expr {$x + 28}] 0
            place desc strap $x -120
            lappend drains $x
        }
        if {$k < $fingers} {
            place desc ${type}_unit [expr {$x + 40}] 0
            place desc strap [expr {$x + 120}] 200
            lappend gates [expr {$x + 120}]
        }
    }
    place desc ${type}_dummy [expr {$x + 80}] 0

    # terminal buses on metal2, one label each
    foreach {net xs y} [list S $sources -40 D $drains -120 G $gates 200] {
        set x1 [lindex $xs 0]
        set x2 [expr {[lindex $xs end] + 40}]
        paint desc metal2 $x1 $y $x2 [expr {$y + 40}]
        label desc $net metal2 $x1 $y [expr {$x1 + 40}] [expr {$y + 40}]
    }

    # ring around the row, dummies tied down to it
    lassign [extent $desc] x1 y1 x2 y2
    lassign $row_clearance side below
    set box [list [expr {($x1 - $side) * $unit_um}] [expr {($y1 - $below) * $unit_um}] \
                  [expr {($x2 + $side) * $unit_um}] [expr {($y2 + $below) * $unit_um}]]
    lassign [guard_ring desc [expr {$type eq "nmos" ? "ptap" : "ntap"}] $box $rail] inner outer
    set ring_bottom [lindex $inner 1]
    foreach x [list 0 [expr {$x + 80}]] {
        paint desc metal1 [expr {$x + 12}] $ring_bottom [expr {$x + 60}] 8
    }

    if {$type eq "pmos"} {
        lassign $outer a b c d
        guard_ring desc ptap [list [expr {($a - 40) * $unit_um}] [expr {($b - 40) * $unit_um}] \
                                   [expr {($c + 40) * $unit_um}] [expr {($d + 40) * $unit_um}]] VSS
    }

    for {set k 1} {$k <= $fingers} {incr k} {
        set source [expr {$k % 2 ? "S" : "D"}]
        set drain [expr {$k % 2 ? "D" : "S"}]
        device desc M$k $type [list $drain G $source $rail]
    }
    device desc MD1 $type [list $rail $rail $rail $rail]
    device desc MD2 $type [list $rail $rail $rail $rail]
    return $desc
}

# ring alone, around a box in um
proc prim::ring_alone {name kind box} {
    set net [expr {$kind eq "ptap" ? "VSS" : "VDD"}]
    set desc [new $name [list $net]]
    guard_ring desc $kind $box $net
    return $desc
}
