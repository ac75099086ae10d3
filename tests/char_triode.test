package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] char triode.tcl]
set char_triode_cases [file join [file dirname [file normalize [info script]]] cases]

proc char_triode_case {name} {
    global char_triode_cases
    return [file join $char_triode_cases char_triode_$name.txt]
}

proc char_triode_round {values} {
    lmap value $values {format %.6g $value}
}

# One ngspice run at tt serves every test that reads it.
proc char_triode_tt {} {
    global char_triode_tt_found
    if {![info exists char_triode_tt_found]} {
        set folder [makeDirectory char_triode_tt]
        set char_triode_tt_found [char::triode [char::header mos_tt] $folder]
    }
    return $char_triode_tt_found
}

# a corner's figures that pass, to be spoilt one at a time
set char_triode_good {
    beta_r {2.7e-4 2.3e-4 2.0e-4 1.7e-4 1.5e-4}
    fit_worst {0.011 0.008 0.006 0.004 0.003}
    series_ratio 1.0
}

# line fit
test char-triode-line-1 {a straight table gives its slope and x-intercept} -body {
    set line [char::triode_line [char_triode_case line]]
    list {*}[char_triode_round [dict values [dict remove $line fit_worst]]] \
        [expr {[dict get $line fit_worst] < 1e-12}]
} -result {0.0002 0.26 1 1}

test char-triode-line-2 {a bent table of three points, worked by hand} -body {
    set line [char::triode_line [char_triode_case bent]]
    char_triode_round [dict values $line]
} -result {0.00015 0.188889 0.964286 0.0714286}

test char-triode-line-3 {missing, truncated and garbled sweeps are errors} -body {
    set seen {}
    foreach name {absent truncated garbled} {
        lappend seen [catch {char::triode_line [char_triode_case $name]} message] \
            [string map [list [char_triode_case $name] PATH] $message]
    }
    set seen
} -result {1 {no ngspice output: PATH} 1 {PATH:4: 2 values where the header names 3} 1 {PATH:3: "nan" is not a number}}

test char-triode-line-4 {a conductance that is not positive is an error} -body {
    char::triode_line [char_triode_case negative]
} -returnCodes error -match glob -result {*conductance -2.8*e-05 at VGS 4.0*e-01}

test char-triode-line-5 {two points are too few for a line with a residual} -body {
    set path [makeFile " v-sweep vgs gds\n 0.4 0.4 2.8e-05\n 0.5 0.5 4.8e-05\n" char_triode_two.txt]
    char::triode_line $path
} -returnCodes error -match glob -result {*three or more points}

# temperature exponent
test char-triode-exponent-1 {beta proportional to T^-1.5 gives m 1.5, and T^+1 gives -1} -body {
    set kelvins [lmap t $char::temperatures {char::kelvin $t}]
    list [format %.6f [char::triode_exponent $kelvins [lmap t $kelvins {expr {1e-3 * $t ** -1.5}}]]] \
        [format %.6f [char::triode_exponent $kelvins [lmap t $kelvins {expr {1e-6 * $t}}]]]
} -result {1.500000 -1.000000}

test char-triode-exponent-2 {a beta that is zero or negative is an error} -body {
    list [catch {char::triode_exponent {253.15 303.15 353.15} {2e-4 0 1e-4}}] \
        [catch {char::triode_exponent {253.15 303.15 353.15} {2e-4 1.5e-4 -1e-4}}]
} -result {1 1}

# series run
test char-triode-series-1 {r_unit, r_series and their ratio to eight units} -body {
    char_triode_round [char::triode_series_ratio [char_triode_case series] 8]
} -result {22440 179516 0.999978}

test char-triode-series-2 {missing, truncated, garbled, two-row and zero outputs are errors} -body {
    set seen {}
    foreach name {absent series_truncated series_garbled series_rows series_zero} {
        lappend seen [catch {char::triode_series_ratio [char_triode_case $name] 8} message]
    }
    set seen
} -result {1 1 1 1 1}

# refusals
test char-triode-misses-1 {a figure set inside every limit passes} -body {
    char::triode_misses tt $char_triode_good
} -result {}

test char-triode-misses-2 {series ratio 1 % off fails on either side just past it, passes just inside} -body {
    lmap ratio {1.0101 0.9899 1.0099 0.9901} {
        llength [char::triode_misses tt [dict replace $char_triode_good series_ratio $ratio]]
    }
} -result {1 1 0 0}

