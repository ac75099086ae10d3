# Reading a generated .mag and the leaves it places: rects in nm,
# placements and labels, and the nets that contacts and vias join

namespace eval prim::geometry {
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

    # the hand-drawn leaves, which leaf_uses takes by name without reading
    variable leaf_cells {
        nmos_unit nmos_cont nmos_dummy pmos_unit pmos_cont pmos_dummy
        pmos_narrow_unit pmos_narrow_cont pmos_narrow_dummy
        strap npn_unit ptap_seg ptap_corner ntap_seg ntap_corner
    }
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

proc prim::geometry::um_box {box} {
    return [join [lmap value $box {format %.3f [expr {$value / 1000.0}]}]]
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
        set where "$path:[dict get $use line]"
        lassign [child_mag $use $folder $where $trail cells files] file child
        set inner [combined $matrix [use_matrix $use [dict get $mag scale] $where]]
        place $file $child $inner [linsert $trail end $file] cells files shapes
    }
}

# The uses of a .mag with every generated cell opened up, down to the
# leaves, each with its box in the top file's nm and "where" naming the file
# and line that place it. A hand-drawn leaf is taken by its name. Any other
# cell is read, and opened when it places cells of its own. An opened use's
# instance becomes INSTANCE/CHILD.
proc prim::geometry::leaf_uses {path mag} {
    set cells [dict create]
    set files [dict create [file normalize $path] $mag]
    set out {}
    open_uses $path $mag {1 0 0 0 1 0} "" [list [file normalize $path]] cells files out
    return $out
}

proc prim::geometry::open_uses {path mag matrix prefix trail cellsName filesName outName} {
    upvar 1 $cellsName cells $filesName files $outName out
    variable leaf_cells
    set folder [file dirname $path]
    foreach use [dict get $mag uses] {
        set cell [dict get $use cell]
        set where "$path:[dict get $use line]"
        set inner [combined $matrix [use_matrix $use [dict get $mag scale] $where]]
        set instance $prefix[dict get $use instance]
        if {$cell ni $leaf_cells} {
            lassign [child_mag $use $folder $where $trail cells files] file child
            if {[llength [dict get $child uses]]} {
                open_uses $file $child $inner $instance/ [linsert $trail end $file] cells files out
                continue
            }
        }
        set box [nm_box [dict get $use box] [dict get $mag scale] $path [dict get $use line]]
        dict set use parent [moved_box $inner $box]
        dict set use instance $instance
        dict set use where $where
        lappend out $use
    }
}

# the file of a use's cell and the cell as read_mag gives it, read once
proc prim::geometry::child_mag {use folder where trail cellsName filesName} {
    upvar 1 $cellsName cells $filesName files
    set cell [dict get $use cell]
    set file [use_file $use $folder $where cells]
    if {$file in $trail} {
        error "$where: cell $cell places itself"
    }
    if {![dict exists $files $file]} {
        if {[catch {read_mag $file} child]} {
            error "$where: cell $cell of [dict get $use instance]: $child"
        }
        dict set files $file $child
    }
    return [list $file [dict get $files $file]]
}

# the file of a use's cell: its own path, else the file of the cell's
# earlier uses, else the cell beside the file that places it
proc prim::geometry::use_file {use folder where cellsName} {
    upvar 1 $cellsName cells
    set cell [dict get $use cell]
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
    return $file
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

