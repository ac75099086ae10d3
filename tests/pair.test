package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim

proc rows_text {rows} {
    lmap row $rows {join $row ""}
}

# mean slot index of one device across the rows, as {x y}
proc index_centroid {rows device} {
    set sum_x 0
    set sum_y 0
    set count 0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        foreach i [lsearch -all -exact $row $device] {
            incr sum_x $i
            incr sum_y $r
            incr count
        }
    }
    return [list [expr {double($sum_x) / $count}] [expr {double($sum_y) / $count}]]
}

# x of every unit leaf of the description, one list per row
proc unit_rows {desc} {
    set rows [dict create]
    foreach place [prim::leaf_places $desc] {
        lassign $place leaf x y
        if {[string match *_unit $leaf]} {
            dict lappend rows $y $x
        }
    }
    return [lmap y [lsort -integer [dict keys $rows]] {lsort -integer [dict get $rows $y]}]
}

# Unit devices of a description with its generated cells opened up, as
# {name model terminals}; a net inside a cell becomes INSTANCE/NET
proc flat_devices {desc {prefix ""} {nets {}}} {
    set out {}
    foreach device [dict get $desc devices] {
        lassign $device name model terminals
        set terminals [lmap net $terminals {
            expr {[dict exists $nets $net] ? [dict get $nets $net] : "$prefix$net"}
        }]
        if {[dict exists $desc cells $model]} {
            set cell [dict get $desc cells $model]
            set inner [dict create]
            foreach port [dict get $cell ports] net $terminals {
                dict set inner $port $net
            }
            lappend out {*}[flat_devices $cell $prefix$name/ $inner]
        } else {
            lappend out [list $prefix$name $model $terminals]
        }
    }
    return $out
}

# arrangements

test pair-1 {one row of two and two is ABBA} -body {
    rows_text [prim::pair_rows 2 2 1]
} -result {ABBA}

test pair-2 {two rows of four and four are ABBA over BAAB} -body {
    rows_text [prim::pair_rows 4 4 2]
} -result {ABBA BAAB}

test pair-3 {2:32 in two rows puts one A in the middle of each row} -body {
    rows_text [prim::pair_rows 2 32 2]
} -result {BBBBBBBBABBBBBBBB BBBBBBBBABBBBBBBB}

test pair-4 {2:8 in one row spreads the two A units over the halves} -body {
    rows_text [prim::pair_rows 2 8 1]
} -result {BBABBBBABB}

test pair-5 {an odd count takes the middle slot, in either order} -body {
    list [rows_text [prim::pair_rows 1 2 1]] [rows_text [prim::pair_rows 2 1 1]]
} -result {BAB ABA}

test pair-6 {halves of odd size turn the upper row through 180 degrees} -body {
    list [rows_text [prim::pair_rows 2 2 2]] [rows_text [prim::pair_rows 2 6 2]] \
        [rows_text [prim::pair_rows 6 2 2]]
} -result {{BA AB} {BBAB BABB} {AABA ABAA}}

test pair-7 {every accepted count has coinciding index centroids, every refused one has none} -body {
    set bad {}
    foreach rows {1 2 3 4} {
        for {set a 1} {$a <= 12} {incr a} {
            for {set b 1} {$b <= 12} {incr b} {
                set refused [catch {prim::pair_rows $a $b $rows} arrangement]
                if {$rows == 1} {
                    set possible [expr {!($a % 2 && $b % 2)}]
                } else {
                    set possible [expr {$a % $rows == 0 && $b % $rows == 0
                        && !(($a / $rows) % 2 && ($b / $rows) % 2 && $rows % 2)}]
                }
                if {$refused == $possible} {
                    lappend bad "$a:$b/$rows refused $refused"
                    continue
                }
                if {$refused} {
                    continue
                }
                if {[index_centroid $arrangement A] ne [index_centroid $arrangement B]} {
                    lappend bad "$a:$b/$rows [rows_text $arrangement]"
                }
            }
        }
    }
    set bad
} -result {}

# refusals

test pair-8 {both counts odd have no one-row arrangement} -body {
    prim::pair_rows 3 3 1
} -returnCodes error -result {3:3 has no common centroid in one row: with both counts odd, A and B cannot both sit symmetrically about the middle}

test pair-9 {an odd count has no two-row arrangement, in either place} -body {
    list [catch {prim::pair_rows 3 4 2} one] $one [catch {prim::pair_rows 4 3 2} two] $two
} -result {1 {3:4 has no common centroid in two rows: each row needs half of A and half of B, so both counts must be even} 1 {4:3 has no common centroid in two rows: each row needs half of A and half of B, so both counts must be even}}

