package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] char subthreshold.tcl]
set char_subthreshold_cases [file join [file dirname [file normalize [info script]]] cases]

proc char_subthreshold_case {name} {
    global char_subthreshold_cases
    return [file join $char_subthreshold_cases char_subthreshold_$name]
}

# One ngspice run at tt serves every test that reads it. beta does not
# enter eta, so a flat value stands in for the triode results.
proc char_subthreshold_tt {} {
    global char_subthreshold_tt_found
    if {![info exists char_subthreshold_tt_found]} {
        set folder [makeDirectory char_subthreshold_tt]
        set char_subthreshold_tt_found [char::subthreshold [char::header mos_tt] $folder \
            {4e-4 4e-4 4e-4 4e-4 4e-4}]
    }
    return $char_subthreshold_tt_found
}

proc char_subthreshold_sweep {t vsb} {
    char::read_table [file join [temporaryDirectory] char_subthreshold_tt sweep_${t}_$vsb.txt]
}

# gate voltage at CURRENT, on a straight line of ln I between sweep points
proc char_subthreshold_gate_at {vgs ids current} {
    foreach v0 [lrange $vgs 0 end-1] v1 [lrange $vgs 1 end] i0 [lrange $ids 0 end-1] i1 [lrange $ids 1 end] {
        if {$i0 > 0 && $i0 < $current && $i1 >= $current} {
            return [expr {$v0 + ($v1 - $v0) * log($current / $i0) / log($i1 / $i0)}]
        }
    }
    error "the sweep never reaches $current A"
}

# a corner's figures that pass, to be spoilt one at a time
set char_subthreshold_good {
    eta {vsb_0 {1.37 1.37 1.36 1.36 1.36} vsb_0.3 {1.35 1.35 1.34 1.34 1.34}}
    fit_worst {vsb_0 {0.01 0.01 0.01 0.01 0.01} vsb_0.3 {0.01 0.01 0.01 0.01 0.01}}
    i0 {9.8e-8 9.9e-8 9.9e-8 9.9e-8 1e-7}
}

# thermal voltage
test char-subthreshold-vt-1 {kT/q at 27 C and 0 C with the SI values of 2019} -body {
    list [format %.6g [char::subthreshold_vt 27]] [format %.6g [char::subthreshold_vt 0]]
} -result {0.0258649 0.0235382}

# band
test char-subthreshold-band-1 {points at exactly 10 and 200 nA lie in the band} -body {
    char::subthreshold_band {0.0 0.1 0.2 0.3 0.4} {5e-9 1e-8 5e-8 2e-7 3e-7}
} -result {{0.1 0.2 0.3} {1e-8 5e-8 2e-7}}

test char-subthreshold-band-2 {a sweep that starts inside the band or stops inside it is an error} -body {
    list [catch {char::subthreshold_band {0.1 0.2 0.3 0.4} {1e-8 5e-8 1e-7 3e-7}} message] $message \
        [catch {char::subthreshold_band {0.0 0.1 0.2 0.3} {5e-9 1e-8 5e-8 2e-7}} message] $message
} -result {1 {the sweep runs from 1e-08 to 3e-07 A and misses the band 1e-08 to 2e-07 A} 1 {the sweep runs from 5e-09 to 2e-07 A and misses the band 1e-08 to 2e-07 A}}

test char-subthreshold-band-3 {two points in the band are too few} -body {
    char::subthreshold_band {0.0 0.1 0.2 0.3} {5e-9 2e-8 1e-7 3e-7}
} -returnCodes error -result {only 2 points of the sweep lie in the band}

# slope
test char-subthreshold-slope-1 {an exact exponential of eta 1.5 at 30 C} -body {
    set slope [char::subthreshold_slope [char_subthreshold_case exp.txt] 30]
    list [format %.6g [dict get $slope eta]] [expr {[dict get $slope fit_worst] < 1e-9}] \
        [dict get $slope ids]
} -result {1.5 1 {1.000000000000e-08 2.000000000000e-08 4.000000000000e-08 8.000000000000e-08 1.600000000000e-07}}

