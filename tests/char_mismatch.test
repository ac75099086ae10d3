package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] char mismatch.tcl]

namespace eval char_mismatch_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
}

proc char_mismatch_test::case {name} {
    variable cases
    return [file join $cases char_mismatch_$name]
}

proc char_mismatch_test::rounded {values} {
    return [lmap value $values {format %.6g $value}]
}

# figures that pass both bands, with one entry changed
proc char_mismatch_test::figures {args} {
    set figures [dict create ratio 4.0 ratio_band {3.149 4.851} \
        a_vt_mv_um 5.5 a_vt_band_mv_um {4.874 6.182}]
    return [dict merge $figures $args]
}

# deck of a few pairs at 27 C, solved, as the pair table text
proc char_mismatch_test::solve {type units seed name} {
    set saved $char::mismatch_samples
    set char::mismatch_samples 3
    try {
        set folder [char::folder mismatch test $name]
        file delete [file join $folder pairs.txt]
        char::run $folder mismatch [char::mismatch_deck $type $units $seed]
        return [char::mismatch_dvgs [file join $folder pairs.txt] $type 3]
    } finally {
        set char::mismatch_samples $saved
    }
}

# statistics
test char_mismatch-1.1 {sample sigma uses n - 1} {
    format %.6f [char::mismatch_sigma {1 2 3 4}]
} 1.290994

test char_mismatch-1.2 {sample sigma of one value is an error} -body {
    char::mismatch_sigma {0.003}
} -returnCodes error -match glob -result {*two or more values*}

test char_mismatch-1.3 {equal values give a zero sigma} {
    char::mismatch_sigma {0.002 0.002 0.002}
} 0.0

test char_mismatch-1.4 {mean of no values is an error} -body {
    char::mismatch_mean {}
} -returnCodes error -match glob -result {*one or more*}

# Pelgrom fit
test char_mismatch-2.1 {origin fit returns A of exact points} {
    format %.6g [char::mismatch_pelgrom {2 8 32} [lmap area {2 8 32} {expr {5e-3 / sqrt($area)}}]]
} 0.005

test char_mismatch-2.2 {origin fit gives the least-squares A of scattered points} {
    # x = 1, 0.5; y = 1.1, 0.45: A = (1.1 + 0.225) / 1.25
    format %.6g [char::mismatch_pelgrom {1 4} {1.1 0.45}]
} 1.06

test char_mismatch-2.3 {origin fit needs two points} -body {
    char::mismatch_pelgrom {2} {0.003}
} -returnCodes error -match glob -result {*two or more points*}

test char_mismatch-2.4 {origin fit refuses unpaired lists} -body {
    char::mismatch_pelgrom {2 8 32} {0.003 0.0015}
} -returnCodes error -match glob -result {*in pairs*}

test char_mismatch-2.5 {origin fit refuses a zero area} -body {
    char::mismatch_pelgrom {0 8} {0.003 0.0015}
} -returnCodes error -match glob -result {*positive*}

# bands
test char_mismatch-3.1 {ratio band of 1 : 16 units over 200 samples} {
    char_mismatch_test::rounded [char::mismatch_ratio_band 1 16 200]
} {3.14934 4.85066 4 0.283552}

test char_mismatch-3.2 {ratio band needs two samples} -body {
    char::mismatch_ratio_band 1 16 1
} -returnCodes error -match glob -result {*two or more samples*}

test char_mismatch-3.3 {A_VT band half-width over 2, 8 and 32 um^2 and 200 samples} {
    # 3 sqrt(1/4 + 1/64 + 1/1024) / (1/2 + 1/8 + 1/32) / sqrt(398)
    format %.4f [char::mismatch_pelgrom_band {2 8 32} 200]
} 0.1183

# misses
test char_mismatch-4.1 {figures inside both bands pass} {
    char::mismatch_misses nmos [char_mismatch_test::figures]
} {}

test char_mismatch-4.2 {ratio just above the low end passes} {
    char::mismatch_misses nmos [char_mismatch_test::figures ratio 3.150]
} {}

test char_mismatch-4.3 {ratio just below the low end fails} {
    char::mismatch_misses nmos [char_mismatch_test::figures ratio 3.148]
} {{nmos: sigma ratio 3.148, outside 3.149 to 4.851}}

