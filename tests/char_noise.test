package require tcltest
namespace import tcltest::*

set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here char noise.tcl]
source [file join $here char psrr.tcl]

# a sine of AMPLITUDE at 1 kHz on 0.46 V, sampled every 5 us up to STOP
proc noise_test_sine {amplitude stop} {
    set times {}
    set values {}
    for {set i 0} {$i * 5e-6 <= $stop + 1e-12} {incr i} {
        set time [expr {$i * 5e-6}]
        lappend times $time
        lappend values [expr {0.46 + $amplitude * sin(2 * acos(-1) * 1e3 * $time + 0.3)}]
    }
    return [list $times $values]
}

test char-psrr-1 {a 10 uV sine on 0.46 V reads 10 uV over three periods} -body {
    lassign [noise_test_sine 10e-6 5e-3] times values
    format %.4g [psrr::amplitude $times $values 1e3 {2e-3 5e-3}]
} -result 1e-05

test char-psrr-2 {a window of two and a half periods, or with two samples, fails} -body {
    lassign [noise_test_sine 10e-6 5e-3] times values
    list [catch {psrr::amplitude $times $values 1e3 {2.5e-3 5e-3}} one] $one \
        [catch {psrr::amplitude $times $values 1e3 {4.994e-3 5e-3}} two] $two
} -result {1 {the window covers 2.5 periods, not a whole number} 1 {the window holds 2 samples}}

# by hand: 1 uV/sqrt(Hz) from 0.1 to 10 Hz is sqrt(9.9) uV = 3.1464 uV
test char-noise-integral-1 {a flat spectrum integrates to its density times the root of the band} -body {
    format %.5g [noise::integral {0.1 1 10} {1e-6 1e-6 1e-6}]
} -result 3.1464e-06

test char-noise-integral-2 {a spectrum that does not rise in frequency, or is cut, fails} -body {
    list [catch {noise::integral {0.1 1 1} {1e-6 1e-6 1e-6}}] [catch {noise::integral {0.1 1} {1e-6}}]
} -result {1 1}

test char-noise-group-1 {instances map to the sizing's groups} -body {
    lmap instance {xm4_3 xm3 xmtr1_16 xmpt2_8 xmp2_1 xmn2 xma1_1 xmsu_4} {noise::group $instance}
} -result {m4 m3 mtr1 mpt2 mp2 other other other}

proc noise_test_log {lines} {
    join [lmap {instance value} $lines {format "onoise_total_n.xdut.%s.nsg13_lv_nmos_flicker = %s" $instance $value}] \n
}

test char-noise-measured-1 {an instance printed twice keeps the larger figure, in either order, and groups add as powers} -body {
    set one [noise::measured [noise_test_log {xm1_1 0.0 xm1_1 3e-6 xm1_2 4e-6}]]
    set two [noise::measured [noise_test_log {xm1_1 3e-6 xm1_1 0.0 xm1_2 4e-6}]]
    list [format %.3g [expr {sqrt([dict get $one m1])}]] [format %.3g [expr {sqrt([dict get $two m1])}]]
} -result {5e-06 5e-06}

test char-noise-measured-2 {a garbled figure or no figure at all fails} -body {
    list [catch {noise::measured [noise_test_log {xm1_1 nan}]}] [catch {noise::measured "vrms = 3e-5"}]
} -result {1 1}

# one group of 9 uV predicted with a factor of 1, measured at TOTAL
proc noise_test_compare {total {integrated ""}} {
    if {$integrated eq ""} {
        set integrated $total
    }
    lindex [noise::compare {m4 81e-12} {m4 1.0} {m4 81e-12} $total $integrated] 0
}

test char-noise-compare-1 {the prediction at 0.71 and 1.29 of the .noise total passes, 0.69 and 1.31 fail} -body {
    lmap ratio {0.71 1.29 0.69 1.31} {llength [noise_test_compare [expr {9e-6 / $ratio}]]}
} -result {0 0 1 1}

test char-noise-compare-2 {an integral 1.9 % off passes, 2.1 % off fails, high or low} -body {
    lmap share {1.019 0.981 1.021 0.979} {llength [noise_test_compare 9e-6 [expr {9e-6 * $share}]]}
} -result {0 0 1 1}

test char-noise-compare-3 {a .noise total of zero is an error} -body {
    noise_test_compare 0.0
} -returnCodes error -result {.noise gives a total of 0.0 V}

test char-noise-compare-4 {the worst-case factor is taken out before the comparison} -body {
    # 9 uV with a factor of 1.44 is 7.5 uV before it
    dict get [lindex [noise::compare {m4 81e-12} {m4 1.44} {m4 56.25e-12} 7.5e-6 7.5e-6] 1] predicted
} -result 7.5e-06

cleanupTests