test char-subthreshold-slope-2 {three bent band points, worked by hand} -body {
    set slope [char::subthreshold_slope [char_subthreshold_case bent.txt] 30]
    list [format %.6g [dict get $slope eta]] [format %.6g [dict get $slope fit_worst]] \
        [format %.6g [expr {1.0 / (12.5 * [char::subthreshold_vt 30])}]] [llength [dict get $slope vgs]]
} -result {3.06238 0.166667 3.06238 3}

test char-subthreshold-slope-3 {missing, truncated, garbled and short sweeps are errors} -body {
    set seen {}
    foreach name {absent.txt truncated.txt garbled.txt short.txt} {
        lappend seen [catch {char::subthreshold_slope [char_subthreshold_case $name] 30} message] \
            [string map [list [char_subthreshold_case $name] PATH] $message]
    }
    set seen
} -result {1 {no ngspice output: PATH} 1 {PATH:4: 2 values where the header names 3} 1 {PATH:4: "5.378e-08x" is not a number} 1 {PATH: the sweep runs from 5e-09 to 1.46e-07 A and misses the band 1e-08 to 2e-07 A}}

# equation 1
test char-subthreshold-eq1-1 {VTH is VGS where I_D is K I0, and one eta VT lower a factor e above} -body {
    set vt [char::subthreshold_vt 27]
    set i0 [expr {4e-4 * 0.4 * $vt ** 2}]
    lassign [char::eq1_threshold {0.2 0.3} [list [expr {0.5 * $i0}] [expr {0.5 * $i0 * exp(1)}]] 1.4 4e-4 27] \
        found thresholds
    list [format %.6g $found] {*}[lmap v $thresholds {format %.6g $v}]
} -result {1.07039e-07 0.2 0.263789}

test char-subthreshold-eq1-2 {eta of 1 or less gives an I0 that is not positive and no threshold} -body {
    list [char::eq1_threshold {0.2} {1e-8} 1.0 4e-4 27] [lindex [char::eq1_threshold {0.2} {1e-8} 0.9 4e-4 27] 1]
} -result {{0.0 {}} {}}

# refusals
test char-subthreshold-misses-1 {a figure set inside every limit passes} -body {
    char::subthreshold_misses tt $char_subthreshold_good
} -result {}

test char-subthreshold-misses-2 {eta of 1 or just below fails, just above passes} -body {
    lmap eta {1.0 0.9999 1.0001} {
        llength [char::subthreshold_misses tt [dict replace $char_subthreshold_good \
            eta [list vsb_0 {1.37 1.37 1.36 1.36 1.36} vsb_0.3 [list 1.35 $eta 1.34 1.34 1.34]]]]
    }
} -result {1 1 0}

test char-subthreshold-misses-3 {a fit 0.0501 off fails at either end of the list, 0.0499 passes} -body {
    set seen {}
    foreach worsts {{0.0501 0.01 0.01 0.01 0.01} {0.01 0.01 0.01 0.01 0.0501} {0.0499 0.01 0.01 0.01 0.0499}} {
        lappend seen [char::subthreshold_misses ss [dict replace $char_subthreshold_good \
            fit_worst [list vsb_0 {0.01 0.01 0.01 0.01 0.01} vsb_0.3 $worsts]]]
    }
    set seen
} -result {{{ss -20 C, VSB 0.3 V: ln I_D lies 0.0501 off its line, limit 0.0500}} {{ss 80 C, VSB 0.3 V: ln I_D lies 0.0501 off its line, limit 0.0500}} {}}

test char-subthreshold-misses-4 {I0 zero or negative fails, a small positive one passes} -body {
    lmap i0 {0 -1e-9 1e-12} {
        llength [char::subthreshold_misses ff [dict replace $char_subthreshold_good i0 [list 1e-7 1e-7 $i0 1e-7 1e-7]]]
    }
} -result {1 1 0}

# results files
test char-subthreshold-results-1 {beta read from a results file} -body {
    dict get [char::subthreshold_results [char_subthreshold_case results.tcl] triode] nmos tt beta
} -result {0.00055 0.00047 0.0004 0.00034 0.0003}

test char-subthreshold-results-2 {a missing triode file asks for the triode run} -body {
    char::subthreshold_results [file join [temporaryDirectory] results triode.tcl] triode
} -returnCodes error -match glob -result {*results/triode.tcl is missing; run tclsh char/triode.tcl first}

