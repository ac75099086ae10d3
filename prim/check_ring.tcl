# Ring check: every ring kind present closes on itself around every device

namespace eval prim::geometry {
    variable ring_pieces {ptap_seg ptap ptap_corner ptap ntap_seg ntap ntap_corner ntap}
}

# The pieces of one ring kind, rasterised on the grid of their own edges.
# Returns {closed 1 inner BOX} or {closed 0 reason TEXT}.
proc prim::geometry::ring_loop {boxes} {
    set xs [lsort -integer -unique [concat {*}[lmap b $boxes {list [lindex $b 0] [lindex $b 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap b $boxes {list [lindex $b 1] [lindex $b 3]}]]]

    # one empty cell of margin all round
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    set taken [dict create]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        for {set i [lsearch -exact $xs $x1]} {[lindex $xs $i] < $x2} {incr i} {
            for {set j [lsearch -exact $ys $y1]} {[lindex $ys $j] < $y2} {incr j} {
                dict set taken $i,$j 1
            }
        }
    }

    if {![dict size $taken]} {
        return {closed 0 reason "the pieces have no area"}
    }

    # the pieces must touch as one shape
    set first [lindex [dict keys $taken] 0]
    if {[dict size [fill $first $columns $rows $taken 1]] != [dict size $taken]} {
        return {closed 0 reason "the pieces are not joined in one piece"}
    }

    # what the outside cannot reach is enclosed
    set outside [fill 0,0 $columns $rows $taken 0]
    set inner {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {![dict exists $taken $i,$j] && ![dict exists $outside $i,$j]} {
                lappend inner [list $i $j]
            }
        }
    }
    if {![llength $inner]} {
        return {closed 0 reason "nothing is enclosed"}
    }
    set is [lmap cell $inner {lindex $cell 0}]
    set js [lmap cell $inner {lindex $cell 1}]
    set i1 [tcl::mathfunc::min {*}$is]
    set i2 [tcl::mathfunc::max {*}$is]
    set j1 [tcl::mathfunc::min {*}$js]
    set j2 [tcl::mathfunc::max {*}$js]
    if {[llength $inner] != ($i2 - $i1 + 1) * ($j2 - $j1 + 1)} {
        return {closed 0 reason "the enclosed area is not one box"}
    }
    return [list closed 1 inner [list [lindex $xs $i1] [lindex $ys $j1] \
        [lindex $xs [expr {$i2 + 1}]] [lindex $ys [expr {$j2 + 1}]]]]
}

# flood fill over cells that are taken (want 1) or free (want 0)
proc prim::geometry::fill {start columns rows taken want} {
    set seen [dict create $start 1]
    set stack [list $start]

    # free space leaks through a diagonal, pieces join only along an edge
    set steps {1 0 -1 0 0 1 0 -1}
    if {!$want} {
        lappend steps 1 1 1 -1 -1 1 -1 -1
    }
    while {[llength $stack]} {
        set cell [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign [split $cell ,] i j
        foreach {di dj} $steps {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            set key $ni,$nj
            if {[dict exists $seen $key] || [dict exists $taken $key] != $want} {
                continue
            }
            dict set seen $key 1
            lappend stack $key
        }
    }
    return $seen
}

proc prim::geometry::inside {box outer} {
    lassign $box x1 y1 x2 y2
    lassign $outer a b c d
    return [expr {$x1 >= $a && $y1 >= $b && $x2 <= $c && $y2 <= $d}]
}

# Ring check of one layout: every ring kind present closes on itself and
# holds every device leaf. Returns {ok LINES}.
proc prim::geometry::ring {path} {
    variable ring_pieces
    set mag [read_mag $path]
    set kinds [dict create]
    set devices {}
    foreach use [leaf_uses $path $mag] {
        set cell [dict get $use cell]
        if {[dict exists $ring_pieces $cell]} {
            dict lappend kinds [dict get $ring_pieces $cell] [dict get $use parent]
        } else {
            lappend devices $use
        }
    }
    if {![dict size $kinds]} {
        return [list 0 [list "ring open: $path places no ring segment"]]
    }

    set ok 1
    set lines {}
    foreach kind [lsort [dict keys $kinds]] {
        set result [ring_loop [dict get $kinds $kind]]
        if {![dict get $result closed]} {
            set ok 0
            lappend lines "ring open: $kind ring of $path, [dict get $result reason]"
            continue
        }
        set inner [dict get $result inner]
        lappend lines "ring $kind closed, [llength [dict get $kinds $kind]] pieces, inner box [um_box $inner] um"
        foreach use $devices {
            if {![inside [dict get $use parent] $inner]} {
                set ok 0
                lappend lines "ring open: [dict get $use instance] lies outside the $kind ring"
            }
        }
    }
    return [list $ok $lines]
}