test char_mismatch-4.4 {ratio just below the high end passes} {
    char::mismatch_misses pmos [char_mismatch_test::figures ratio 4.850]
} {}

test char_mismatch-4.5 {ratio just above the high end fails} {
    char::mismatch_misses pmos [char_mismatch_test::figures ratio 4.852]
} {{pmos: sigma ratio 4.852, outside 3.149 to 4.851}}

test char_mismatch-4.6 {ratio of the sizes in the wrong order fails} {
    llength [char::mismatch_misses nmos [char_mismatch_test::figures ratio 0.25]]
} 1

test char_mismatch-4.7 {A_VT just inside the low end passes} {
    char::mismatch_misses nmos [char_mismatch_test::figures a_vt_mv_um 4.875]
} {}

test char_mismatch-4.8 {A_VT just below the low end fails} {
    char::mismatch_misses nmos [char_mismatch_test::figures a_vt_mv_um 4.873]
} {{nmos: A_VT 4.873 mV um, outside 4.874 to 6.182 mV um of the hand value}}

test char_mismatch-4.9 {A_VT just inside the high end passes} {
    char::mismatch_misses pmos [char_mismatch_test::figures a_vt_mv_um 6.181]
} {}

test char_mismatch-4.10 {A_VT just above the high end fails} {
    char::mismatch_misses pmos [char_mismatch_test::figures a_vt_mv_um 6.183]
} {{pmos: A_VT 6.183 mV um, outside 4.874 to 6.182 mV um of the hand value}}

test char_mismatch-4.11 {both misses are listed} {
    llength [char::mismatch_misses nmos [char_mismatch_test::figures ratio 2.0 a_vt_mv_um 11.0]]
} 2

# pair tables
test char_mismatch-5.1 {nMOS pairs give VGS_A - VGS_B} {
    char_mismatch_test::rounded [char::mismatch_dvgs [char_mismatch_test::case nmos.txt] nmos 3]
} {-0.003 0.007 0}

test char_mismatch-5.2 {pMOS pairs give differences of the VGS magnitudes} {
    char_mismatch_test::rounded [char::mismatch_dvgs [char_mismatch_test::case pmos.txt] pmos 3]
} {-0.002 0.004 0}

test char_mismatch-5.3 {pMOS table read as nMOS is an error} -body {
    char::mismatch_dvgs [char_mismatch_test::case pmos.txt] nmos 3
} -returnCodes error -match glob -result {*VGS of side a1*}

test char_mismatch-5.4 {missing table is an error} -body {
    char::mismatch_dvgs [char_mismatch_test::case absent.txt] nmos 3
} -returnCodes error -match glob -result {no ngspice output*}

test char_mismatch-5.5 {truncated table is an error} -body {
    char::mismatch_dvgs [char_mismatch_test::case truncated.txt] nmos 3
} -returnCodes error -match glob -result {*values where the header names*}

test char_mismatch-5.6 {garbled table is an error} -body {
    char::mismatch_dvgs [char_mismatch_test::case garbled.txt] nmos 3
} -returnCodes error -match glob -result {*is not a number}

test char_mismatch-5.7 {table of two rows is an error} -body {
    char::mismatch_dvgs [char_mismatch_test::case rows.txt] nmos 3
} -returnCodes error -match glob -result {*2 rows*}

test char_mismatch-5.8 {side at zero volts is an error} -body {
    char::mismatch_dvgs [char_mismatch_test::case off.txt] nmos 3
} -returnCodes error -match glob -result {*VGS of side a2 is 0 V}

test char_mismatch-5.9 {table of fewer pairs than asked is an error} -body {
    char::mismatch_dvgs [char_mismatch_test::case nmos.txt] nmos 4
} -returnCodes error -match glob -result {*7 columns for 4 pairs}

test char_mismatch-5.10 {table of more pairs than asked is an error} -body {
    char::mismatch_dvgs [char_mismatch_test::case nmos.txt] nmos 2
} -returnCodes error -match glob -result {*7 columns for 2 pairs}

# kit parameters and hand values
test char_mismatch-6.1 {kit sigmas from a parameter file} {
    char::mismatch_kit_sigmas [char_mismatch_test::case kit.lib] sg13g2_lv_nmos
} {delvto 0.004 factuo 0.005 dw 4e-9 dl 2e-9}

