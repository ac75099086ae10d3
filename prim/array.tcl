# Rows of unit fingers for devices of several nets: pairs, mirrors and
# stacks are built on this. Each slot of a row is one unit finger of a named
# device. Neighbours share a contact where a terminal allows it, and the
# diffusion is broken where none does. The breaks are made mirror-symmetric
# and the same in every row, so the slots of all rows line up and sit
# symmetrically about the middle of the row.
#
# Every row has its source and drain tracks on one side and its gate tracks
# on the other, all on metal2 across the whole row, and every other row is
# turned upside down so that facing rows share a band. A net that has tracks
# in more than one band is joined by a metal3 column. Nets listed as columns
# (the drains of a many-output mirror) leave each contact on a short stub to
# a metal3 column over the units instead of a track across every row.

namespace eval prim {
    variable track_pitch 80
    variable row_clearance {60 100}
}

# Orientation of every slot of one row, fewest breaks first. A slot is
# {left right} of its device's two diffusion nets. A break at an inner net
# (one with no contact, inside a string) costs more than any number of
# other breaks. Returns the orientation flags (1 = drain on the right) and,
# per gap, 1 where the diffusion breaks.
proc prim::row_orient {pairs {inner {}}} {
    set count [llength $pairs]
    set barred [expr {$count + 1}]
    set costs [list [list 0 0]]
    set back {}
    for {set i 1} {$i < $count} {incr i} {
        set step {}
        set from {}
        foreach turn {0 1} {
            set left [lindex $pairs $i $turn]
            set best {}
            foreach before {0 1} {
                set right [lindex $pairs [expr {$i - 1}] [expr {1 - $before}]]
                set cost [lindex $costs end $before]
                if {$right ne $left} {
                    incr cost [expr {$right in $inner || $left in $inner ? $barred : 1}]
                }
                if {$best eq "" || $cost < $best} {
                    set best $cost
                    set choice $before
                }
            }
            lappend step $best
            lappend from $choice
        }
        lappend costs $step
        lappend back $from
    }

    # walk back from the cheaper end
    set turn [expr {[lindex $costs end 1] < [lindex $costs end 0]}]
    set turns [list $turn]
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set turn [lindex $back [expr {$i - 1}] $turn]
        set turns [linsert $turns 0 $turn]
    }
    set breaks {}
    for {set i 1} {$i < $count} {incr i} {
        set right [lindex $pairs [expr {$i - 1}] [expr {1 - [lindex $turns [expr {$i - 1}]]}]]
        set left [lindex $pairs $i [lindex $turns $i]]
        lappend breaks [expr {$right ne $left}]
    }
    return [list $turns $breaks]
}

# Rows of strings expanded to rows of slots. rows: device names, one per
# string; terminals: device -> {drain gate source}; lengths: device ->
# units per string. A string of more than one unit becomes the stages
# NAME_J_1 (drain end) to NAME_J_LENGTH, string J counted from the bottom
# row, joined by inner nets that no other string shares. Each string is
# turned so that it shares a contact with its neighbours where it can.
# Returns {slot_rows devices strings}, strings giving each stage as
# {string stage length} with the string named NAME_J.
proc prim::string_rows {rows terminals lengths} {
    set devices [dict create]
    set strings [dict create]
    set slot_rows {}
    set counts [dict create]
    foreach row $rows {
        set pairs [lmap device $row {
            lassign [dict get $terminals $device] drain - source
            list $drain $source
        }]
        lassign [row_orient $pairs] turns
        set slots {}
        foreach device $row turn $turns {
            lassign [dict get $terminals $device] drain gate source
            set length [dict get $lengths $device]
            if {$length == 1} {
                dict set devices $device [list $drain $gate $source]
                lappend slots $device
                continue
            }
            dict incr counts $device
            set j [dict get $counts $device]
            set stages {}
            set upper $drain
            for {set k 1} {$k <= $length} {incr k} {
                set lower [expr {$k == $length ? $source : "[string tolower $device]_${j}_$k"}]
                dict set devices ${device}_${j}_$k [list $upper $gate $lower]
                dict set strings ${device}_${j}_$k [list ${device}_$j $k $length]
                lappend stages ${device}_${j}_$k
                set upper $lower
            }
            lappend slots {*}[expr {$turn ? [lreverse $stages] : $stages}]
        }
        lappend slot_rows $slots
    }
    return [list $slot_rows $devices $strings]
}

