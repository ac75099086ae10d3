package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches tracking.tcl]

set tracking_header ".lib /pdk/models/cornerMOSlv.lib mos_tt\n.lib /pdk/models/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=1.2"

test tracking-header-1 {the one lv section line is replaced, the hv line is left alone} -body {
    tracking::corner_header $tracking_header mos_ss
} -result ".lib /pdk/models/cornerMOSlv.lib mos_ss\n.lib /pdk/models/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=1.2"

test tracking-header-2 {a header with no lv section line fails} -body {
    tracking::corner_header ".lib /pdk/models/cornerMOShv.lib mos_tt\n.temp 27" mos_ss
} -returnCodes error -result {the header holds 0 section lines of cornerMOSlv.lib, not one}

test tracking-header-3 {a header with two lv section lines fails} -body {
    tracking::corner_header "$tracking_header\n.lib /pdk/models/cornerMOSlv.lib mos_ff" mos_ss
} -returnCodes error -result {the header holds 2 section lines of cornerMOSlv.lib, not one}

test tracking-span-1 {spans of 59.9 and 110.1 mV fail, 60.1 and 109.9 mV pass} -body {
    lmap span {0.0599 0.1101 0.0601 0.1099} {
        lindex [tracking::span_check [expr {0.5 + $span}] 0.5] 0
    }
} -result {0 0 1 1}

test tracking-span-2 {ff above ss is a negative span and fails} -body {
    lindex [tracking::span_check 0.45 0.54] 0
} -result 0

# by hand: VREF 0.506 V at ss and 0.413 V at ff, VTH0 0.537 V and 0.446 V,
# slope (0.413 - 0.506) / (0.446 - 0.537) = 0.093 / 0.091 = 1.02198
test tracking-slope-1 {the slope worked by hand, and either corner order gives the same} -body {
    list [format %.5f [tracking::slope 0.506 0.413 0.537 0.446]] \
        [format %.5f [tracking::slope 0.413 0.506 0.446 0.537]]
} -result {1.02198 1.02198}

test tracking-slope-2 {equal VTH0 at both corners is an error} -body {
    tracking::slope 0.5 0.4 0.5 0.5
} -returnCodes error -result {VTH0 is the same at ss and ff}

test tracking-main-1 {a missing SIGNOFF_HEADER is an error} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    tracking::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_HEADER is not set}

cleanupTests
