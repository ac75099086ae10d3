package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim

test box-1 {an odd box rounds up to whole segments from its corner} -body {
    prim::ring_box {0 0 7.3 4.1}
} -result {0 0 840 480}

test box-2 {a box of whole segments stays as it is} -body {
    prim::ring_box {0 0 2.4 1.2}
} -result {0 0 240 120}

test box-3 {a box just past whole segments takes one more} -body {
    prim::ring_box {0 0 2.41 1.21}
} -result {0 0 360 240}

test box-4 {a corner off the grid snaps down, the far edge still covered} -body {
    prim::ring_box {0.05 -0.05 2.4 1.2}
} -result {0 -20 240 220}

test box-5 {an empty box is refused} -body {
    prim::ring_box {1 1 1 4.1}
} -returnCodes error -result {ring box "1 1 1 4.1" is empty}

test box-6 {a box of no height is refused} -body {
    prim::ring_box {0 2 7.3 2}
} -returnCodes error -result {ring box "0 2 7.3 2" is empty}

test box-7 {a negative box is refused} -body {
    prim::ring_box {0 0 -2.4 1.2}
} -returnCodes error -result {ring box "0 0 -2.4 1.2" is negative}

test box-8 {a box upside down is refused} -body {
    prim::ring_box {0 1.2 2.4 0}
} -returnCodes error -result {ring box "0 1.2 2.4 0" is negative}

test box-9 {a word in the box is refused} -body {
    prim::ring_box {0 0 wide 1.2}
} -returnCodes error -result {ring box "0 0 wide 1.2" holds "wide", which is not a number}

test box-10 {NaN in the box is refused} -body {
    prim::ring_box {0 0 NaN 1.2}
} -returnCodes error -result {ring box "0 0 NaN 1.2" holds "NaN", which is not a number}

test box-11 {three numbers are refused} -body {
    prim::ring_box {0 0 2.4}
} -returnCodes error -match glob -result {ring box must be *}

test ring-1 {a ring of 7 by 4 segments places 22 segments and 4 corners} -body {
    set desc [prim::ring_alone ring_test ptap {0 0 7.3 4.1}]
    set counts {}
    foreach place [dict get $desc places] {
        dict incr counts [lindex $place 0]
    }
    set counts
} -result {ptap_seg 22 ptap_corner 4}

test ring-2 {an n-well ring fills its inside with n-well} -body {
    set desc [prim::ring_alone ring_test ntap {0 0 2.4 1.2}]
    dict get $desc paint
} -result {{nwell 0 0 240 120} {metal1 0 -80 120 0}}

test ring-3 {an unknown ring kind is refused} -body {
    set desc [prim::new ring_test VSS]
    prim::guard_ring desc nokit {0 0 1 1}
} -returnCodes error -result {ring kind must be ptap or ntap, got "nokit"}

test build-1 {a bad ring box in the list writes nothing at all} -body {
    set out [makeDirectory bad_build]
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status [catch {
        exec env PDK=ihp-sg13g2 PRIMS_INSTANCES=[file join $root tests cases bad_ring_instances.tcl] \
            PRIMS_BUILD=$out magic -dnull -noconsole -rcfile $magicrc \
            [file join $root prims build.tcl] < /dev/null 2>@1
    } output]
    list $status [regexp {prims: ring box "0 0 -2.4 1.2" is negative} $output] \
        [glob -nocomplain -directory $out *]
} -result {1 1 {}}

cleanupTests
