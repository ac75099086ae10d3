package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim

proc leaf_counts {desc} {
    set counts {}
    foreach place [prim::leaf_places $desc] {
        dict incr counts [lindex $place 0]
    }
    return $counts
}

# leaves of every row of the description, left to right
proc row_leaves {desc} {
    set rows [dict create]
    foreach place [lsort -integer -index 1 [prim::leaf_places $desc]] {
        lassign $place leaf x y
        if {[regexp {^[np]mos_(unit|cont|dummy)$} $leaf]} {
            dict lappend rows $y $leaf
        }
    }
    return [lmap y [lsort -integer [dict keys $rows]] {dict get $rows $y}]
}

# units on each drain net of a netlist text
proc unit_counts {text} {
    set counts {}
    foreach {- drain} [regexp -all -inline -line {^X\S+ (\S+) } $text] {
        dict incr counts $drain
    }
    return $counts
}

proc build_list {name pattern} {
    global root
    set out [makeDirectory ${name}_build]
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status [catch {
        exec env PDK=ihp-sg13g2 PRIMS_INSTANCES=[file join $root tests cases ${name}_instances.tcl] \
            PRIMS_BUILD=$out magic -dnull -noconsole -rcfile $magicrc \
            [file join $root prims build.tcl] < /dev/null 2>@1
    } output]
    list $status [regexp $pattern $output] [glob -nocomplain -directory $out *]
}

# interleaving

test mirror-1 {a 1:4 mirror puts the reference in the middle} -body {
    prim::interleave {R 1 M1 4}
} -result {M1 M1 R M1 M1}

test mirror-2 {the pMOS legs at 1, 1, 2 and 3 times the reference} -body {
    prim::interleave {R 1 M1 1 M2 1 M3 2 M4 3}
} -result {M4 M3 R M1 M4 M2 M3 M4}

test mirror-3 {equal shares alternate, first listed first} -body {
    list [prim::interleave {R 2 M1 2}] [prim::interleave {M1 2 R 2}]
} -result {{R M1 R M1} {M1 R M1 R}}

test mirror-4 {the larger share leads whichever order it is listed in} -body {
    list [prim::interleave {R 1 M1 2}] [prim::interleave {M1 2 R 1}]
} -result {{M1 R M1} {M1 R M1}}

# netlists

test mirror-5 {a 1:4 nMOS mirror: a diode reference and four output units} -body {
    prim::netlist_text [prim::mirror mirror_test nmos 4]
} -result {* mirror_test, written by prim::netlist from its layout description
.subckt mirror_test G D1 S VSS
XM1_1 D1 G S VSS sg13_lv_nmos w=1u l=2u ng=1
XM1_2 D1 G S VSS sg13_lv_nmos w=1u l=2u ng=1
XR G G S VSS sg13_lv_nmos w=1u l=2u ng=1
XM1_3 D1 G S VSS sg13_lv_nmos w=1u l=2u ng=1
XM1_4 D1 G S VSS sg13_lv_nmos w=1u l=2u ng=1
XD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
.ends mirror_test
}

test mirror-6 {the pMOS legs in two rows: units per output and four dummies} -body {
    set text [prim::netlist_text [prim::mirror mirror_test pmos {1 1 2 3} -rows 2]]
    list [lindex [split $text \n] 1] [unit_counts $text] [regexp -all {\nXR G G S VDD sg13_lv_pmos } $text]
} -result {{.subckt mirror_test G D1 D2 D3 D4 S VDD VSS} {D4 3 D3 2 G 1 D1 1 D2 1 VDD 4} 1}

test mirror-7 {a reference of two units scales every output} -body {
    unit_counts [prim::netlist_text [prim::mirror mirror_test nmos {1 3} -reference 2]]
} -result {D2 6 D1 2 G 2 VSS 2}

# refusals

test mirror-8 {a ratio that is not a positive number, or gives no whole number of units, is refused} -body {
    set seen {}
    foreach ratio {0 -1 2.5 x {}} {
        catch {prim::mirror mirror_test nmos [list 1 $ratio]} message
        lappend seen $message
    }
    set seen
} -result {{mirror ratio "0" is not a positive number} {mirror ratio "-1" is not a positive number} {mirror ratio 2.5 of 1 reference units is not a whole number of units} {mirror ratio "x" is not a positive number} {mirror ratio "" is not a positive number}}