test pair-10 {rows that do not share out the counts evenly are refused} -body {
    list [catch {prim::pair_rows 2 2 3} one] $one [catch {prim::pair_rows 3 3 3} two] $two \
        [catch {prim::pair_rows 2 2 0} three] $three
} -result {1 {2:2 has no common centroid in 3 rows: each row needs the same share of A and of B, so both counts must divide by 3} 1 {3:3 has no common centroid in 3 rows: rows with an odd share of both A and B must pair off, so their number must be even} 1 {a pair has a whole number of rows, at least one, got "0"}}

test pair-11 {a count that is not a positive whole number is refused} -body {
    list [catch {prim::pair_rows 0 2 1} one] $one [catch {prim::pair_rows 2 1.5 1} two] $two
} -result {1 {unit counts must be positive whole numbers, got 0:2} 1 {unit counts must be positive whole numbers, got 2:1.5}}

test pair-12 {an unknown option or value is refused} -body {
    list [catch {prim::pair p nmos 2 2 -drains shared} one] $one \
        [catch {prim::pair p nmos 2 2 -gates common} two] $two \
        [catch {prim::pair p nmos 2 2 -rows} three] $three
} -result {1 {unknown pair option "-drains"} 1 {-gates must be shared or separate, got "common"} 1 {pair options come in pairs, got "-rows"}}

test pair-13 {a pair that cannot be arranged in the list writes nothing at all} -body {
    set out [makeDirectory bad_pair_build]
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status [catch {
        exec env PDK=ihp-sg13g2 PRIMS_INSTANCES=[file join $root tests cases bad_pair_instances.tcl] \
            PRIMS_BUILD=$out magic -dnull -noconsole -rcfile $magicrc \
            [file join $root prims build.tcl] < /dev/null 2>@1
    } output]
    list $status [regexp {prims: 3:3 has no common centroid in one row} $output] \
        [glob -nocomplain -directory $out *]
} -result {1 1 {}}

# netlists

test pair-14 {ABBA with a shared source: each unit on its own drain and gate} -body {
    prim::netlist_text [prim::pair pair_test nmos 2 2]
} -result {* pair_test, written by prim::netlist from its layout description
.subckt pair_test DA DB GA GB S VSS
XA1 DA GA S VSS sg13_lv_nmos w=1u l=2u ng=1
XB1 DB GB S VSS sg13_lv_nmos w=1u l=2u ng=1
XB2 DB GB S VSS sg13_lv_nmos w=1u l=2u ng=1
XA2 DA GA S VSS sg13_lv_nmos w=1u l=2u ng=1
XD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
.ends pair_test
}

test pair-15 {a shared gate and separate sources, the shape of M1 and M2} -body {
    set text [prim::netlist_text [prim::pair pair_test nmos 2 8 -gates shared -sources separate]]
    list [lindex [split $text \n] 1] [regexp -all {\nXA\d+ DA G SA VSS } $text] \
        [regexp -all {\nXB\d+ DB G SB VSS } $text] [regexp -all {\nXD\d+ VSS VSS VSS VSS } $text]
} -result {{.subckt pair_test DA DB G SA SB VSS} 2 8 2}

test pair-16 {a pMOS pair sits on VDD with its dummies, and keeps VSS for the outer ring} -body {
    set text [prim::netlist_text [prim::pair pair_test pmos 2 2]]
    list [lindex [split $text \n] 1] [regexp -all {\nXA\d+ DA GA S VDD sg13_lv_pmos } $text] \
        [regexp -all {\nXD\d+ VDD VDD VDD VDD sg13_lv_pmos } $text]
} -result {{.subckt pair_test DA DB GA GB S VDD VSS} 2 2}

test pair-17 {two rows carry four dummies} -body {
    regexp -all {\nXD\d+ VSS VSS VSS VSS } [prim::netlist_text [prim::pair pair_test nmos 4 4 -rows 2]]
} -result 4

# layout description

test pair-18 {units of a shared-source ABBA row share every contact} -body {
    set counts {}
    foreach place [dict get [prim::pair pair_test nmos 2 2] places] {
        dict incr counts [lindex $place 0]
    }
    list [dict get $counts nmos_unit] [dict get $counts nmos_cont] [dict get $counts nmos_dummy]
} -result {4 5 2}

test pair-19 {separate sources break the diffusion on both sides of each A unit} -body {
    lassign [prim::row_orient {{DB SB} {DB SB} {DA SA} {DB SB} {DB SB}}] turns breaks
    set breaks
} -result {0 1 1 0}

