package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] char noise1f.tcl]

namespace eval noise1f_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
}

# A run folder of hand-made wrdata files for sizes 1 and 4, K/f with
# K = 1e-10 V^2/Hz for one unit. CHANGES maps a file name in the folder to a
# case file that replaces it, or to "" to leave the file out.
proc noise1f_test::folder {name {changes {}}} {
    variable cases
    set folder [file join [tcltest::temporaryDirectory] noise1f_$name]
    file delete -force $folder
    file mkdir $folder
    foreach kind {bias spectrum total} {
        foreach size {1 4} {
            file copy [file join $cases char_noise1f_${kind}_$size.txt] [file join $folder ${kind}_$size.txt]
        }
    }
    dict for {target source} $changes {
        file delete [file join $folder $target]
        if {$source ne ""} {
            file copy [file join $cases $source] [file join $folder $target]
        }
    }
    return $folder
}

proc noise1f_test::near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# figures of one type that pass every check
proc noise1f_test::good {} {
    return [dict create ratio 1.0 svg_wl_spread 0.0 bias_a {1 5e-8 4 5e-8}]
}

# spectrum interpolation
test char_noise1f-1.1 {a grid point is read as it is} -body {
    char::noise1f::at_frequency {0.1 1 10} {1e-9 1e-10 1e-11} 1.0
} -result 1e-10

test char_noise1f-1.2 {between points of a 1/f spectrum the value is exact} -body {
    noise1f_test::near [char::noise1f::at_frequency {0.1 0.5 2 10} {1e-9 2e-10 5e-11 1e-11} 1.0] 1e-10
} -result 1

test char_noise1f-1.3 {below the spectrum is an error} -body {
    char::noise1f::at_frequency {0.2 1 10} {5e-10 1e-10 1e-11} 0.1
} -returnCodes error -match glob -result {*outside the spectrum*}

test char_noise1f-1.4 {above the spectrum is an error} -body {
    char::noise1f::at_frequency {0.1 1 10} {1e-9 1e-10 1e-11} 20
} -returnCodes error -match glob -result {*outside the spectrum*}

test char_noise1f-1.5 {a zero density is an error} -body {
    char::noise1f::at_frequency {0.1 1 10} {1e-9 0 1e-11} 1.0
} -returnCodes error -match glob -result {*not positive*}

test char_noise1f-1.6 {falling frequencies are an error} -body {
    char::noise1f::at_frequency {10 1 0.1} {1e-11 1e-10 1e-9} 1.0
} -returnCodes error -match glob -result {*must be positive and rise*}

test char_noise1f-1.7 {unpaired lists are an error} -body {
    char::noise1f::at_frequency {0.1 1 10} {1e-9 1e-10} 1.0
} -returnCodes error -match glob -result {*in pairs*}

# log-log slope
test char_noise1f-2.1 {1/f has slope -1} -body {
    noise1f_test::near [char::noise1f::slope {0.1 1 10} {1e-9 1e-10 1e-11}] -1.0
} -result 1

test char_noise1f-2.2 {1/f^2 has slope -2} -body {
    noise1f_test::near [char::noise1f::slope {0.1 1 10} {1e-8 1e-10 1e-12}] -2.0
} -result 1

test char_noise1f-2.3 {a zero density is an error} -body {
    char::noise1f::slope {0.1 1 10} {1e-9 0 1e-11}
} -returnCodes error -match glob -result {*positive numbers*}

# spread over the sizes
test char_noise1f-3.1 {spread of rising values} -body {
    noise1f_test::near [char::noise1f::spread {1.0 1.005 1.01}] [expr {0.01 / 1.005}]
} -result 1

test char_noise1f-3.2 {spread of the same values falling} -body {
    noise1f_test::near [char::noise1f::spread {1.01 1.005 1.0}] [expr {0.01 / 1.005}]
} -result 1

test char_noise1f-3.3 {spread of no values is an error} -body {
    char::noise1f::spread {}
} -returnCodes error -match glob -result {*no values*}

