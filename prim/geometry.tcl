# Geometry checks read from a generated .mag alone.
#   tclsh prim/geometry.tcl ring FILE.mag
#   tclsh prim/geometry.tcl centroid FILE.mag
#   tclsh prim/geometry.tcl dummies FILE.mag
# Exit 0 on a pass, 1 on a miss, 2 on a file that is missing, unparsed or
# not of the kind the check judges.

namespace eval prim::geometry {
    variable ring_pieces {ptap_seg ptap ptap_corner ptap ntap_seg ntap ntap_corner ntap}

    # leaves of a MOS row, and the leaves the dummy check steps over
    variable row_leaves {nmos_unit pmos_unit nmos_cont pmos_cont nmos_dummy pmos_dummy}
    variable dummy_leaves {nmos_dummy pmos_dummy}
    variable other_leaves {ptap_* ntap_* strap npn_unit}

    # conductor planes of each layer; a contact sits on two
    variable planes {
        ndiff ndiff  pdiff pdiff  poly poly  psubdiff psubdiff  nsubdiff nsubdiff
        metal1 metal1  metal2 metal2  metal3 metal3  metal4 metal4  metal5 metal5
        ndiffc {ndiff metal1}  pdiffc {pdiff metal1}  polycont {poly metal1}
        psubdiffcont {psubdiff metal1}  nsubdiffcont {nsubdiff metal1}
        via1 {metal1 metal2}  via2 {metal2 metal3}  via3 {metal3 metal4}  via4 {metal4 metal5}
    }
    variable channels {nmos pmos}

    # Layers that join no net the centroid check follows. Any other layer
    # stops the check, because an unknown layer may be a conductor.
    variable inert {nwell checkpaint pbase pbasec nemitter gemitterc}

    # side of the square buckets that rects are sorted into, in nm
    variable bucket 2000
}

# One .mag file as a dict: scale (nm per file unit), rects (layer -> boxes),
# uses (cell, instance, path, transform, box) and labels (layer, box, text).
# Boxes come back in nm with the lower left first, whatever order the file
# gives. A use's path is empty when the file gives none.
proc prim::geometry::read_mag {path} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file

    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: not a magic file"
    }
    set scale 10.0
    set layer ""
    set ended 0
    set rects {}
    set uses {}
    set use {}
    set labels {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $number == 1} {
            continue
        }
        if {$ended} {
            error "$path:$number: text after the end marker"
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            tech - timestamp - string - port - parameters - properties {
            }
            rlabel - flabel - label {
                lappend labels [read_label $words $scale $path $number]
            }
            magscale {
                lassign [integers $path $number [lrange $words 1 end] 2] above below
                if {$above <= 0 || $below <= 0} {
                    error "$path:$number: bad magscale"
                }
                set scale [expr {10.0 * $above / $below}]
            }
            << {
                if {[llength $words] != 3 || [lindex $words 2] ne ">>"} {
                    error "$path:$number: unparsed section line \"$line\""
                }
                set layer [lindex $words 1]
                if {$layer eq "end"} {
                    set ended 1
                }
            }
            rect {
                if {$layer eq ""} {
                    error "$path:$number: rect outside a layer section"
                }
                set box [integers $path $number [lrange $words 1 end] 4]
                dict lappend rects $layer [nm_box $box $scale $path $number]
            }
            use {
                if {[llength $words] < 3} {
                    error "$path:$number: unparsed use line \"$line\""
                }
                if {[llength $use]} {
                    lappend uses [finish_use $use $path $scale]
                }
                set use [dict create cell [lindex $words 1] instance [lindex $words 2] \
                    path [lindex $words 3] line $number]
            }
            transform {
                if {![llength $use]} {
                    error "$path:$number: transform outside a use"
                }
                dict set use transform [integers $path $number [lrange $words 1 end] 6]
            }
            box {
                if {![llength $use]} {
                    error "$path:$number: box outside a use"
                }
                dict set use box [integers $path $number [lrange $words 1 end] 4]
            }
            array {
                error "$path:$number: arrayed uses are not read"
            }
            default {
                error "$path:$number: unparsed line \"$line\""
            }
        }
    }
    if {!$ended} {
        error "$path: truncated, no end marker"
    }
    if {[llength $use]} {
        lappend uses [finish_use $use $path $scale]
    }
    return [dict create scale $scale rects $rects uses $uses labels $labels]
}