# The strings of one row as {first last string orient}, slots counted from
# 0 at the left. Every stage of a string must sit in one run of slots, in
# order from either end, turned the way the string's cell is placed.
proc prim::row_strings {name row turns strings} {
    set out {}
    set i 0
    set count [llength $row]
    while {$i < $count} {
        set device [lindex $row $i]
        if {![dict exists $strings $device]} {
            incr i
            continue
        }
        lassign [dict get $strings $device] string - length
        set last [expr {$i + $length - 1}]
        set stages [lmap slot [lrange $row $i $last] {
            if {![dict exists $strings $slot] || [lindex [dict get $strings $slot] 0] ne $string} {
                break
            }
            lindex [dict get $strings $slot] 1
        }]
        set rising {}
        for {set k 1} {$k <= $length} {incr k} {
            lappend rising $k
        }
        if {$stages eq $rising} {
            set orient 0
        } elseif {$stages eq [lreverse $rising]} {
            set orient h
        } else {
            error "$name: string $string does not sit in $length slots side by side, in order"
        }
        set want [expr {$orient eq "h"}]
        foreach turn [lrange $turns $i $last] {
            if {$turn != $want} {
                error "$name: a stage of string $string is turned against its string"
            }
        }
        lappend out [list $i $last $string $orient]
        set i [expr {$last + 1}]
    }
    return $out
}

# One instance of the cell of a run of strings, with its nets from the
# stages' terminals; a run is {first last string orient} for every string.
proc prim::string_instance {descVar cell rail row devices run} {
    upvar 1 $descVar desc
    set name [dict get $desc name]
    set ends {}
    set gates {}
    set names {}
    foreach group $run {
        lassign $group first last string orient
        set stages [lrange $row $first $last]
        if {$orient eq "h"} {
            set stages [lreverse $stages]
        }
        set gate [lsort -unique [lmap stage $stages {lindex [dict get $devices $stage] 1}]]
        if {[llength $gate] != 1} {
            error "$name: the stages of string $string have the gates $gate"
        }
        set drain [lindex [dict get $devices [lindex $stages 0]] 0]
        set source [lindex [dict get $devices [lindex $stages end]] 2]
        lappend ends [expr {$orient eq "h" ? [list $source $drain] : [list $drain $source]}]
        lappend gates $gate
        lappend names $string
    }
    if {[llength $run] == 1} {
        instance desc $string $cell [list $drain $gate $source $rail]
        return
    }
    set contacts [list [lindex $ends 0 0]]
    foreach end $ends next [lrange $ends 1 end] {
        if {$next ne "" && [lindex $end 1] ne [lindex $next 0]} {
            error "$name: strings [join $names {, }] share a contact of two nets"
        }
        lappend contacts [lindex $end 1]
    }
    instance desc [join $names _] $cell [concat $contacts $gates $rail]
}

# The tracks of one band between two rows, bottom first: the lower row's
# list rising from it, then the upper row's list falling to it. Their two
# farthest tracks are one track when they carry the same net (never a row's
# own stub track), because a lower and an upper drop can meet only there.
proc prim::band_tracks {lower upper} {
    set tracks $lower
    set merged [expr {[llength $lower] && [llength $upper] && [lindex $lower end] eq [lindex $upper end]
                      && [lindex $lower end] ne "~stub"}]
    foreach net [lrange [lreverse $upper] $merged end] {
        lappend tracks $net
    }
    return $tracks
}