test char_mismatch-6.2 {parameter file without dl is an error} -body {
    char::mismatch_kit_sigmas [char_mismatch_test::case kit.lib] sg13g2_lv_pmos
} -returnCodes error -match glob -result {*0 lines set sg13g2_lv_pmos_dl_mm}

test char_mismatch-6.3 {parameter set twice is an error} -body {
    char::mismatch_kit_sigmas [char_mismatch_test::case kit_twice.lib] sg13g2_lv_nmos
} -returnCodes error -match glob -result {*2 lines set sg13g2_lv_nmos_delvto_mm}

test char_mismatch-6.4 {missing parameter file is an error} -body {
    char::mismatch_kit_sigmas [char_mismatch_test::case absent.lib] sg13g2_lv_nmos
} -returnCodes error -match glob -result {no mismatch parameter file*}

test char_mismatch-6.5 {kit delvto sigmas are 3.9 mV and 2.2 mV} {
    list [dict get [char::mismatch_kit_sigmas $char_mismatch_test::kit sg13g2_lv_nmos] delvto] \
        [dict get [char::mismatch_kit_sigmas $char_mismatch_test::kit sg13g2_lv_pmos] delvto]
} {0.0039 0.0022}

test char_mismatch-6.6 {hand sigma of a unit pair is within 1 % of delvto} {
    # sqrt(2) times 3.9 mV / sqrt(2 um^2), plus a small current-factor term
    set hand [char::mismatch_hand {delvto 0.0039 factuo 0.005 dw 4e-9 dl 2e-9} 1]
    expr {$hand > 0.0039 && $hand < 0.0039 * 1.01}
} 1

test char_mismatch-6.7 {hand sigma of 16-unit sides is a quarter of one unit} {
    set sigmas {delvto 0.0022 factuo 0.0033 dw 4e-9 dl 2e-9}
    format %.6f [expr {[char::mismatch_hand $sigmas 1] / [char::mismatch_hand $sigmas 16]}]
} 4.000000

# decks
test char_mismatch-7.1 {nMOS deck of 4-unit sides} {
    set deck [char::mismatch_deck nmos 4 7]
    list [regexp -all -line {^x\d+ d d 0 0 sg13_lv_nmos w=1e-06 l=2e-06 ng=1$} $deck] \
        [regexp -all -line {^x[ab]\d+ [ab]\d+ side$} $deck] \
        [regexp -all -line {^i[ab]\d+ 0 [ab]\d+ 2e-07$} $deck] \
        [regexp -all -line {^\.lib cornerMOSlv\.lib mos_tt_mismatch$} $deck] \
        [regexp -all -line {^\.option seed=7$} $deck] \
        [regexp -all {\mm=} $deck]
} {4 400 400 1 1 0}

test char_mismatch-7.2 {pMOS deck draws the side currents out of the drains} {
    set deck [char::mismatch_deck pmos 1 7]
    list [regexp -all -line {^x1 d d 0 0 sg13_lv_pmos } $deck] \
        [regexp -all -line {^i[ab]\d+ [ab]\d+ 0 5e-08$} $deck]
} {1 400}

test char_mismatch-7.3 {deck of an unknown type is an error} -body {
    char::mismatch_deck nokit 1 7
} -returnCodes error -match glob -result {*nmos or pmos*}

test char_mismatch-7.4 {deck of zero units is an error} -body {
    char::mismatch_deck nmos 0 7
} -returnCodes error -match glob -result {*positive integer*}

# ngspice draws, three pairs of unit fingers
test char_mismatch-8.1 {same seed gives the same pairs} {
    string equal [char_mismatch_test::solve nmos 1 11 first] [char_mismatch_test::solve nmos 1 11 second]
} 1

test char_mismatch-8.2 {another seed gives other pairs} {
    string equal [char_mismatch_test::solve nmos 1 11 first] [char_mismatch_test::solve nmos 1 12 other]
} 0

test char_mismatch-8.3 {pairs differ by millivolts} {
    set differences [char_mismatch_test::solve pmos 1 11 pmos]
    expr {[tcl::mathop::+ {*}[lmap value $differences {expr {abs($value) > 1e-6 && abs($value) < 0.03}}]]}
} 3

cleanupTests