test mirror-9 {a mirror without outputs is refused} -body {
    prim::mirror mirror_test nmos {}
} -returnCodes error -result {a mirror needs at least one output}

test mirror-10 {units that do not fill the rows evenly are refused} -body {
    prim::mirror mirror_test nmos 4 -rows 2
} -returnCodes error -result {5 units do not fill 2 rows evenly}

test mirror-11 {bad options are refused} -body {
    list [catch {prim::mirror m nmos 4 -rows 0} one] $one [catch {prim::mirror m nmos 4 -outputs 2} two] $two \
        [catch {prim::mirror m nmos 4 -rows} three] $three
} -result {1 {-rows must be a positive whole number, got "0"} 1 {unknown mirror option "-outputs"} 1 {mirror options come in pairs, got "-rows"}}

test mirror-12 {a mirror that cannot be drawn in the list writes nothing at all} -body {
    build_list bad_mirror {prims: mirror ratio 2.5 of 1 reference units is not a whole number of units}
} -result {1 1 {}}

# rows

# M4 M3 R M1 below and M4 M2 M3 M4 above: D3 and G meet in the middle of
# the lower row, so both rows break there and hold six contacts
test mirror-13 {every row of a mirror starts and ends with a dummy} -body {
    lmap row [row_leaves [prim::mirror mirror_test pmos {1 1 2 3} -rows 2]] {
        list [lindex $row 0] [lindex $row end] [llength $row]
    }
} -result {{pmos_dummy pmos_dummy 12} {pmos_dummy pmos_dummy 12}}

test mirror-14 {the diode joins the reference drain to the gate track by a metal3 column} -body {
    set desc [prim::mirror mirror_test nmos 4]
    llength [lsearch -all -index 0 [dict get $desc paint] metal3]
} -result 1

# stack

test stack-1 {a stack of four: a chain from A to B on one gate} -body {
    prim::netlist_text [prim::stack stack_test nmos 4]
} -result {* stack_test, written by prim::netlist from its layout description
.subckt stack_test A B G VSS
XM1 N1 G A VSS sg13_lv_nmos w=1u l=2u ng=1
XM2 N2 G N1 VSS sg13_lv_nmos w=1u l=2u ng=1
XM3 N3 G N2 VSS sg13_lv_nmos w=1u l=2u ng=1
XM4 B G N3 VSS sg13_lv_nmos w=1u l=2u ng=1
XD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
.ends stack_test
}

test stack-2 {64 units: contacts only at the two ends, bare diffusion between units} -body {
    set desc [prim::stack stack_test nmos 64]
    set counts [leaf_counts $desc]
    list [dict get $counts nmos_unit] [dict get $counts nmos_cont] [dict get $counts nmos_dummy] \
        [llength [lsearch -all -index 0 [dict get $desc paint] ndiff]]
} -result {64 2 2 63}

test stack-3 {every inner net of a 16-unit stack joins exactly two units} -body {
    set nets {}
    foreach device [dict get [prim::stack stack_test nmos 16] devices] {
        lassign [lindex $device 2] drain gate source
        if {$gate eq "G"} {
            dict incr nets $drain
            dict incr nets $source
        }
    }
    set odd {}
    dict for {net count} $nets {
        if {$count != ([string match N* $net] ? 2 : 1)} {
            lappend odd $net $count
        }
    }
    list [dict size $nets] $odd
} -result {17 {}}

test stack-4 {a pMOS stack uses p diffusion between units} -body {
    set desc [prim::stack stack_test pmos 3]
    list [llength [lsearch -all -index 0 [dict get $desc paint] pdiff]] \
        [lindex [split [prim::netlist_text $desc] \n] 1]
} -result {2 {.subckt stack_test A B G VDD VSS}}

test stack-5 {a stack length that is not a positive whole number is refused} -body {
    list [catch {prim::stack s nmos 0} one] $one [catch {prim::stack s nmos 16.5} two] $two
} -result {1 {stack length must be a positive whole number, got "0"} 1 {stack length must be a positive whole number, got "16.5"}}

test array-1 {an inner net at the end of a diffusion is refused} -body {
    prim::mos_array array_test nmos {A G VSS} {{M1 M2}} {M1 {N1 G A} M2 {N2 G N1}} {{A} G}
} -returnCodes error -result {array_test: inner net N2 needs a contact at the end of a diffusion}

# strings