# The leaf orientation of a slot in a row turned upside down or not
proc prim::row_turn {orient flipped} {
    if {!$flipped} {
        return $orient
    }
    return [dict get {0 v h 180} $orient]
}

# name type ports: as for any description
# rows: slot lists, bottom row first, each slot a device name
# devices: device -> {drain gate source}
# tracks: {contacts gates}, the nets of the tracks on a row's contact side
# and on its gate side, nearest the row first
# strings: stage -> {string stage length}, as string_rows gives it; the
# stages of each string are placed as one string cell
# columns: nets whose contacts rise to metal3 columns instead of tracks
# symmetric: 1 to mirror the breaks about the middle of the row, 0 for rows
# that need no symmetry
proc prim::mos_array {name type ports rows devices tracks {strings {}} {columns {}} {symmetric 1}} {
    variable unit_um
    variable track_pitch
    variable row_clearance
    variable families

    if {![dict exists $families $type]} {
        error "device type must be one of [join [dict keys $families] {, }], got \"$type\""
    }
    set family [dict get $families $type]
    set kind [dict get $family kind]
    lassign [dict get $family channel] channel_bottom channel_top
    set rail [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
    set diffusion [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
    set slot_count [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $slot_count || !$slot_count} {
            error "$name: every row must hold the same number of slots, at least one"
        }
        foreach device $row {
            if {![dict exists $devices $device]} {
                error "$name: slot device $device has no terminals"
            }
        }
    }
    lassign $tracks below above
    foreach net $columns {
        if {$net ni $ports} {
            error "$name: column net $net is not a port"
        }
        if {$net in $below} {
            error "$name: net $net has both a contact track and a column"
        }
    }
    if {[llength $columns]} {
        set below [concat ~stub $below]
    }
    set count [llength $rows]

    # orientations and one break pattern for all rows
    set turns {}
    set breaks [lrepeat [expr {$slot_count - 1}] 0]
    foreach row $rows {
        set pairs [lmap device $row {
            lassign [dict get $devices $device] drain - source
            list $drain $source
        }]
        set inner [lmap net [lsort -unique [concat {*}$pairs]] {
            if {$net in $ports} continue
            set net
        }]
        lassign [row_orient $pairs $inner] row_turns row_breaks
        lappend turns $row_turns
        set gaps [expr {$slot_count - 1}]
        for {set i 0} {$i < $gaps} {incr i} {
            if {[lindex $row_breaks $i]} {
                lset breaks $i 1
                if {$symmetric} {
                    lset breaks [expr {$gaps - 1 - $i}] 1
                }
            }
        }
    }

    # slot and contact positions, the same in every row
    set x 320
    set unit_x {}
    set contacts {}
    for {set i 0} {$i < $slot_count} {incr i} {
        if {$i == 0} {
            lappend contacts [list $x left 0]
            incr x 40
        }
        lappend unit_x $x
        incr x 200
        lappend contacts [list $x right $i]
        incr x 40
        if {$i < $slot_count - 1 && [lindex $breaks $i]} {
            incr x 40
            lappend contacts [list $x left [expr {$i + 1}]]
            incr x 40
        }
    }
    set row_end [expr {$x + 40}]

    # Row r sits above band r. An upright row has its contacts below and
    # its gates above; a turned row the other way round.
    set row_y {}
    set y 0
    for {set r 0} {$r < $count} {incr r} {
        if {$r > 0} {
            set lower [expr {($r - 1) % 2 ? $below : $above}]
            set upper [expr {$r % 2 ? $above : $below}]
            incr y [expr {200 + $track_pitch * [llength [band_tracks $lower $upper]] - 40}]
        }
        lappend row_y $y
    }

    set desc [new $name $ports]
    set track_y [dict create]
    set straps [dict create]
    set stubs {}
    set row_runs {}
    for {set r 0} {$r < $count} {incr r} {
        set y [lindex $row_y $r]
        set flipped [expr {$r % 2}]
        set row [lindex $rows $r]
        set row_turns [lindex $turns $r]
        set upright [row_turn 0 $flipped]

        place desc [dict get $family dummy] 0 $y $upright
        place desc [dict get $family dummy] $row_end $y $upright

        # String cells, each from its first contact to its last. Strings
        # that share a contact go into one cell, because the deck extracted
        # neighbouring cells that both held the contact flat, and the whole
        # array with them.
        set runs {}
        foreach group [row_strings $name $row $row_turns $strings] {
            set first [lindex $group 0]
            set before [lindex $runs end end 1]
            if {[llength $runs] && $first == $before + 1 && ![lindex $breaks $before]} {
                lset runs end [linsert [lindex $runs end] end $group]
            } else {
                lappend runs [list $group]
            }
        }
        set spans {}
        set in_string [dict create]
        set cells {}
        foreach run $runs {
            set lengths [lmap group $run {expr {[lindex $group 1] - [lindex $group 0] + 1}}]
            set cell [string_cell $type $lengths]
            lappend cells $cell
            set x1 [expr {[lindex $unit_x [lindex $run 0 0]] - 40}]
            set orient [expr {[llength $run] == 1 ? [lindex $run 0 3] : 0}]
            place desc [dict get $cell name] $x1 $y [row_turn $orient $flipped]
            dict set desc cells [dict get $cell name] $cell
            lappend spans [list $x1 [expr {[lindex $unit_x [lindex $run end 1]] + 240}]]
            for {set i [lindex $run 0 0]} {$i <= [lindex $run end 1]} {incr i} {
                dict set in_string $i 1
            }
        }

        lappend row_runs [lmap run $runs cell $cells {list $run $cell}]

        # track k of a side lies below the row or above it
        set up [expr {$y + 200}]
        set pitch [expr {$flipped ? $track_pitch : -$track_pitch}]
        set contact_y [expr {$flipped ? $up : $y - 40}]
        set gate_y [expr {$flipped ? $y - 40 : $up}]

        # contacts, each dropped to its net's track; a net inside a series
        # chain gets bare diffusion instead
        foreach contact $contacts {
            lassign $contact cx side slot
            set turn [lindex $row_turns $slot]
            lassign [dict get $devices [lindex $row $slot]] drain - source
            set net [expr {($side eq "right") == $turn ? $drain : $source}]
            set covered 0
            foreach span $spans {
                lassign $span x1 x2
                if {$cx >= $x1 && $cx + 40 <= $x2} {
                    set covered 1
                }
            }
            if {$net ni $ports} {
                if {$side eq "left" || $slot == $slot_count - 1 || [lindex $breaks $slot]} {
                    error "$name: inner net $net needs a contact at the end of a diffusion"
                }
                if {!$covered} {
                    set y1 [expr {$y + ($flipped ? 200 - $channel_top : $channel_bottom)}]
                    set y2 [expr {$y + ($flipped ? 200 - $channel_bottom : $channel_top)}]
                    paint desc $diffusion $cx $y1 [expr {$cx + 40}] $y2
                }
                continue
            }
            set orient 0
            if {![dict get $family shared] && $side eq "right"} {
                if {$slot < $slot_count - 1 && ![lindex $breaks $slot]} {
                    error "$name: $type units cannot share the contact of net $net"
                }
                set orient h
            }
            set k [lsearch -exact $below [expr {$net in $columns ? "~stub" : $net}]]
            if {$k < 0} {
                error "$name: net $net has no track on the contact side of the row"
            }
            set ty [expr {$contact_y + $pitch * $k}]
            if {!$covered} {
                place desc [dict get $family cont] $cx $y [row_turn $orient $flipped]
            }
            if {$k > 0} {
                if {$flipped} {
                    paint desc metal1 [expr {$cx + 12}] $up [expr {$cx + 28}] $ty
                } else {
                    paint desc metal1 [expr {$cx + 12}] [expr {$ty + 40}] [expr {$cx + 28}] $y
                }
            }
            if {![dict exists $straps $cx,$ty]} {
                place desc strap $cx $ty
                dict set straps $cx,$ty 1
            }
            if {$net in $columns} {
                lappend stubs [list $r $cx $ty $net]
            } else {
                dict lappend track_y $net $ty
            }
        }

        # units, each gate raised to its track
        for {set i 0} {$i < $slot_count} {incr i} {
            set ux [lindex $unit_x $i]
            lassign [dict get $devices [lindex $row $i]] - gate -
            set k [lsearch -exact $above $gate]
            if {$k < 0} {
                error "$name: net $gate has no track on the gate side of the row"
            }
            set ty [expr {$gate_y - $pitch * $k}]
            if {![dict exists $in_string $i]} {
                place desc [dict get $family unit] $ux $y $upright
            }
            if {$k > 0} {
                if {$flipped} {
                    paint desc metal1 [expr {$ux + 92}] [expr {$ty + 40}] [expr {$ux + 108}] $y
                } else {
                    paint desc metal1 [expr {$ux + 92}] $up [expr {$ux + 108}] $ty
                }
            }
            set sx [expr {$ux + 80}]
            if {![dict exists $straps $sx,$ty]} {
                place desc strap $sx $ty
                dict set straps $sx,$ty 1
            }
            dict lappend track_y $gate $ty
        }
    }

    # a column net with no track of its own gets one in a band under the
    # lowest row's tracks
    set band_y [expr {-40 - $track_pitch * [llength $below]}]
    foreach net $columns {
        if {![dict exists $track_y $net]} {
            dict set track_y $net $band_y
            incr band_y -$track_pitch
        }
    }

    # tracks across the whole row, labelled on the lowest one
    set x1 [lindex $contacts 0 0]
    set x2 [expr {[lindex $contacts end 0] + 40}]
    dict for {net ys} $track_y {
        set ys [lsort -integer -unique $ys]
        dict set track_y $net $ys
        foreach ty $ys {
            paint desc metal2 $x1 $ty $x2 [expr {$ty + 40}]
        }
        if {$net in $ports} {
            label desc $net metal2 $x1 [lindex $ys 0] [expr {$x1 + 40}] [expr {[lindex $ys 0] + 40}]
        }
    }

    # metal3 column spots over the units, clear of every via1
    set spots {}
    foreach ux $unit_x {
        lappend spots [expr {$ux + 20}] [expr {$ux + 140}]
    }
    set owner [dict create]
    set vias [dict create]

    # Each contact of a column net runs on its row's stub track to the
    # nearest spot that its net holds or that is free, clear of the other
    # nets' stubs on that track; a spot its net holds counts 20 um nearer.
    set taken [dict create]
    foreach stub $stubs {
        lassign $stub r cx ty net
        dict lappend taken $r [list $cx [expr {$cx + 40}] $net]
    }
    foreach stub $stubs {
        lassign $stub r cx ty net
        set best ""
        foreach spot $spots {
            set held [dict exists $owner $spot]
            if {$held && [dict get $owner $spot] ne $net} {
                continue
            }
            set a [expr {min($cx, $spot)}]
            set b [expr {max($cx, $spot) + 40}]
            set clear 1
            foreach piece [dict get $taken $r] {
                lassign $piece p q other
                if {$other ne $net && $p < $b + 40 && $a - 40 < $q} {
                    set clear 0
                    break
                }
            }
            if {!$clear} {
                continue
            }
            set score [expr {abs($spot - $cx) - ($held ? 2000 : 0)}]
            if {$best eq "" || $score < $best_score} {
                set best $spot
                set best_score $score
                set best_span [list $a $b]
            }
        }
        if {$best eq ""} {
            error "$name: no metal3 column spot for the $net contact at x [expr {$cx * $unit_um}] um of row [expr {$r + 1}]"
        }
        dict set owner $best $net
        lassign $best_span a b
        dict lappend taken $r [list $a $b $net]
        paint desc metal2 $a $ty $b [expr {$ty + 40}]
        dict lappend vias $best $ty
    }

    # a net with tracks at more than one height and no column yet gets one
    foreach net [dict keys $track_y] {
        if {[llength [dict get $track_y $net]] < 2 || $net in [dict values $owner]} {
            continue
        }
        set free [lmap spot $spots {
            if {[dict exists $owner $spot]} continue
            set spot
        }]
        if {![llength $free]} {
            error "$name: too few units to carry a metal3 column for every net"
        }
        dict set owner [lindex $free 0] $net
        dict set vias [lindex $free 0] {}
    }

    # columns, each through every track of its net
    foreach spot $spots {
        if {![dict exists $owner $spot]} {
            continue
        }
        set ys [lsort -integer -unique [concat [dict get $vias $spot] \
                                           [dict get $track_y [dict get $owner $spot]]]]
        foreach ty $ys {
            paint desc via2 [expr {$spot + 10}] [expr {$ty + 10}] [expr {$spot + 30}] [expr {$ty + 30}]
        }
        paint desc metal3 $spot [lindex $ys 0] [expr {$spot + 40}] [expr {[lindex $ys end] + 40}]
    }

    # ring, dummies tied to its sides
    lassign [bounds $desc] x1 y1 x2 y2
    lassign $row_clearance side gap
    set box [list [expr {($x1 - $side) * $unit_um}] [expr {($y1 - $gap) * $unit_um}] \
                  [expr {($x2 + $side) * $unit_um}] [expr {($y2 + $gap) * $unit_um}]]
    lassign [guard_ring desc [expr {$kind eq "nmos" ? "ptap" : "ntap"}] $box $rail] inner outer
    lassign $inner left - right -
    set r 0
    foreach y $row_y {
        # the dummy's tie bar lies at the row's contact edge
        set tie [expr {$r % 2 ? $y + 160 : $y}]
        paint desc metal1 $left $tie 28 [expr {$tie + 40}]
        paint desc metal1 [expr {$row_end + 252}] $tie $right [expr {$tie + 40}]
        incr r
    }
    if {$kind eq "pmos"} {
        lassign $outer a b c d
        guard_ring desc ptap [list [expr {($a - 40) * $unit_um}] [expr {($b - 40) * $unit_um}] \
                                   [expr {($c + 40) * $unit_um}] [expr {($d + 40) * $unit_um}]] VSS
    }

    # devices, numbered when they have more than one unit, then the dummies
    set units [dict create]
    foreach device [concat {*}$rows] {
        dict incr units $device
    }
    set counts [dict create]
    foreach row $rows entries $row_runs {
        set firsts [dict create]
        foreach entry $entries {
            dict set firsts [lindex $entry 0 0 0] $entry
        }
        set i -1
        foreach device $row {
            incr i
            if {[dict exists $firsts $i]} {
                lassign [dict get $firsts $i] run cell
                string_instance desc $cell $rail $row $devices $run
            }
            if {[dict exists $strings $device]} {
                continue
            }
            dict incr counts $device
            set instance $device
            if {[dict get $units $device] > 1} {
                if {[string is digit [string index $device end]]} {
                    append instance _
                }
                append instance [dict get $counts $device]
            }
            lassign [dict get $devices $device] drain gate source
            device desc $instance $type [list $drain $gate $source $rail]
        }
    }
    for {set k 1} {$k <= 2 * [llength $rows]} {incr k} {
        device desc D$k $type [list $rail $rail $rail $rail]
    }
    return $desc
}