# ratio band 0.9 to 1.1
test char_noise1f-4.1 {ratio just below the band misses} -body {
    llength [char::noise1f::misses nmos [dict replace [noise1f_test::good] ratio 0.8999]]
} -result 1

test char_noise1f-4.2 {ratio just inside the lower limit passes} -body {
    char::noise1f::misses nmos [dict replace [noise1f_test::good] ratio 0.9001]
} -result {}

test char_noise1f-4.3 {ratio just inside the upper limit passes} -body {
    char::noise1f::misses nmos [dict replace [noise1f_test::good] ratio 1.0999]
} -result {}

test char_noise1f-4.4 {ratio just above the band misses} -body {
    char::noise1f::misses nmos [dict replace [noise1f_test::good] ratio 1.1001]
} -match glob -result {{nmos: band integral over S_Vg(1 Hz) ln 100 is 1.1001, outside 0.90 to 1.10}}

# spread limit 1 %
test char_noise1f-5.1 {spread just inside the limit passes} -body {
    char::noise1f::misses pmos [dict replace [noise1f_test::good] svg_wl_spread 0.0099]
} -result {}

test char_noise1f-5.2 {spread just past the limit misses} -body {
    char::noise1f::misses pmos [dict replace [noise1f_test::good] svg_wl_spread 0.0101]
} -match glob -result {{pmos: S_Vg W L spreads 1.010 % *}}

# bias 47.5 to 52.5 nA a unit
test char_noise1f-6.1 {bias just below the tolerance misses} -body {
    char::noise1f::misses nmos [dict replace [noise1f_test::good] bias_a {1 47.49e-9 4 5e-8}]
} -match glob -result {{nmos, 1 in parallel: 47.49 nA a unit, more than 5 % from 50 nA}}

test char_noise1f-6.2 {bias just inside the lower tolerance passes} -body {
    char::noise1f::misses nmos [dict replace [noise1f_test::good] bias_a {1 47.51e-9 4 5e-8}]
} -result {}

test char_noise1f-6.3 {bias just inside the upper tolerance passes} -body {
    char::noise1f::misses nmos [dict replace [noise1f_test::good] bias_a {1 5e-8 4 52.49e-9}]
} -result {}

test char_noise1f-6.4 {bias just above the tolerance misses} -body {
    char::noise1f::misses nmos [dict replace [noise1f_test::good] bias_a {1 5e-8 4 52.51e-9}]
} -match glob -result {{nmos, 4 in parallel: 52.51 nA a unit, more than 5 % from 50 nA}}

test char_noise1f-6.5 {a bad size is found whichever size comes first} -body {
    list [llength [char::noise1f::misses nmos [dict replace [noise1f_test::good] bias_a {1 5e-8 4 40e-9}]]] \
        [llength [char::noise1f::misses nmos [dict replace [noise1f_test::good] bias_a {4 40e-9 1 5e-8}]]]
} -result {1 1}

test char_noise1f-6.6 {every miss is listed} -body {
    llength [char::noise1f::misses nmos [dict create ratio 0.5 svg_wl_spread 0.5 bias_a {1 1e-8 4 1e-8}]]
} -result 4

# figures from the run files
test char_noise1f-7.1 {hand-made 1/f files give their figures} -body {
    set found [char::noise1f::collect [noise1f_test::folder good] {1 4}]
    list [noise1f_test::near [dict get $found vgs] 0.18] \
        [lmap value [dict values [dict get $found bias_a]] {noise1f_test::near $value 5e-8}] \
        [lmap value [dict values [dict get $found svg_1hz_v2_per_hz]] {noise1f_test::near $value [expr {$value > 5e-11 ? 1e-10 : 2.5e-11}]}] \
        [lmap value [dict values [dict get $found svg_wl_v2um2_per_hz]] {noise1f_test::near $value 2e-10}] \
        [noise1f_test::near [dict get $found svg_wl_mean_v2um2_per_hz] 2e-10] \
        [expr {[dict get $found svg_wl_spread] < 1e-9}] \
        [noise1f_test::near [dict get $found band_v2] 4.605170185988e-10] \
        [noise1f_test::near [dict get $found band_vrms] [expr {sqrt(4.605170185988e-10)}]] \
        [noise1f_test::near [dict get $found predicted_v2] 4.605170185988e-10] \
        [noise1f_test::near [dict get $found ratio] 1.0] \
        [noise1f_test::near [dict get $found slope] -1.0]
} -result {1 {1 1} {1 1} {1 1} 1 1 1 1 1 1 1}