test char-triode-misses-3 {fit residual of 3.01 % fails at either end of the list, 2.99 % passes} -body {
    list [char::triode_misses tt [dict replace $char_triode_good fit_worst {0.0301 0.01 0.01 0.01 0.01}]] \
        [char::triode_misses tt [dict replace $char_triode_good fit_worst {0.01 0.01 0.01 0.01 0.0301}]] \
        [char::triode_misses tt [dict replace $char_triode_good fit_worst {0.0299 0.01 0.01 0.01 0.0299}]]
} -result {{{tt -20 C: g lies up to 3.01 % of its mean off the line, limit 3.00 %}} {{tt 80 C: g lies up to 3.01 % of its mean off the line, limit 3.00 %}} {}}

test char-triode-misses-4 {beta_R zero or negative fails, a small positive one passes} -body {
    lmap beta_r {0 -1e-4 1e-9} {
        llength [char::triode_misses ss [dict replace $char_triode_good beta_r [list 2e-4 2e-4 $beta_r 2e-4 2e-4]]]
    }
} -result {1 1 0}

test char-triode-misses-5 {a fit residual that is not a number is an error} -body {
    char::triode_misses ff [dict replace $char_triode_good fit_worst {0.01 nan 0.01 0.01 0.01}]
} -returnCodes error -match glob -result {*non-numeric*}

# deck
test char-triode-deck-1 {the series run is eight units from s8 down to ground on one gate} -body {
    set lines [lsearch -all -inline -regexp [split [char::triode_deck [char::header mos_tt]] \n] {^x[1-8] }]
    lmap line $lines {lrange $line 0 4}
} -result {{x8 s8 g s7 0} {x7 s7 g s6 0} {x6 s6 g s5 0} {x5 s5 g s4 0} {x4 s4 g s3 0} {x3 s3 g s2 0} {x2 s2 g s1 0} {x1 s1 g 0 0}}

test char-triode-run-1 {ngspice on a corner the kit lacks is an error} -body {
    char::triode [char::header mos_nokit] [makeDirectory char_triode_nokit]
} -returnCodes error -match glob -result {ngspice failed on *}

# ngspice at tt
test char-triode-tt-1 {eight units in series read 8 r_unit within 1 %} -body {
    set ratio [dict get [char_triode_tt] series_ratio]
    puts "char triode tt: series ratio $ratio"
    expr {abs($ratio - 1) <= 0.01}
} -result 1

test char-triode-tt-2 {the small-signal unit at 0.48 V is within 0.1 % of the extracted stack bench's 22.44 kOhm} -body {
    set r_unit [dict get [char_triode_tt] r_unit_048]
    expr {abs($r_unit / 22440.0 - 1) <= 1e-3}
} -result 1

test char-triode-tt-3 {the +-1 mV pair reads the small-signal unit within 0.1 %} -body {
    set found [char_triode_tt]
    expr {abs([dict get $found r_pair_048] / [dict get $found r_unit_048] - 1) <= 1e-3}
} -result 1

test char-triode-tt-4 {beta_R matches the two-point slope of the 30 C sweep within 5 %, and beta is twice beta_R} -body {
    set found [char_triode_tt]
    set table [char::read_table [file join [temporaryDirectory] char_triode_tt sweep_30.txt]]
    set gds [char::column $table gds]
    set vgs [char::column $table vgs]
    set hand [expr {([lindex $gds end] - [lindex $gds 0]) / ([lindex $vgs end] - [lindex $vgs 0])}]
    set beta_r [lindex [dict get $found beta_r] 2]
    list [expr {abs($beta_r / $hand - 1) <= 0.05}] \
        [expr {[lindex [dict get $found beta] 2] / $beta_r}]
} -result {1 2.0}

test char-triode-tt-5 {the triode threshold at 30 C lies within 20 mV of the max-gm 0.265 V} -body {
    expr {abs([lindex [dict get [char_triode_tt] vth] 2] - 0.265) <= 0.020}
} -result 1

test char-triode-tt-6 {beta falls with temperature, so m is positive} -body {
    set m [dict get [char_triode_tt] m]
    expr {$m > 1 && $m < 3}
} -result 1

cleanupTests