test pair-20 {units sit mirror-symmetrically and line up from row to row} -body {
    set bad {}
    foreach {a b rows options} {2 2 1 {} 4 4 2 {} 2 8 1 {-gates shared -sources separate}
                                2 32 2 {} 2 6 2 {-sources separate}} {
        set units [unit_rows [prim::pair pair_test nmos $a $b -rows $rows {*}$options]]
        set first [lindex $units 0]
        set span [expr {[lindex $first 0] + [lindex $first end]}]
        foreach row $units {
            if {$row ne $first || [lmap x [lreverse $row] {expr {$span - $x}}] ne $row} {
                lappend bad "$a:$b/$rows"
            }
        }
    }
    set bad
} -result {}

test pair-21 {every port is labelled once} -body {
    set desc [prim::pair pair_test pmos 2 2]
    lsort [lmap label [dict get $desc labels] {lindex $label 0}]
} -result {DA DB GA GB S VDD VSS}

# strings

test pair-22 {3:12 in three rows puts one A string in the middle of each row} -body {
    rows_text [prim::pair_rows 3 12 3]
} -result {BBABB BBABB BBABB}

test pair-23 {96:3 in three rows puts the B string in the middle of each row, between 16 A each side} -body {
    lmap row [prim::pair_rows 96 3 3] {
        list [lsearch -all $row B] [llength $row]
    }
} -result {{16 33} {16 33} {16 33}}

test pair-24 {strings of three: one cell of the string, an instance of it for each string} -body {
    prim::netlist_text [prim::pair pair_test nmos 1 2 -series 3]
} -result {* pair_test, written by prim::netlist from its layout description
.subckt nmos_string3 D G S B
XM1 D G n1 B sg13_lv_nmos w=1u l=2u ng=1
XM2 n1 G n2 B sg13_lv_nmos w=1u l=2u ng=1
XM3 n2 G S B sg13_lv_nmos w=1u l=2u ng=1
.ends nmos_string3
.subckt pair_test DA DB GA GB S VSS
XB_1 DB GB S VSS nmos_string3
XA_1 DA GA S VSS nmos_string3
XB_2 DB GB S VSS nmos_string3
XD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
.ends pair_test
}

# middle nodes stay apart: each joins one stage to the next of its string
test pair-25 {every inner net of the 3:12 pair of strings of 4 joins exactly two units} -body {
    set desc [prim::pair pair_test nmos 3 12 -rows 3 -gates shared -sources separate -series 4]
    set nets {}
    foreach device [flat_devices $desc] {
        lassign [lindex $device 2] drain gate source
        if {$gate eq "G"} {
            dict incr nets $drain
            dict incr nets $source
        }
    }
    set inner [dict filter $nets key */*]
    list [dict size $inner] [lsort -unique [dict values $inner]] [dict get $nets DA] [dict get $nets DB] \
        [dict get $nets SA] [dict get $nets SB]
} -result {45 2 3 12 3 12}

test pair-26 {units of string pairs sit mirror-symmetrically and line up from row to row} -body {
    set bad {}
    foreach {a b rows options} {3 12 3 {-gates shared -sources separate -series 4}
                                96 3 3 {-series {1 4}} 3 8 1 {-series 4}} {
        set units [unit_rows [prim::pair pair_test nmos $a $b -rows $rows {*}$options]]
        set first [lindex $units 0]
        set span [expr {[lindex $first 0] + [lindex $first end]}]
        foreach row $units {
            if {$row ne $first || [lmap x [lreverse $row] {expr {$span - $x}}] ne $row} {
                lappend bad "$a:$b/$rows"
            }
        }
    }
    set bad
} -result {}

test pair-27 {strings of unequal length in rows turned through 180 degrees are refused} -body {
    prim::pair pair_test nmos 2 2 -rows 2 -series {1 4}
} -returnCodes error -result {2:2 in 2 rows turns rows through 180 degrees, where strings of unequal length would not line up}

test pair-28 {a series length that is not one or two positive whole numbers is refused} -body {
    list [catch {prim::pair p nmos 2 2 -series 0} one] $one [catch {prim::pair p nmos 2 2 -series {1 2 3}} two] $two \
        [catch {prim::pair p nmos 2 2 -series four} three] $three [catch {prim::pair p nmos 2 2 -series {}} four] $four
} -result {1 {-series must be one or two positive whole numbers, got "0"} 1 {-series must be one or two positive whole numbers, got "1 2 3"} 1 {-series must be one or two positive whole numbers, got "four"} 1 {-series must be one or two positive whole numbers, got ""}}

test pair-29 {equal strings swap A and B from row to row, unequal ones keep every row alike} -body {
    list [rows_text [prim::pair_rows 4 4 2 1]] [rows_text [prim::pair_rows 4 4 2 0]]
} -result {{ABBA BAAB} {ABBA ABBA}}

cleanupTests
