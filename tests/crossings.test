package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] char crossings.tcl]

proc crossings_good {} {
    return {vref 0.41 current 0.6e-6 line 0.7 settle_time 5e-5 final_error 1e-5 settled 1}
}

proc crossings_misses {changes} {
    llength [crossings::judge {ff 80 1.08 typ typ} [dict merge [crossings_good] $changes]]
}

test crossings-judge-1 {every figure just inside its limit passes} -body {
    lmap change {{current 0.99e-6} {line 0.99} {settle_time 499e-6} {final_error 0.0099}} {crossings_misses $change}
} -result {0 0 0 0}

test crossings-judge-2 {every figure just past its limit fails} -body {
    lmap change {{current 1.01e-6} {line 1.01} {settle_time 501e-6} {final_error 0.0101}} {crossings_misses $change}
} -result {1 1 1 1}

test crossings-judge-3 {a pulse that does not settle fails, and a nan is never a pass} -body {
    list [crossings_misses {settled 0}] [crossings_misses {line nan}]
} -result {1 1}

cleanupTests