# rlabel LAYER ?s? X1 Y1 X2 Y2 JUSTIFY TEXT
# flabel LAYER ?s? X1 Y1 X2 Y2 JUSTIFY FONT SIZE ROTATE XOFFSET YOFFSET TEXT
# label LAYER X Y JUSTIFY TEXT, Magic's old point label
proc prim::geometry::read_label {words scale path number} {
    set kind [lindex $words 0]
    set rest [lrange $words 2 end]
    if {$kind ne "label" && [lindex $rest 0] eq "s"} {
        set rest [lrange $rest 1 end]
    }
    switch -- $kind {
        label {
            set numbers {0 1 2}
            set text 3
        }
        rlabel {
            set numbers {0 1 2 3 4}
            set text 5
        }
        flabel {
            set numbers {0 1 2 3 4 6 7 8 9}
            set text 10
        }
    }
    if {[llength $rest] <= $text} {
        error "$path:$number: unparsed label line \"[join $words]\""
    }
    integers $path $number [lmap index $numbers {lindex $rest $index}] [llength $numbers]
    if {$kind eq "label"} {
        set corners [lrange $rest 0 1]
        lappend corners {*}$corners
    } else {
        set corners [lrange $rest 0 3]
    }
    return [dict create layer [lindex $words 1] box [nm_box $corners $scale $path $number] \
        text [join [lrange $rest $text end]] line $number]
}

proc prim::geometry::integers {path number words count} {
    if {[llength $words] != $count} {
        error "$path:$number: expected $count numbers, got \"$words\""
    }
    foreach word $words {
        if {![string is integer -strict $word]} {
            error "$path:$number: \"$word\" is not a whole number"
        }
    }
    return $words
}

