package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim

proc leaf_counts {desc} {
    set counts {}
    foreach place [dict get $desc places] {
        dict incr counts [lindex $place 0]
    }
    return $counts
}

test npn-1 {the 1:8 array: one unit on its own terminals, eight in parallel} -body {
    prim::netlist_text [prim::npn_centroid npn_test]
} -result {* npn_test, written by prim::netlist from its layout description
.subckt npn_test C1 B1 E1 C8 B8 E8 VSS
XQ8_1 C8 B8 E8 VSS npn13G2 Nx=1
XQ8_2 C8 B8 E8 VSS npn13G2 Nx=1
XQ8_3 C8 B8 E8 VSS npn13G2 Nx=1
XQ8_4 C8 B8 E8 VSS npn13G2 Nx=1
XQ1_1 C1 B1 E1 VSS npn13G2 Nx=1
XQ8_5 C8 B8 E8 VSS npn13G2 Nx=1
XQ8_6 C8 B8 E8 VSS npn13G2 Nx=1
XQ8_7 C8 B8 E8 VSS npn13G2 Nx=1
XQ8_8 C8 B8 E8 VSS npn13G2 Nx=1
.ends npn_test
}

test npn-2 {a single unit} -body {
    prim::netlist_text [prim::npn_single npn_test]
} -result {* npn_test, written by prim::netlist from its layout description
.subckt npn_test C1 B1 E1 VSS
XQ1_1 C1 B1 E1 VSS npn13G2 Nx=1
.ends npn_test
}

# units at a pitch of 5.8 um by 6.2 um from the origin: the eight around
# the centre average to (5.8, 6.2) um, where the single unit sits
test npn-3 {the single unit sits at the centroid of the eight} -body {
    set desc [prim::npn_centroid npn_test]
    set units [lsearch -all -inline -index 0 [dict get $desc places] npn_unit]
    set single [lindex $units 4]
    set sum_x 0
    set sum_y 0
    foreach unit [lreplace $units 4 4] {
        incr sum_x [lindex $unit 1]
        incr sum_y [lindex $unit 2]
    }
    list [llength $units] [lrange $single 1 2] [expr {$sum_x / 8.0}] [expr {$sum_y / 8.0}]
} -result {9 {580 620} 580.0 620.0}

test npn-4 {every port is labelled once, on metal3 for the terminals} -body {
    set desc [prim::npn_centroid npn_test]
    lsort [lmap label [dict get $desc labels] {lrange $label 0 1}]
} -result {{B1 metal3} {B8 metal3} {C1 metal3} {C8 metal3} {E1 metal3} {E8 metal3} {VSS metal1}}

test npn-5 {the array sits in one closed p-tap ring} -body {
    set counts [leaf_counts [prim::npn_centroid npn_test]]
    list [dict get $counts npn_unit] [dict get $counts ptap_corner] [dict exists $counts ntap_seg]
} -result {9 4 0}

test npn-6 {a grid that is not rectangular is refused} -body {
    prim::npn_grid npn_test {{8 8 8} {8 1}} {1 8}
} -returnCodes error -result {npn grid of npn_test is not rectangular}

test npn-7 {a unit of a group that is not listed is refused} -body {
    prim::npn_grid npn_test {{8 8} {8 2}} {1 8}
} -returnCodes error -result {unit 1,1 of npn_test belongs to no listed group}

test npn-8 {a column that mixes two groups end to end is refused} -body {
    prim::npn_grid npn_test {{1 8} {8 1}} {1 8}
} -returnCodes error -result {column 0 of npn_test mixes groups that one metal3 column cannot serve}

cleanupTests
