# Top cell of the reference: the arrays of vref/floorplan.tcl in rows, and
# the wiring between them on metal4 and metal5, which no array uses. Each
# port of an array is reached on its own track (or ring) by a via stack up
# to metal4, a metal4 riser runs from there to its net's metal5 bus, and the
# buses run across the block over the arrays.
#   tclsh vref/top.tcl plan [FOLDER]     placement, buses and wire lengths
#   tclsh vref/top.tcl labels [FOLDER]   a top-cell label for every net that
#                                        a bench or study probes or sets
#   tclsh vref/top.tcl structured FILE   vref as a netlist of its arrays, for
#                                        the kit's LVS deck
# Coordinates are nm, as prim::geometry reads a .mag; vref/draw_top.tcl
# paints the plan in Magic.

namespace eval vref::top {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # rows from the bottom, arrays from the left. A1, the start-up and the
    # current source sit together at the legs' right end, so that the
    # high-impedance nets pg, x and a1o stay short.
    variable rows {
        {vref_s1}
        {vref_tail1 vref_m4 vref_tail2 vref_s2 vref_cascodes}
        {vref_legs vref_a1_load vref_a1_input}
        {vref_msu vref_startup vref_mr1 vref_source}
    }
    # space between the rings of neighbouring arrays
    variable gap 2000
    # wires, pads and buses: width and space (rule 0.21 um on metal2 to
    # metal5), bus pitch
    variable wire 400
    variable space 400
    variable pitch 800
    # clearance of a pad to the array's own metal on the same layer
    variable clearance 400
    # candidate via spots along a track
    variable step 200
    # nets laid first, shortest buses: the high-impedance nodes and VREF
    variable first {pg x a1o VREF a1t a1d}
    # ports of the top cell in the schematic's order
    variable ports {VDD VSS VREF}
    # benches and studies that probe or set nets inside the reference, and
    # the node that the loop-gain study adds to its own copy of the netlist
    # (the gate side of the broken loop)
    variable probing {benches/*.sp benches/*.tcl char/*.tcl char/*.sp vref/kick.tcl}
    variable inserted {mg}
}

source [file join $vref::top::root vref floorplan.tcl]
source [file join $vref::top::root prim check_mag.tcl]

# One drawn array as the top cell needs it: its box, its own metal2 and
# metal3, the via1 cuts under it, and its ports with the net of each.
# Refuses a missing cell, ports that differ from the floorplan's, and a
# cell whose size is not the one the sizes file gives.
proc vref::top::read_array {array folder} {
    set name [dict get $array name]
    set path [file join $folder $name.mag]
    if {![file exists $path]} {
        error "array cell $name is missing: $path (make arrays draws it)"
    }
    set mag [prim::geometry::read_mag $path]
    set shapes [prim::geometry::flatten $path $mag]
    set xs {}
    set ys {}
    set metal2 {}
    set via1 {}
    foreach {layer box} $shapes {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
        switch -- $layer {
            metal2 {lappend metal2 $box}
            via1 {lappend via1 $box}
        }
    }
    if {![llength $xs]} {
        error "array cell $name holds no shapes: $path"
    }
    set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                  [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]

    # the size that the sizes file gives, from the array's description
    set expected [lmap value [prim::bounds [eval [dict get $array command]]] {expr {10 * $value}}]
    set width [expr {[lindex $box 2] - [lindex $box 0]}]
    set height [expr {[lindex $box 3] - [lindex $box 1]}]
    set want_width [expr {[lindex $expected 2] - [lindex $expected 0]}]
    set want_height [expr {[lindex $expected 3] - [lindex $expected 1]}]
    if {$width != $want_width || $height != $want_height} {
        error [format "array cell %s is %.2f by %.2f um and the sizes file gives %.2f by %.2f um: the cell was drawn from other sizes (make arrays draws it again)" \
                   $name [expr {$width / 1000.0}] [expr {$height / 1000.0}] \
                   [expr {$want_width / 1000.0}] [expr {$want_height / 1000.0}]]
    }

    set own [dict get $mag rects]
    set pins {}
    set found {}
    foreach label [dict get $mag labels] {
        set port [dict get $label text]
        if {$port in $found} {
            error "array cell $name labels $port twice"
        }
        lappend found $port
        if {![dict exists $array nets $port]} {
            error "array cell $name has a port $port that the floorplan does not wire (make arrays draws it again)"
        }
        set layer [dict get $label layer]
        lassign [dict get $label box] lx1 ly1 lx2 ly2
        if {$layer eq "metal2"} {
            # the track: the label's row of the cell's own metal2
            set span [track_span [expr {[dict exists $own metal2] ? [dict get $own metal2] : {}}] \
                          [dict get $label box]]
            if {![llength $span]} {
                error "array cell $name: port $port is labelled off its track"
            }
            lassign $span sx1 sx2
        } elseif {$layer eq "metal1"} {
            # a ring: its bottom or top side, clear of the corners
            set sx1 [expr {[lindex $box 0] + 1000}]
            set sx2 [expr {[lindex $box 2] - 1000}]
        } else {
            error "array cell $name: port $port is labelled on $layer"
        }
        lappend pins [dict create port $port net [dict get $array nets $port] layer $layer \
                          y1 $ly1 y2 $ly2 x1 $sx1 x2 $sx2]
    }
    set missing [lmap port [dict keys [dict get $array nets]] {
        if {$port in $found} continue
        set port
    }]
    if {[llength $missing]} {
        error "array cell $name has no port [join $missing {, }] that the floorplan wires (make arrays draws it again)"
    }
    return [dict create name $name box $box pins $pins metal2 $metal2 via1 $via1 \
                metal3 [expr {[dict exists $own metal3] ? [dict get $own metal3] : {}}]]
}

# x extent of the metal2 track under a label: the rects joined to the ones
# the label lies on, within the label's height
proc vref::top::track_span {rects label} {
    lassign $label lx1 ly1 lx2 ly2
    set row {}
    foreach box $rects {
        lassign $box x1 y1 x2 y2
        if {$y2 > $ly1 && $y1 < $ly2} {
            lappend row $box
        }
    }
    set join [lmap box $row {
        lassign $box x1 y1 x2 y2
        if {$x2 < $lx1 || $x1 > $lx2} continue
        set box
    }]
    if {![llength $join]} {
        return {}
    }
    set a [tcl::mathfunc::min {*}[lmap box $join {lindex $box 0}]]
    set b [tcl::mathfunc::max {*}[lmap box $join {lindex $box 2}]]
    set grown 1
    while {$grown} {
        set grown 0
        foreach box $row {
            lassign $box x1 - x2 -
            if {$x2 >= $a && $x1 <= $b && ($x1 < $a || $x2 > $b)} {
                set a [expr {min($a, $x1)}]
                set b [expr {max($b, $x2)}]
                set grown 1
            }
        }
    }
    return [list $a $b]
}

# distance between two boxes (0 where they touch or overlap)
proc vref::top::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

proc vref::top::clear {box boxes gap} {
    foreach other $boxes {
        if {[distance $box $other] < $gap} {
            return 0
        }
    }
    return 1
}

# Placement: each row's arrays left to right, the rows bottom to top, every
# ring $gap from its neighbours. Returns name -> {x y}, the lower left of
# the array's box in the top cell.
proc vref::top::place {cells} {
    variable rows
    variable gap
    set at [dict create]
    set listed {}
    set y 0
    foreach row $rows {
        set x 0
        set height 0
        foreach name $row {
            if {![dict exists $cells $name]} {
                error "the floorplan's rows name $name, which is no array of the sizes file"
            }
            lappend listed $name
            lassign [dict get $cells $name box] x1 y1 x2 y2
            dict set at $name [list $x $y]
            set x [expr {$x + $x2 - $x1 + $gap}]
            set height [expr {max($height, $y2 - $y1)}]
        }
        set y [expr {$y + $height + $gap}]
    }
    foreach name [dict keys $cells] {
        if {$name ni $listed} {
            error "array $name has no place in the floorplan's rows"
        }
    }
    return $at
}

# The whole top cell from the drawn arrays in FOLDER at the sizes of
# SIZES_PATH: places {cell x y} (the cell's origin, in nm), paint {layer x1
# y1 x2 y2} and labels {net layer x1 y1 x2 y2} in nm, buses net -> {y x1
# x2}, risers (one per port) and the block's box.
proc vref::top::plan {sizes_path folder} {
    variable wire
    variable space
    variable pitch
    variable clearance
    variable step
    variable first
    set arrays [vref::floorplan::arrays $sizes_path]
    set cells [dict create]
    foreach array $arrays {
        dict set cells [dict get $array name] [read_array $array $folder]
    }
    set at [place $cells]

    # every port in top-cell coordinates
    set pins {}
    set places {}
    set block {}
    dict for {name cell} $cells {
        lassign [dict get $at $name] px py
        lassign [dict get $cell box] x1 y1 x2 y2
        set dx [expr {$px - $x1}]
        set dy [expr {$py - $y1}]
        lappend places [list $name $dx $dy]
        lappend block [list $px $py [expr {$px + $x2 - $x1}] [expr {$py + $y2 - $y1}]]
        foreach pin [dict get $cell pins] {
            dict set pin cell $name
            dict set pin dx $dx
            dict set pin dy $dy
            foreach key {x1 x2} {
                dict set pin $key [expr {[dict get $pin $key] + $dx}]
            }
            foreach key {y1 y2} {
                dict set pin $key [expr {[dict get $pin $key] + $dy}]
            }
            lappend pins $pin
        }
    }
    set bx2 [tcl::mathfunc::max {*}[lmap box $block {lindex $box 2}]]
    set by2 [tcl::mathfunc::max {*}[lmap box $block {lindex $box 3}]]

    # nets in laying order, the rest by name
    set nets [lsort -unique [lmap pin $pins {dict get $pin net}]]
    set order [concat [lmap net $first {if {$net ni $nets} continue; set net}] \
                      [lmap net $nets {if {$net in $first} continue; set net}]]

    # buses over the middle of the block, one pitch each
    set count [llength $order]
    set base [expr {(($by2 - $count * $pitch) / 2) / 100 * 100}]
    set bus_y [dict create]
    set k 0
    foreach net $order {
        dict set bus_y $net [expr {$base + $k * $pitch}]
        incr k
    }

    # a riser for each port, nearest the middle of its net's ports
    set metal4 {}
    set risers {}
    set paint {}
    foreach net $order {
        set mine [lmap pin $pins {if {[dict get $pin net] ne $net} continue; set pin}]
        set middle [expr {[tcl::mathop::+ {*}[lmap pin $mine {expr {([dict get $pin x1] + [dict get $pin x2]) / 2}}]] / [llength $mine]}]
        set by [dict get $bus_y $net]
        set xs {}
        foreach pin $mine {
            set cell [dict get $cells [dict get $pin cell]]
            set dx [dict get $pin dx]
            set dy [dict get $pin dy]
            set own3 [lmap box [dict get $cell metal3] {moved $box $dx $dy}]
            set own2 [lmap box [dict get $cell metal2] {moved $box $dx $dy}]
            set cuts [lmap box [dict get $cell via1] {moved $box $dx $dy}]
            set y1 [dict get $pin y1]
            set y2 [dict get $pin y2]
            set py [expr {($y1 + $y2) / 2 - $wire / 2}]
            # spots along the track, nearest the middle first
            set spots {}
            set lo [expr {int(ceil([dict get $pin x1] / double($step))) * $step}]
            set hi [expr {[dict get $pin x2] - $wire}]
            for {set x $lo} {$x <= $hi} {incr x $step} {
                lappend spots [list [expr {abs($x - $middle)}] $x]
            }
            set chosen ""
            foreach spot [lsort -integer -index 0 [lsort -integer -index 1 $spots]] {
                set x [lindex $spot 1]
                set pad [list $x $py [expr {$x + $wire}] [expr {$py + $wire}]]
                set riser [list $x [expr {min($py, $by)}] [expr {$x + $wire}] [expr {max($py, $by) + $wire}]]
                if {![clear $pad $own3 $clearance]} continue
                if {[dict get $pin layer] eq "metal1"} {
                    if {![clear $pad $own2 $clearance]} continue
                } elseif {![clear $pad $cuts 1]} {
                    continue
                }
                # every other riser, of its own net too: two via4 cuts on
                # one bus keep their space
                if {![clear $riser [lmap shape $metal4 {lindex $shape 1}] $space]} continue
                set chosen $x
                break
            }
            if {$chosen eq ""} {
                error "no room for a riser of $net from port [dict get $pin port] of [dict get $pin cell]"
            }
            set x $chosen
            set pad [list $x $py [expr {$x + $wire}] [expr {$py + $wire}]]
            set riser [list $x [expr {min($py, $by)}] [expr {$x + $wire}] [expr {max($py, $by) + $wire}]]
            lappend metal4 [list $net $riser]
            lappend risers [dict create net $net cell [dict get $pin cell] port [dict get $pin port] \
                                x $x y $py length [expr {abs($by - $py)}]]
            set cut [list [expr {$x + 100}] [expr {$py + 100}] [expr {$x + 300}] [expr {$py + 300}]]
            if {[dict get $pin layer] eq "metal1"} {
                lappend paint [list metal2 {*}$pad] [list via1 {*}$cut]
            }
            lappend paint [list metal3 {*}$pad] [list via2 {*}$cut] [list via3 {*}$cut] \
                [list metal4 {*}$riser] \
                [list via4 [expr {$x + 100}] [expr {$by + 100}] [expr {$x + 300}] [expr {$by + 300}]]
            lappend xs $x
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $wire}]
        dict set buses $net [list $by $x1 $x2]
        lappend paint [list metal5 $x1 $by $x2 [expr {$by + $wire}]]
    }

    # every net labelled on its bus; VDD, VSS and VREF are the ports
    set labels {}
    dict for {net bus} $buses {
        lassign $bus by x1 x2
        lappend labels [list $net metal5 $x1 $by [expr {$x1 + $wire}] [expr {$by + $wire}]]
    }
    return [dict create places $places paint $paint labels $labels buses $buses risers $risers \
                box [list 0 0 $bx2 $by2]]
}

proc vref::top::moved {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# metal wire lengths of a plan, in um: buses and risers
proc vref::top::lengths {plan} {
    set out [dict create]
    dict for {net bus} [dict get $plan buses] {
        lassign $bus y x1 x2
        dict set out $net [expr {($x2 - $x1) / 1000.0}]
    }
    foreach riser [dict get $plan risers] {
        dict set out [dict get $riser net] [expr {[dict get $out [dict get $riser net]] + [dict get $riser length] / 1000.0}]
    }
    return $out
}

# The top cell as a netlist of its arrays, for the kit's LVS deck: every
# cell of the arrays' own netlists in FOLDER once, then vref with an
# instance of each array on the floorplan's nets. Its pins are the ports and
# then every other labelled net, as the top cell labels them.
proc vref::top::structured {sizes_path folder} {
    variable ports
    set blocks [dict create]
    set order {}
    set instances {}
    set nets {}
    foreach array [vref::floorplan::arrays $sizes_path] {
        set name [dict get $array name]
        set path [file join $folder $name.spice]
        if {[catch {open $path} file]} {
            error "array netlist $name is missing: $path (make arrays writes it)"
        }
        set text [read $file]
        close $file
        set pins {}
        set found {}
        set cell ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            switch -nocase -- [lindex $words 0] {
                .subckt {
                    if {$cell ne ""} {
                        error "array netlist $path: .subckt inside $cell"
                    }
                    set cell [lindex $words 1]
                    set block $line
                }
                .ends {
                    if {$cell eq ""} {
                        error "array netlist $path: .ends outside a subcircuit"
                    }
                    lappend found $cell "$block\n$line"
                    set cell ""
                }
                default {
                    if {$cell ne ""} {
                        append block \n $line
                    }
                }
            }
        }
        if {$cell ne ""} {
            error "array netlist $path: $cell has no .ends"
        }
        foreach {cell block} $found {
            if {[dict exists $blocks $cell]} {
                if {[dict get $blocks $cell] ne $block} {
                    error "cell $cell differs between the arrays' netlists ($path)"
                }
                continue
            }
            dict set blocks $cell $block
            lappend order $cell
            if {$cell eq $name} {
                set pins [lrange [regexp -all -inline {\S+} [lindex [split $block \n] 0]] 2 end]
            }
        }
        if {![llength $pins]} {
            error "array netlist $path holds no subcircuit $name"
        }
        set line "X$name"
        foreach pin $pins {
            if {![dict exists $array nets $pin]} {
                error "array netlist $name has a pin $pin that the floorplan does not wire"
            }
            append line " [dict get $array nets $pin]"
            lappend nets [dict get $array nets $pin]
        }
        lappend instances "$line $name"
    }
    set inner [lmap net [lsort -unique $nets] {if {$net in $ports} continue; set net}]
    set lines [list "* vref as its arrays, written by vref/top.tcl from the floorplan and the arrays' netlists"]
    foreach cell $order {
        lappend lines [dict get $blocks $cell]
    }
    lappend lines ".subckt vref [join [concat $ports $inner]]" {*}$instances ".ends"
    return "[join $lines \n]\n"
}

# Nets inside the reference that FILES probe or set, as v(xdut.NAME), in
# lower case. A file that cannot be read is an error.
proc vref::top::probed_nets {files} {
    set names {}
    foreach path $files {
        if {[catch {open $path} file]} {
            error "cannot read $path"
        }
        set text [read $file]
        close $file
        foreach {- name} [regexp -all -inline -nocase {v\(xdut\.([a-z0-9_]+)\)} $text] {
            lappend names [string tolower $name]
        }
    }
    return [lsort -unique $names]
}

# Every name of NAMES labelled in the top cell MAG (case as ngspice reads
# it), except those of INSERTED, which a study adds to its own copy of the
# netlist. Returns {ok LINES}; no name at all, or a file that cannot be
# read, is an error.
proc vref::top::label_check {mag names inserted} {
    if {![llength $names]} {
        error "no probed net to look for"
    }
    set labels [lmap label [dict get [prim::geometry::read_mag $mag] labels] {
        string tolower [dict get $label text]
    }]
    set ok 1
    set lines {}
    foreach name $names {
        if {$name in $inserted} {
            continue
        }
        if {$name in $labels} {
            lappend lines "PASS  label $name"
        } else {
            lappend lines "FAIL  label $name: probed by a bench or study, no label in the top cell"
            set ok 0
        }
    }
    return [list $ok $lines]
}

proc vref::top::main {argv} {
    variable root
    variable probing
    variable inserted
    variable ports
    lassign $argv command folder
    if {$command eq "labels"} {
        if {$folder eq ""} {
            set folder [file join $root build vref mag]
        }
        set files {}
        foreach pattern $probing {
            lappend files {*}[lsort [glob -nocomplain [file join $root $pattern]]]
        }
        # the ports, which the benches probe at their own level, and the nets inside
        set names [lsort -unique [concat [lmap port $ports {string tolower $port}] [probed_nets $files]]]
        lassign [label_check [file join $folder vref.mag] $names $inserted] ok lines
        puts [join $lines \n]
        return [expr {$ok ? 0 : 1}]
    }
    if {$command eq "structured"} {
        # FOLDER here is the file to write
        set text [structured [file join $root vref sizes.tcl] [file join $root build vref spice]]
        set file [open $folder w]
        puts -nonewline $file $text
        close $file
        return 0
    }
    if {$command ne "plan"} {
        puts stderr "usage: top.tcl plan|labels \[FOLDER\] | structured FILE"
        return 2
    }
    if {$folder eq ""} {
        set folder [file join $root build vref mag]
    }
    set plan [plan [file join $root vref sizes.tcl] $folder]
    lassign [dict get $plan box] - - x2 y2
    puts [format "block %.1f by %.1f um, %.1f um2" [expr {$x2 / 1000.0}] [expr {$y2 / 1000.0}] \
              [expr {$x2 * $y2 / 1e6}]]
    puts [format "%-6s %10s" net "wire (um)"]
    dict for {net length} [lengths $plan] {
        puts [format "%-6s %10.1f" $net $length]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vref::top::main $argv} code]} {
        puts stderr "vref/top.tcl: $code"
        exit 2
    }
    exit $code
}