proc prim::geometry::nm_box {box scale path number} {
    set out {}
    foreach value $box {
        set nm [expr {$value * $scale}]
        if {$nm != round($nm)} {
            error "$path:$number: $value is off the 1 nm grid"
        }
        lappend out [expr {round($nm)}]
    }
    lassign $out x1 y1 x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                 [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# a use's box in the parent, in nm
proc prim::geometry::finish_use {use path scale} {
    set number [dict get $use line]
    foreach key {transform box} {
        if {![dict exists $use $key]} {
            error "$path:$number: use [dict get $use instance] has no $key"
        }
    }
    lassign [dict get $use transform] a b c d e f
    lassign [dict get $use box] x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    dict set use parent [nm_box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] $scale $path $number]
    return $use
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

proc prim::geometry::um_box {box} {
    return [join [lmap value $box {format %.3f [expr {$value / 1000.0}]}]]
}

# Ring check of one layout: every ring kind present closes on itself and
# holds every device leaf. Returns {ok LINES}.
proc prim::geometry::ring {path} {
    variable ring_pieces
    set mag [read_mag $path]
    set kinds [dict create]
    set devices {}
    foreach use [dict get $mag uses] {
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

# Every rect under a .mag file, in the file's own nm, as {layer box} pairs.
# A use with no path takes the file of the cell's earlier uses, else the
# cell beside the file that places it.
proc prim::geometry::flatten {path mag} {
    set cells [dict create]
    set files [dict create [file normalize $path] $mag]
    set shapes {}
    place $path $mag {1 0 0 0 1 0} [list [file normalize $path]] cells files shapes
    return $shapes
}

proc prim::geometry::place {path mag matrix trail cellsName filesName shapesName} {
    upvar 1 $cellsName cells $filesName files $shapesName shapes
    variable planes
    variable channels
    variable inert

    dict for {layer boxes} [dict get $mag rects] {
        if {![dict exists $planes $layer] && $layer ni $channels && $layer ni $inert} {
            error "$path: layer $layer is not one the centroid check knows"
        }
        if {$layer in $inert} {
            continue
        }
        foreach box $boxes {
            lappend shapes $layer [moved_box $matrix $box]
        }
    }

    set folder [file dirname $path]
    foreach use [dict get $mag uses] {
        set cell [dict get $use cell]
        set where "$path:[dict get $use line]"
        if {[dict get $use path] ne ""} {
            set file [file normalize [file join $folder [dict get $use path] $cell.mag]]
        } elseif {[dict exists $cells $cell]} {
            set file [dict get $cells $cell]
        } else {
            set file [file normalize [file join $folder $cell.mag]]
        }
        if {[dict exists $cells $cell] && [dict get $cells $cell] ne $file} {
            error "$where: cell $cell is read from both [dict get $cells $cell] and $file"
        }
        dict set cells $cell $file
        if {$file in $trail} {
            error "$where: cell $cell places itself"
        }
        if {![dict exists $files $file]} {
            if {[catch {read_mag $file} child]} {
                error "$where: cell $cell of [dict get $use instance]: $child"
            }
            dict set files $file $child
        }
        set inner [combined $matrix [use_matrix $use [dict get $mag scale] $where]]
        place $file [dict get $files $file] $inner [linsert $trail end $file] cells files shapes
    }
}

# a use's transform with its offset in nm; only the eight Manhattan
# orientations are read
proc prim::geometry::use_matrix {use scale where} {
    lassign [dict get $use transform] a b c d e f
    set turns {{1 0 0 1} {0 -1 1 0} {-1 0 0 -1} {0 1 -1 0} {-1 0 0 1} {1 0 0 -1} {0 1 1 0} {0 -1 -1 0}}
    if {[list $a $b $d $e] ni $turns} {
        error "$where: transform of [dict get $use instance] is not a Manhattan orientation"
    }
    set offsets {}
    foreach value [list $c $f] {
        set nm [expr {$value * $scale}]
        if {$nm != round($nm)} {
            error "$where: offset $value of [dict get $use instance] is off the 1 nm grid"
        }
        lappend offsets [expr {round($nm)}]
    }
    return [list $a $b [lindex $offsets 0] $d $e [lindex $offsets 1]]
}

# outer after inner
proc prim::geometry::combined {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
                 [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

proc prim::geometry::moved_box {matrix box} {
    lassign $matrix a b c d e f
    lassign $box x1 y1 x2 y2
    set u1 [expr {$a * $x1 + $b * $y1 + $c}]
    set v1 [expr {$d * $x1 + $e * $y1 + $f}]
    set u2 [expr {$a * $x2 + $b * $y2 + $c}]
    set v2 [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
}

# Rects of one plane join when they overlap or share an edge of some length.
# Each rect comes with the planes it sits on. Returns the net (a root rect)
# of every rect and the bucket grid, whose keys are "plane column row" and
# whose values are rect indices.
proc prim::geometry::connect {boxes sheets} {
    variable bucket
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} {
        set up($i) $i
    }
    set grid [dict create]
    set checked [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $boxes $i] x1 y1 x2 y2
        foreach plane [lindex $sheets $i] {
            for {set column [expr {$x1 / $bucket}]} {$column <= $x2 / $bucket} {incr column} {
                for {set row [expr {$y1 / $bucket}]} {$row <= $y2 / $bucket} {incr row} {
                    set key "$plane $column $row"
                    if {[dict exists $grid $key]} {
                        foreach j [dict get $grid $key] {
                            if {[dict exists $checked $j] && [dict get $checked $j] == $i} {
                                continue
                            }
                            dict set checked $j $i
                            lassign [lindex $boxes $j] u1 v1 u2 v2
                            set dx [expr {min($x2, $u2) - max($x1, $u1)}]
                            set dy [expr {min($y2, $v2) - max($y1, $v1)}]
                            if {$dx >= 0 && $dy >= 0 && $dx + $dy > 0} {
                                set a [root up $i]
                                set b [root up $j]
                                if {$a != $b} {
                                    set up($a) $b
                                }
                            }
                        }
                    }
                    dict lappend grid $key $i
                }
            }
        }
    }
    set nets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend nets [root up $i]
    }
    return [list $nets $grid]
}

proc prim::geometry::root {name i} {
    upvar 1 $name up
    while {$up($i) != $i} {
        set up($i) $up($up($i))
        set i $up($i)
    }
    return $i
}

# Rects on the given planes that meet a box, as {index dx dy} where dx and
# dy are the widths of the common part (zero where the two only touch).
proc prim::geometry::meeting {grid boxes box wanted} {
    variable bucket
    lassign $box x1 y1 x2 y2
    set found [dict create]
    foreach plane $wanted {
        for {set column [expr {$x1 / $bucket}]} {$column <= $x2 / $bucket} {incr column} {
            for {set row [expr {$y1 / $bucket}]} {$row <= $y2 / $bucket} {incr row} {
                if {![dict exists $grid "$plane $column $row"]} {
                    continue
                }
                foreach j [dict get $grid "$plane $column $row"] {
                    if {[dict exists $found $j]} {
                        continue
                    }
                    lassign [lindex $boxes $j] u1 v1 u2 v2
                    set dx [expr {min($x2, $u2) - max($x1, $u1)}]
                    set dy [expr {min($y2, $v2) - max($y1, $v1)}]
                    if {$dx >= 0 && $dy >= 0} {
                        dict set found $j [list $dx $dy]
                    }
                }
            }
        }
    }
    set out {}
    dict for {j widths} $found {
        lappend out [list $j {*}$widths]
    }
    return $out
}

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

proc prim::geometry::outline {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap box $rects {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $rects {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $rects {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $rects {lindex $box 3}]]
    return [list $x1 $y1 $x2 $y2]
}

# num / den (den above zero) rounded half away from zero to the given
# decimals. Whole numbers throughout, so no rounding error can move a
# printed value and no value prints as -0.0.
proc prim::geometry::decimals {num den places} {
    set unit [expr {10 ** $places}]
    set steps [expr {(2 * abs($num) * $unit + $den) / (2 * $den)}]
    set sign [expr {$num < 0 && $steps ? "-" : ""}]
    return [format %s%d.%0*d $sign [expr {$steps / $unit}] $places [expr {$steps % $unit}]]
}

# Centroid check of a common-centroid pair: the devices on the DA drain and
# those on the DB drain must share their centroid to 1 nm in x and in y.
# Returns {ok LINES}.
proc prim::geometry::centroid {path} {
    variable planes
    variable channels
    set mag [read_mag $path]

    set texts [lmap label [dict get $mag labels] {dict get $label text}]
    foreach name {DA DB} {
        if {$name ni $texts} {
            error "$path has no $name label, so it is not a pair instance"
        }
    }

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

    # nets named by the top file's labels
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

    set lines {}
    set misses {}
    foreach name {DA DB} {
        set drains($name) [lsort -unique [dict get $named $name]]
        if {[llength $drains($name)] > 1} {
            lappend misses "centroid miss: the $name labels sit on [llength $drains($name)] separate nets"
        }
    }
    if {[llength [lsort -unique [concat $drains(DA) $drains(DB)]]] < [llength $drains(DA)] + [llength $drains(DB)]} {
        lappend misses "centroid miss: DA and DB are one net"
    }

    # sort devices by the drain they reach
    set side(A) {}
    set side(B) {}
    set left 0
    set both {}
    foreach device [devices $channel_rects $channel_layers] {
        lassign $device layer rects
        set reach {}
        foreach box $rects {
            foreach hit [meeting $grid $boxes $box [string map {nmos ndiff pmos pdiff} $layer]] {
                lassign $hit j dx dy
                if {$dx + $dy > 0} {
                    lappend reach [lindex $nets $j]
                }
            }
        }
        set a 0
        set b 0
        foreach net $reach {
            if {$net in $drains(DA)} {
                set a 1
            }
            if {$net in $drains(DB)} {
                set b 1
            }
        }
        if {$a && $b} {
            lappend both [outline $rects]
        } elseif {$a} {
            lappend side(A) $rects
        } elseif {$b} {
            lappend side(B) $rects
        } else {
            incr left
        }
    }
    foreach box [lsort -integer -index 0 [lsort -integer -index 1 $both]] {
        lappend misses "centroid miss: device at [um_box $box] um reaches both DA and DB"
    }

    # area-weighted centroids
    foreach name {A B} {
        if {![llength $side($name)]} {
            lappend misses "centroid miss: no device reaches D$name"
            continue
        }
        lassign [moments [concat {*}$side($name)]] area($name) xs($name) ys($name)
        set den [expr {2000 * $area($name)}]
        lappend lines "$name centroid [decimals $xs($name) $den 3] [decimals $ys($name) $den 3] um,\
            [llength $side($name)] devices"
    }

    # The offset A - B is apart / scale nm. Comparing the whole numbers
    # keeps a 1.0 nm offset a pass whatever the rounding.
    if {[llength $side(A)] && [llength $side(B)]} {
        set scale [expr {2 * $area(A) * $area(B)}]
        set apart(x) [expr {$xs(A) * $area(B) - $xs(B) * $area(A)}]
        set apart(y) [expr {$ys(A) * $area(B) - $ys(B) * $area(A)}]
        lappend lines "offset [decimals $apart(x) $scale 1] [decimals $apart(y) $scale 1] nm"

        # the larger miss first
        set axes {x y}
        if {abs($apart(y)) > abs($apart(x))} {
            set axes {y x}
        }
        set words {x {{right of} {left of}} y {above below}}
        foreach axis $axes {
            if {abs($apart($axis)) > $scale} {
                set way [lindex [dict get $words $axis] [expr {$apart($axis) < 0}]]
                set value [decimals [expr {abs($apart($axis))}] $scale 3]
                lappend misses "centroid miss: in $axis, A lies $value nm $way B (limit 1 nm)"
            }
        }
    }
    lappend lines "$left devices reach neither drain and are left out"
    return [list [expr {![llength $misses]}] [concat $lines $misses]]
}

# Leaves whose boxes overlap in y by some length, taken transitively, make
# one row. Returns the rows from the bottom up, each a list of uses.
proc prim::geometry::rows {leaves} {
    set rows {}
    set row {}
    set top ""
    set keyed [lmap use $leaves {list [lindex [dict get $use parent] 1] $use}]
    foreach pair [lsort -integer -index 0 $keyed] {
        set use [lindex $pair 1]
        lassign [dict get $use parent] - y1 - y2
        if {[llength $row] && $y1 >= $top} {
            lappend rows $row
            set row {}
        }
        if {![llength $row] || $y2 > $top} {
            set top $y2
        }
        lappend row $use
    }
    if {[llength $row]} {
        lappend rows $row
    }
    return $rows
}

# Dummy check of one layout: every MOS row starts and ends with a dummy
# leaf. Returns {ok LINES}.
proc prim::geometry::dummies {path} {
    variable row_leaves
    variable dummy_leaves
    variable other_leaves
    set mag [read_mag $path]

    # A cell that is no leaf may hold rows of its own that this check
    # cannot see, so it stops the check rather than being stepped over.
    set leaves {}
    foreach use [dict get $mag uses] {
        set cell [dict get $use cell]
        set where "$path:[dict get $use line]"
        if {$cell in $row_leaves} {
            lassign [dict get $use parent] x1 y1 x2 y2
            if {$x1 == $x2 || $y1 == $y2} {
                error "$where: $cell [dict get $use instance] has no area"
            }
            lappend leaves $use
            continue
        }
        set known 0
        foreach pattern $other_leaves {
            if {[string match $pattern $cell]} {
                set known 1
            }
        }
        if {!$known} {
            error "$where: cell $cell of [dict get $use instance] is no leaf the dummy check knows"
        }
    }
    if {![llength $leaves]} {
        error "$path places no MOS row, so the dummy check has nothing to judge"
    }

    set ok 1
    set lines {}
    set number 0
    foreach row [rows $leaves] {
        incr number
        set boxes [lmap use $row {dict get $use parent}]
        lassign [outline $boxes] x1 y1 x2 y2
        set name [format "row %d at y %.3f to %.3f um" $number [expr {$y1 / 1000.0}] [expr {$y2 / 1000.0}]]

        # every leaf on the outer edge must be a dummy; several may share it
        set misses {}
        foreach {side index edge} [list "starts on the left" 0 $x1 "ends on the right" 2 $x2] {
            set ends {}
            foreach use $row box $boxes {
                if {[lindex $box $index] == $edge && [dict get $use cell] ni $dummy_leaves} {
                    lappend ends "[dict get $use cell] [dict get $use instance]"
                }
            }
            foreach end [lsort -dictionary $ends] {
                lappend misses "dummy missing: $name $side with $end"
            }
        }
        if {[llength $misses]} {
            set ok 0
            lappend lines {*}$misses
        } else {
            set count [expr {[llength $row] == 1 ? "1 leaf" : "[llength $row] leaves"}]
            lappend lines "$name: $count, dummy at both ends"
        }
    }
    return [list $ok $lines]
}

proc prim::geometry::main {arguments} {
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni {ring centroid dummies}} {
        puts stderr "usage: geometry.tcl ring|centroid|dummies FILE.mag"
        return 2
    }
    lassign $arguments check path
    if {[catch {$check $path} result]} {
        puts stderr "geometry $check: $result"
        return 2
    }
    lassign $result ok lines
    puts [join $lines \n]
    return [expr {$ok ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [prim::geometry::main $argv]
}