test char-subthreshold-results-3 {a cut-off file, a file without the name and one that runs a program are errors} -body {
    list [catch {char::subthreshold_results [char_subthreshold_case results_garbled.tcl] triode}] \
        [catch {char::subthreshold_results [char_subthreshold_case results.tcl] subthreshold}] \
        [catch {char::subthreshold_results [char_subthreshold_case results_exec.tcl] triode}]
} -result {1 1 1}

test char-subthreshold-run-1 {ngspice on a corner the kit lacks is an error} -body {
    char::subthreshold [char::header mos_nokit] [makeDirectory char_subthreshold_nokit] {4e-4 4e-4 4e-4 4e-4 4e-4}
} -returnCodes error -match glob -result {ngspice failed on *}

test char-subthreshold-run-2 {four values of beta for five temperatures are an error} -body {
    char::subthreshold [char::header mos_tt] [makeDirectory char_subthreshold_short] {4e-4 4e-4 4e-4 4e-4}
} -returnCodes error -result {4 values of beta for 5 temperatures}

# ngspice at tt
# local eta
test char-subthreshold-local-1 {an exact exponential of eta 1.5 gives 1.5 at every current} -body {
    set vt [char::subthreshold_vt 30]
    set vgs {}
    set ids {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend vgs [expr {$i * 0.001}]
        lappend ids [expr {1e-9 * exp($i * 0.001 / (1.5 * $vt))}]
    }
    lmap current $char::subthreshold_local_currents {
        format %.6f [char::subthreshold_local_eta $vgs $ids $current 30]
    }
} -result {1.500000 1.500000 1.500000 1.500000 1.500000}

test char-subthreshold-local-2 {a sweep that stops short of twice the current around it is an error} -body {
    char::subthreshold_local_eta {0.0 0.1 0.2 0.3} {5e-9 1e-7 2e-7 2.5e-7} 200e-9 30
} -returnCodes error -result {the sweep does not reach past 1.41e-07 to 2.83e-07 A}

test char-subthreshold-tt-1 {two-point eta from 10 and 200 nA is within 3 % of the least-squares eta, every temperature and VSB} -body {
    set found [char_subthreshold_tt]
    set misses {}
    set worst 0.0
    foreach vsb $char::subthreshold_vsbs {
        foreach t $char::temperatures eta [dict get $found eta vsb_$vsb] {
            set table [char_subthreshold_sweep $t $vsb]
            set vgs [char::column $table vgs]
            set ids [char::column $table id]
            set rise [expr {[char_subthreshold_gate_at $vgs $ids 200e-9] - [char_subthreshold_gate_at $vgs $ids 10e-9]}]
            set hand [expr {$rise / ([char::subthreshold_vt $t] * log(20))}]
            set worst [expr {max($worst, abs($hand / $eta - 1))}]
            if {abs($hand / $eta - 1) > 0.03} {
                lappend misses "$t C, VSB $vsb V: [format {%.4f by hand, %.4f by least squares} $hand $eta]"
            }
        }
    }
    puts [format "char subthreshold tt: two-point eta within %.2f %% of the least-squares eta" [expr {100 * $worst}]]
    set misses
} -result {}

test char-subthreshold-tt-2 {a raised source needs more gate for 10 nA and lowers eta, at every temperature} -body {
    set found [char_subthreshold_tt]
    set seen {}
    foreach t $char::temperatures index {0 1 2 3 4} {
        set gates [lmap vsb $char::subthreshold_vsbs {
            set table [char_subthreshold_sweep $t $vsb]
            char_subthreshold_gate_at [char::column $table vgs] [char::column $table id] 10e-9
        }]
        set etas [lmap vsb $char::subthreshold_vsbs {lindex [dict get $found eta vsb_$vsb] $index}]
        lappend seen [expr {$gates eq [lsort -real $gates] && $etas eq [lsort -real -decreasing $etas]}]
    }
    set seen
} -result {1 1 1 1 1}

test char-subthreshold-tt-3 {I0 is positive and the threshold of equation 1 falls with temperature} -body {
    set found [char_subthreshold_tt]
    list [expr {[tcl::mathfunc::min {*}[dict get $found i0]] > 0}] [expr {[dict get $found kappa_eq1] > 0}]
} -result {1 1}

cleanupTests
