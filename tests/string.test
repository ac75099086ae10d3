package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim
source [file join $root prim geometry.tcl]
set built [file join $root build mag]

proc string_places {desc} {
    lsort -index 1 -integer [lmap place [dict get $desc places] {lrange $place 0 3}]
}

# string cells

test string-1 {a string of four: contacts at both ends, bare diffusion between the units, one gate bar} -body {
    set desc [prim::string_cell nmos 4]
    list [dict get $desc name] [dict get $desc ports] [string_places $desc] [dict get $desc paint] \
        [prim::size nmos_string4]
} -result {nmos_string4 {D G S B} {{nmos_cont 0 0 0} {nmos_unit 40 0 0} {nmos_unit 280 0 0} {nmos_unit 520 0 0} {nmos_unit 760 0 0} {nmos_cont 960 0 0}} {{ndiff 240 40 280 140} {ndiff 480 40 520 140} {ndiff 720 40 760 140} {metal1 126 184 874 200}} {1000 200}}

test string-2 {a string of four: its subcircuit from the drain, inner nets of its own} -body {
    prim::netlist_text [prim::string_cell nmos 4]
} -result {* nmos_string4, written by prim::netlist from its layout description
.subckt nmos_string4 D G S B
XM1 D G n1 B sg13_lv_nmos w=1u l=2u ng=1
XM2 n1 G n2 B sg13_lv_nmos w=1u l=2u ng=1
XM3 n2 G n3 B sg13_lv_nmos w=1u l=2u ng=1
XM4 n3 G S B sg13_lv_nmos w=1u l=2u ng=1
.ends nmos_string4
}

test string-3 {two strings that share a contact: contacts C0 to C2, a gate each} -body {
    set desc [prim::string_cell pmos {2 3}]
    list [dict get $desc name] [dict get $desc ports] \
        [lsearch -all -inline -index 0 [string_places $desc] pmos_cont] \
        [lsearch -all -inline -index 0 [dict get $desc paint] metal1] \
        [lmap label [dict get $desc labels] {lindex $label 0}] \
        [lmap device [dict get $desc devices] {list [lindex $device 0] {*}[lindex $device 2]}]
} -result {pmos_strings_2_3 {C0 C1 C2 G1 G2 B} {{pmos_cont 0 0 0} {pmos_cont 480 0 0} {pmos_cont 1200 0 0}} {{metal1 126 184 394 200} {metal1 606 184 1114 200}} {C0 C1 G1 C2 G2} {{M1_1 C0 G1 n1_1 B} {M1_2 n1_1 G1 C1 B} {M2_1 C1 G2 n2_1 B} {M2_2 n2_1 G2 n2_2 B} {M2_3 n2_2 G2 C2 B}}}

test string-4 {a narrow string turns its right contact to face its unit} -body {
    lsearch -all -inline -index 0 [string_places [prim::string_cell pmos_narrow 2]] pmos_narrow_cont
} -result {{pmos_narrow_cont 0 0 0} {pmos_narrow_cont 480 0 h}}

test string-5 {bad strings are refused} -body {
    lmap arguments {{nmos 1} {nmos 2.5} {nmos {}} {nfet 4} {pmos_narrow {2 2}}} {
        catch {prim::string_cell {*}$arguments} message
        set message
    }
} -result {{a string has a whole number of units, at least two, got "1"} {a string has a whole number of units, at least two, got "2.5"} {a string cell holds at least one string} {device type must be one of nmos, pmos, pmos_narrow, got "nfet"} {pmos_narrow strings cannot share a contact}}

# strings in the arrays

test string-6 {the 3:12 pair: two B strings that share a contact are one cell, the A string between them a cell of its own} -body {
    set desc [prim::pair pair_test nmos 3 12 -rows 3 -gates shared -sources separate -series 4]
    list [lsort [dict keys [dict get $desc cells]]] \
        [lmap place [lsearch -all -inline -index 2 [dict get $desc places] 0] {
            if {![string match nmos_string* [lindex $place 0]]} continue
            set place
        }] \
        [lmap device [lrange [dict get $desc devices] 0 2] {lreplace $device 3 3}]
} -result {{nmos_string4 nmos_strings_4_4} {{nmos_strings_4_4 320 0 0} {nmos_string4 2320 0 0} {nmos_strings_4_4 3360 0 0}} {{B_1_B_2 nmos_strings_4_4 {SB DB SB G G VSS}} {A_1 nmos_string4 {DA G SA VSS}} {B_3_B_4 nmos_strings_4_4 {SB DB SB G G VSS}}}}

