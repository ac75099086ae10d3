package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim

test netlist-1 {one nMOS finger between dummies} -body {
    prim::netlist_text [prim::mos_row nmos_test nmos 1]
} -result {* nmos_test, written by prim::netlist from its layout description
.subckt nmos_test D G S VSS
XM1 D G S VSS sg13_lv_nmos w=1u l=2u ng=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
.ends nmos_test
}

test netlist-2 {shared diffusion turns every other finger round} -body {
    set lines [split [prim::netlist_text [prim::mos_row pmos_test pmos 4]] \n]
    lrange $lines 1 5
} -result {{.subckt pmos_test D G S VDD VSS} {XM1 D G S VDD sg13_lv_pmos w=1u l=2u ng=1} {XM2 S G D VDD sg13_lv_pmos w=1u l=2u ng=1} {XM3 D G S VDD sg13_lv_pmos w=1u l=2u ng=1} {XM4 S G D VDD sg13_lv_pmos w=1u l=2u ng=1}}

test netlist-3 {the layout places one unit leaf per finger and two dummies} -body {
    set counts {}
    foreach place [dict get [prim::mos_row nmos_test nmos 4] places] {
        dict incr counts [lindex $place 0]
    }
    list [dict get $counts nmos_unit] [dict get $counts nmos_cont] [dict get $counts nmos_dummy]
} -result {4 5 2}

test netlist-4 {a finger count that is no whole number is refused} -body {
    prim::mos_row nmos_test nmos 1.5
} -returnCodes error -result {finger count must be a positive whole number, got "1.5"}

test netlist-5 {zero fingers are refused} -body {
    prim::mos_row nmos_test nmos 0
} -returnCodes error -result {finger count must be a positive whole number, got "0"}

test netlist-6 {an unknown device type is refused} -body {
    prim::mos_row nmos_test nfet 1
} -returnCodes error -result {device type must be nmos or pmos, got "nfet"}

test netlist-7 {a label on a net that is no port is refused} -body {
    set desc [prim::new test {A B}]
    prim::label desc C metal1 0 0 10 10
} -returnCodes error -result {label C is not a port of test}

test netlist-8 {a leaf off the placement grid is refused} -body {
    set desc [prim::new test {A}]
    prim::place desc strap 10 0
} -returnCodes error -result {coordinate 10 is not on the 20-unit placement grid}

cleanupTests
