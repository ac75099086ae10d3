# npn13G2 units on a grid, each in the p-tap of its own leaf, the leaves
# sharing their tap sides, all inside one p-tap guard ring. Terminals leave
# on metal3 columns that run up past the ring; metal2 joins the units of a
# row. Coordinates are in the leaves' unit of 10 nm.

namespace eval prim {
    variable npn_pitch {580 620}
    variable npn_ring_margin 0.4

    # unit terminals on metal2, x1 y1 x2 y2 in the leaf
    variable npn_bars [dict create \
        B {150 187 479 211} E {222 236 407 390} C {150 414 479 438}]

    # metal3 columns: x1 x2 and the via2 box on the terminal's metal2
    variable npn_columns [dict create \
        B {201 231 {206 189 226 209}} \
        E {355 385 {360 302 380 322}} \
        C {417 447 {422 416 442 436}}]

    # metal2 between neighbours in a row, y1 y2 and the leaf edges joined
    variable npn_bridges [dict create \
        B {187 211 479 150} E {290 340 407 222} C {414 438 479 150}]
}

# groups: rows of group names, bottom row first, each unit named by the
# group it belongs to. Ports come in the order of the groups' first units
# in the list given by order, each as C B E, then VSS.
proc prim::npn_grid {name groups order} {
    variable npn_pitch
    variable npn_ring_margin
    variable npn_columns
    variable npn_bridges
    variable unit_um

    set rows [llength $groups]
    set columns [llength [lindex $groups 0]]
    foreach row $groups {
        if {[llength $row] != $columns} {
            error "npn grid of $name is not rectangular"
        }
    }
    set ports {}
    foreach group $order {
        lappend ports C$group B$group E$group
    }
    lappend ports VSS
    set desc [new $name $ports]
    lassign $npn_pitch pitch_x pitch_y

    # units
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set group [lindex $groups $j $i]
            if {$group ni $order} {
                error "unit $i,$j of $name belongs to no listed group"
            }
            place desc npn_unit [expr {$i * $pitch_x}] [expr {$j * $pitch_y}]
        }
    }

    # metal2 between neighbours of one group in a row
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 1} {$i < $columns} {incr i} {
            if {[lindex $groups $j $i] ne [lindex $groups $j [expr {$i - 1}]]} {
                continue
            }
            set x0 [expr {($i - 1) * $pitch_x}]
            set y0 [expr {$j * $pitch_y}]
            dict for {net bridge} $npn_bridges {
                lassign $bridge y1 y2 left right
                paint desc metal2 [expr {$x0 + $left}] [expr {$y0 + $y1}] \
                    [expr {$x0 + $pitch_x + $right}] [expr {$y0 + $y2}]
            }
        }
    }

    # guard ring around every unit's own tap
    lassign [extent $desc] x1 y1 x2 y2
    set box [list [expr {$x1 * $unit_um - $npn_ring_margin}] [expr {$y1 * $unit_um - $npn_ring_margin}] \
                  [expr {$x2 * $unit_um + $npn_ring_margin}] [expr {$y2 * $unit_um + $npn_ring_margin}]]
    lassign [guard_ring desc ptap $box VSS] inner outer
    set top [expr {[lindex $outer 3] + 40}]

    # metal3 columns: a via2 on every unit of the column's group, run up
    # from its lowest unit past the ring, where the port label sits
    set labelled {}
    for {set i 0} {$i < $columns} {incr i} {
        set column_groups {}
        for {set j 0} {$j < $rows} {incr j} {
            set group [lindex $groups $j $i]
            if {$group ni $column_groups} {
                lappend column_groups $group
            }
        }
        if {[llength $column_groups] > 1 && [lindex $groups 0 $i] eq [lindex $groups end $i]} {
            # the inner unit of the column takes the metal3, the outer ones
            # reach their group through the rows
            set column_groups [lrange $column_groups 1 end]
        }
        if {[llength $column_groups] != 1} {
            error "column $i of $name mixes groups that one metal3 column cannot serve"
        }
        set group [lindex $column_groups 0]
        set x0 [expr {$i * $pitch_x}]
        set bottom {}
        for {set j 0} {$j < $rows} {incr j} {
            if {[lindex $groups $j $i] ne $group} {
                continue
            }
            set y0 [expr {$j * $pitch_y}]
            dict for {net column} $npn_columns {
                lassign [lindex $column 2] a b c d
                paint desc via2 [expr {$x0 + $a}] [expr {$y0 + $b}] [expr {$x0 + $c}] [expr {$y0 + $d}]
            }
            if {$bottom eq ""} {
                set bottom $y0
            }
        }
        dict for {net column} $npn_columns {
            lassign $column a c via
            set y_low [expr {$bottom + [lindex $via 1]}]
            paint desc metal3 [expr {$x0 + $a}] $y_low [expr {$x0 + $c}] $top
            if {"$net$group" ni $labelled} {
                label desc $net$group metal3 [expr {$x0 + $a}] [expr {$top - 30}] [expr {$x0 + $c}] $top
                lappend labelled $net$group
            }
        }
    }

    # devices, named by group and count
    set counts {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set group [lindex $groups $j $i]
            dict incr counts $group
            device desc Q${group}_[dict get $counts $group] npn \
                [list C$group B$group E$group VSS]
        }
    }
    return $desc
}

proc prim::npn_single {name} {
    return [npn_grid $name {{1}} {1}]
}

# one unit in the centre, eight around it in parallel
proc prim::npn_centroid {name} {
    return [npn_grid $name {{8 8 8} {8 1 8} {8 8 8}} {1 8}]
}
