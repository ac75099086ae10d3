package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim

# rows of a description: y of every dummy and its orientation
proc dummy_rows {desc} {
    lsort -unique [lmap place [dict get $desc places] {
        lassign $place leaf x y orient
        if {![string match *_dummy $leaf] || $x != 0} continue
        list $y $orient
    }]
}

# facing rows

test tracks-1 {a band joins the two rows' farthest tracks when they carry one net} -body {
    list [prim::band_tracks {S DA DB} {S DA DB}] [prim::band_tracks G G] [prim::band_tracks {GA GB} {GB GA}] \
        [prim::band_tracks {~stub S} {~stub S}] [prim::band_tracks ~stub ~stub] \
        [prim::band_tracks {} {S G}] [prim::band_tracks {S G} {}]
} -result {{S DA DB DA S} G {GA GB GA GB} {~stub S ~stub} {~stub ~stub} {G S} {S G}}

test tracks-2 {a leaf in a turned row is turned upside down as well} -body {
    lmap orient {0 h} {list [prim::row_turn $orient 0] [prim::row_turn $orient 1]}
} -result {{0 v} {h 180}}

test tracks-3 {two rows of a pair: the upper one turned, three gate tracks between them} -body {
    # GA and GB of each row, the two GA tracks apart: 3 tracks, 2.0 um
    dummy_rows [prim::pair p nmos 4 4 -rows 2]
} -result {{0 0} {400 v}}

test tracks-4 {two rows of a mirror of one output: one gate track between them} -body {
    dummy_rows [prim::mirror m nmos 2 -reference 2 -rows 2 -series 16]
} -result {{0 0} {240 v}}

test tracks-5 {three rows of a pair: contact tracks shared between the second and third} -body {
    # SA SB DA DB of row 2 and of row 3, DB once: 7 tracks, 5.2 um
    dummy_rows [prim::pair p nmos 3 12 -rows 3 -gates shared -sources separate -series 4]
} -result {{0 0} {240 v} {960 0}}

test tracks-6 {the strings of a turned row are placed upside down, their leaves with them, a mirrored string's as 180} -body {
    set desc [prim::mirror m nmos 2 -reference 2 -rows 2 -series 16]
    set turned [lsort -unique [lmap place [prim::leaf_places $desc] {
        lassign $place leaf x y orient
        if {$y != 240} continue
        list $leaf $orient
    }]]
    set cells [lsort -unique [lmap place [dict get $desc places] {
        lassign $place leaf x y orient
        if {![dict exists $desc cells $leaf]} continue
        list $y $orient
    }]]
    list $turned $cells
} -result {{{nmos_cont 180} {nmos_cont v} {nmos_dummy v} {nmos_unit 180} {nmos_unit v}} {{0 0} {0 h} {240 180} {240 v}}}

test tracks-7 {a leaf of a cell turned two ways takes both turns} -body {
    set cell [prim::string_cell pmos_narrow 2]
    set out {}
    foreach orient {0 h v 180} {
        set desc [prim::new top {D G S B}]
        prim::place desc [dict get $cell name] 0 0 $orient
        dict set desc cells [dict get $cell name] $cell
        lappend out [lmap place [prim::leaf_places $desc] {lindex $place 3}]
    }
    set out
} -result {{0 0 0 h} {h h h 0} {v v v 180} {180 180 180 v}}

# drains on metal3 columns

# labels of a description as {net y}, lowest first
proc label_rows {desc} {
    lsort -integer -index 1 [lmap label [dict get $desc labels] {
        lassign $label net layer x1 y1
        list $net $y1
    }]
}

test tracks-8 {a mirror of four outputs: each drain on one track under the lowest row's tracks} -body {
    # the lowest row has a stub track and S below it, at -0.4 and -1.2 um
    set desc [prim::mirror m pmos {1 1 2 3} -rows 2]
    set drains [lmap entry [label_rows $desc] {
        if {![string match D* [lindex $entry 0]]} continue
        set entry
    }]
    set lowest [tcl::mathfunc::min {*}[lmap place [dict get $desc places] {
        if {[lindex $place 0] ne "strap"} continue
        lindex $place 2
    }]]
    list $drains $lowest
} -result {{{D4 -440} {D3 -360} {D2 -280} {D1 -200}} -120}

test tracks-9 {a column net must be a port and cannot have a contact track as well} -body {
    set devices {M1 {D1 G S}}
    list [catch {prim::mos_array a nmos {D1 G S VSS} {{M1}} $devices {S G} {} {D1 X}} one] $one \
        [catch {prim::mos_array a nmos {D1 G S VSS} {{M1}} $devices {{S D1} G} {} D1} two] $two
} -result {1 {a: column net X is not a port} 1 {a: net D1 has both a contact track and a column}}

test tracks-10 {three drains over three single units in three rows find no third column} -body {
    # one unit holds two column spots; each drain runs the whole height
    prim::mos_array a nmos {D1 D2 D3 G S VSS} {{M1} {M2} {M3}} \
        {M1 {D1 G S} M2 {D2 G S} M3 {D3 G S}} {S G} {} {D1 D2 D3}
} -returnCodes error -result {a: no metal3 column spot for the D3 contact at x 3.2 um of row 3}

# rows turned onto themselves

test tracks-11 {the legs' counts: every slot holds the device of its turned slot, the diode in the middle} -body {
    set rows [prim::centred_rows {R 8 M1 8 M2 24 M3 8 M4 8 M5 8 M6 8 M7 4} 4 R 4.8]
    set turned [lreverse [lmap row $rows {lreverse $row}]]
    set counts [dict create]
    foreach device [concat {*}$rows] {
        dict incr counts $device
    }
    list [expr {$rows eq $turned}] [lmap row $rows {llength $row}] [lmap row $rows {lindex $row 9}] \
        [lsort -stride 2 $counts]
} -result {1 {19 19 19 19} {R R R R} {M1 8 M2 24 M3 8 M4 8 M5 8 M6 8 M7 4 R 8}}

test tracks-12 {one odd count takes the middle slot of an odd row} -body {
    prim::centred_rows {R 1 M1 4} 1 R 1
} -result {{M1 M1 R M1 M1}}

test tracks-13 {no turned rows for odd counts without a middle slot, two odd counts, or uneven rows} -body {
    list [prim::centred_rows {R 1 M1 1 M2 2} 2 R 1] [prim::centred_rows {R 1 M1 1 M2 1} 1 R 1] \
        [prim::centred_rows {R 2 M1 4} 4 R 1]
} -result {{} {} {}}

test tracks-14 {a mirror whose counts cannot turn onto themselves is interleaved in order} -body {
    # the drain of every unit from the left, then the two dummies
    lmap device [dict get [prim::mirror m nmos {1 1 2 3}] devices] {lindex $device 2 0}
} -result {D4 D3 G D1 D4 D2 D3 D4 VSS VSS}

cleanupTests