test mirror-15 {a 1:2 mirror of strings of 2: an instance of the string cell each, the diode string on G} -body {
    prim::netlist_text [prim::mirror mirror_test nmos 2 -series 2]
} -result {* mirror_test, written by prim::netlist from its layout description
.subckt nmos_string2 D G S B
XM1 D G n1 B sg13_lv_nmos w=1u l=2u ng=1
XM2 n1 G S B sg13_lv_nmos w=1u l=2u ng=1
.ends nmos_string2
.subckt mirror_test G D1 S VSS
XM1_1 D1 G S VSS nmos_string2
XR_1 G G S VSS nmos_string2
XM1_2 D1 G S VSS nmos_string2
XD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
.ends mirror_test
}

test mirror-16 {the tail mirror shape: strings of 16, two rows of output, diode, output} -body {
    set desc [prim::mirror mirror_test nmos 2 -reference 2 -rows 2 -series 16]
    set counts [unit_counts [prim::netlist_text $desc]]
    list [dict get $counts G] [dict get $counts D1] [llength [lsearch -all -index 0 [prim::leaf_places $desc] nmos_unit]] \
        [lmap row [row_leaves $desc] {llength $row}]
} -result {2 4 96 {56 56}}

test mirror-17 {strings that do not fill the rows evenly and a bad series length are refused} -body {
    list [catch {prim::mirror m nmos 2 -rows 2 -series 4} one] $one [catch {prim::mirror m nmos 2 -series 0} two] $two
} -result {1 {3 strings do not fill 2 rows evenly} 1 {-series must be a positive whole number, got "0"}}

# narrow pull-up

test stack-6 {a narrow pMOS stack: 0.15 um units, contact ends turned to face their unit} -body {
    set desc [prim::stack stack_test pmos_narrow 3]
    set places [lmap place [dict get $desc places] {
        if {![string match pmos_narrow* [lindex $place 0]]} continue
        set place
    }]
    list $places [lindex [split [prim::netlist_text $desc] \n] 2]
} -result {{{pmos_narrow_dummy 0 0 0} {pmos_narrow_dummy 1120 0 0} {pmos_narrow_cont 320 0 0} {pmos_narrow_cont 1040 0 h} {pmos_narrow_unit 360 0 0} {pmos_narrow_unit 600 0 0} {pmos_narrow_unit 840 0 0}} {XM1 N1 G A VDD sg13_lv_pmos w=0.15u l=2u ng=1}}

test stack-7 {narrow inner nodes are bare diffusion 0.15 um wide, level with the channel} -body {
    lmap shape [lsearch -all -inline -index 0 [dict get [prim::stack stack_test pmos_narrow 3] paint] pdiff] {
        lrange $shape 1 end
    }
} -result {{560 125 600 140} {800 125 840 140}}

test array-2 {narrow units that would share a contact are refused} -body {
    prim::mos_array array_test pmos_narrow {A B G VDD VSS} {{M1 M2}} {M1 {A G B} M2 {A G B}} {{A B} G}
} -returnCodes error -result {array_test: pmos_narrow units cannot share the contact of net A}

test array-3 {a break never falls at an inner net, even where it costs no more} -body {
    list [prim::row_orient {{A n1} {B C} {n1 D}}] [prim::row_orient {{A n1} {B C} {n1 D}} {n1}]
} -result {{{0 0 0} {1 1}} {{1 0 1} {1 1}}}

test mirror-18 {a ratio below one: half the reference's strings} -body {
    # the reference of 2 and outputs of 1 and 0.5 times it, as MPA on pg
    unit_counts [prim::netlist_text [prim::mirror mirror_test nmos {1 0.5} -reference 2]]
} -result {D1 2 G 2 D2 1 VSS 2}

test mirror-19 {a ratio that is no whole number of strings names the reference} -body {
    list [catch {prim::mirror m nmos {1 0.3} -reference 2} one] $one \
        [catch {prim::mirror m nmos 0.5 -reference 8} two] [dict get [unit_counts [prim::netlist_text $two]] D1]
} -result {1 {mirror ratio 0.3 of 2 reference units is not a whole number of units} 0 4}

test array-4 {an unknown device family is refused} -body {
    prim::mos_array array_test nfet {A G VSS} {{M1}} {M1 {A G A}} {{A} G}
} -returnCodes error -result {device type must be one of nmos, pmos, pmos_narrow, got "nfet"}

cleanupTests