test string-7 {a string turned in its row is its cell mirrored, its leaves where the flat row put them} -body {
    set desc [prim::mirror mirror_test nmos 2 -series 2]
    set turned [lsearch -inline -index 3 [dict get $desc places] h]
    list $turned [lsort -index 1 -integer [lmap place [prim::leaf_places $desc] {
        if {[lindex $place 1] < 880 || [lindex $place 1] >= 1400 || [lindex $place 2] != 0} continue
        set place
    }]]
} -result {{nmos_string2 880 0 h} {{nmos_cont 880 0 h} {nmos_unit 920 0 h} {nmos_unit 1160 0 h} {nmos_cont 1360 0 h}}}

test string-8 {an array whose string stages are out of order is refused} -body {
    prim::mos_array array_test nmos {A B G VSS} {{S_1 S_2 S_3}} {S_1 {A G n1} S_2 {n1 G n2} S_3 {n2 G B}} \
        {{A B} G} {S_1 {S 1 3} S_2 {S 3 3} S_3 {S 2 3}}
} -returnCodes error -result {array_test: string S does not sit in 3 slots side by side, in order}

test string-11 {an array whose string runs against the way its slots are turned is refused} -body {
    prim::mos_array array_test nmos {A B G VSS} {{S_1 S_2}} {S_1 {A G n} S_2 {n G B}} {{A B} G} \
        {S_1 {S 2 2} S_2 {S 1 2}}
} -returnCodes error -result {array_test: a stage of string S is turned against its string}

test string-9 {a string whose stages have two gates is refused} -body {
    prim::mos_array array_test nmos {A B G H VSS} {{S_1 S_2}} {S_1 {A G n} S_2 {n H B}} {{A B} {G H}} \
        {S_1 {S 1 2} S_2 {S 2 2}}
} -returnCodes error -result {array_test: the stages of string S have the gates G H}

# the four instances at the reference's string shapes, as signoff measured
# them with facing rows sharing their bands (doc/primitives.rst)
set string_instances {
    pair_3to12_strings_nmos  centroid 1058.4 {A centroid 28.200 4.967 um} {B centroid 28.200 4.967 um}
    pair_96to3_centre_nmos   centroid 1749.6 {A centroid 47.400 5.500 um} {B centroid 47.400 5.500 um}
    mirror_1to2_strings_nmos mirror   1512.0 {reference centroid 61.800 2.200 um} {D1 centroid 61.800 2.200 um}
    stack_48_narrow_pmos     ""       1221.1 {} {}
}

# outline of every rect in um^2, rounded as signoff rounds its figure
proc outline_area {path} {
    set mag [prim::geometry::read_mag $path]
    set boxes {}
    foreach {layer box} [prim::geometry::flatten $path $mag] {
        lappend boxes $box
    }
    lassign [prim::geometry::outline $boxes] x1 y1 x2 y2
    return [format %.1f [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]]
}

test string-10 {the string instances keep the area and the centroids of the sign-off run} -body {
    set changed {}
    foreach {cell check area first second} $string_instances {
        set path [file join $built $cell.mag]
        if {[outline_area $path] != $area} {
            lappend changed "$cell area [outline_area $path] um2, was $area"
        }
        if {$check eq ""} {
            continue
        }
        lassign [prim::geometry::$check $path] ok lines
        foreach line [list $first $second] {
            if {![string match "$line*" [lsearch -inline -glob $lines "[lindex $line 0] centroid *"]]} {
                lappend changed "$cell: $line not found in \"[join $lines {; }]\""
            }
        }
        if {!$ok} {
            lappend changed "$cell fails its $check check"
        }
    }
    set changed
} -result {}

cleanupTests