test char_noise1f-7.2 {a missing spectrum is an error} -body {
    char::noise1f::collect [noise1f_test::folder missing {spectrum_4.txt ""}] {1 4}
} -returnCodes error -match glob -result {no ngspice output:*spectrum_4.txt}

test char_noise1f-7.3 {a truncated spectrum is an error} -body {
    char::noise1f::collect [noise1f_test::folder truncated {spectrum_1.txt char_noise1f_truncated.txt}] {1 4}
} -returnCodes error -match glob -result {*spectrum_1.txt:4: 1 values where the header names 2}

test char_noise1f-7.4 {a garbled spectrum is an error} -body {
    char::noise1f::collect [noise1f_test::folder garbled {spectrum_1.txt char_noise1f_garbled.txt}] {1 4}
} -returnCodes error -match glob -result {*spectrum_1.txt:4: "1.0000000000OOe-10" is not a number}

test char_noise1f-7.5 {a nan in the spectrum is an error} -body {
    char::noise1f::collect [noise1f_test::folder nan {spectrum_1.txt char_noise1f_nan.txt}] {1 4}
} -returnCodes error -match glob -result {*spectrum_1.txt:4: "nan" is not a number}

test char_noise1f-7.6 {a spectrum short of the band is an error} -body {
    char::noise1f::collect [noise1f_test::folder narrow {spectrum_1.txt char_noise1f_narrow.txt}] {1 4}
} -returnCodes error -match glob -result {*not over the band 0.1 to 10 Hz}

test char_noise1f-7.7 {two totals for one run are an error} -body {
    char::noise1f::collect [noise1f_test::folder two {total_1.txt char_noise1f_two_totals.txt}] {1 4}
} -returnCodes error -match glob -result {*total_1.txt: 2 rows where one is expected}

test char_noise1f-7.8 {a missing bias file is an error} -body {
    char::noise1f::collect [noise1f_test::folder nobias {bias_1.txt ""}] {1 4}
} -returnCodes error -match glob -result {no ngspice output:*bias_1.txt}

test char_noise1f-7.9 {a missing total is an error} -body {
    char::noise1f::collect [noise1f_test::folder nototal {total_4.txt ""}] {1 4}
} -returnCodes error -match glob -result {no ngspice output:*total_4.txt}

# deck
test char_noise1f-8.1 {the deck repeats instances and uses no m=} -body {
    set deck [char::noise1f::deck pmos]
    list [regexp -all -line {^x\d+_\d+ d\d+ g 0 0 sg13_lv_pmos w=1e-6 l=2e-6 ng=1$} $deck] \
        [regexp -nocase {\sm\s*=} $deck] [regexp {@[A-Z]+@} $deck]
} -result {21 0 0}

test char_noise1f-8.2 {an unknown device type is an error} -body {
    char::noise1f::deck nokit_nmos
} -returnCodes error -match glob -result {device type must be nmos or pmos*}

# one ngspice run, about a quarter of a second
test char_noise1f-9.1 {ngspice on the nMOS unit gives about 50 nA, a 1/f spectrum and the area law} -body {
    set found [char::noise1f::measure nmos [file join [tcltest::temporaryDirectory] noise1f_ngspice]]
    list [char::noise1f::misses nmos $found] \
        [expr {abs([dict get $found slope] + 1) < 0.01}] \
        [expr {[dict get $found svg_wl_spread] < 1e-6}]
} -result {{} 1 1}

foreach folder [glob -nocomplain -directory [tcltest::temporaryDirectory] noise1f_*] {
    file delete -force $folder
}
namespace delete noise1f_test
cleanupTests
