package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char vth0.tcl]
set cases [file join $root tests cases]

# thresholds of one corner with a given VTH0 and kappa; the constant-current
# VTH0 sits OFFSET below the max-gm one
proc corner_result {vth0 {kappa 0.00075} {offset 0.045}} {
    dict create vth0 $vth0 kappa $kappa cc_vth0 [expr {$vth0 - $offset}] cc_kappa $kappa
}

# a transfer curve whose gm has two bumps of the given heights, the first
# centred on point 20 and the second on point 60 of 81
proc two_bumps {first second} {
    set vgs {}
    set ids {}
    set id 0.0
    for {set i 0} {$i <= 80} {incr i} {
        set near [expr {($i - 20) / 4.0}]
        set far [expr {($i - 60) / 4.0}]
        set gm [expr {$first * exp(-$near * $near) + $second * exp(-$far * $far)}]
        set id [expr {$id + $gm * 0.01}]
        lappend vgs [expr {$i * 0.01}]
        lappend ids $id
    }
    list $vgs $ids
}

# line fit

# x 1 2 3, y 2 4 6.5: means 2 and 25/6, Sxx = 2, Sxy = 2.1667 + 2.3333 = 4.5,
# so slope 2.25 and intercept 25/6 - 4.5 = -1/3
test char-fit-1 {a line through hand-worked points} -body {
    lassign [char::fit_line {1 2 3} {2 4 6.5}] slope intercept
    list [format %.6f $slope] [format %.6f $intercept]
} -result {2.250000 -0.333333}

test char-fit-2 {VTH0 is the intercept at 0 K and kappa the falling slope} -body {
    set kelvins [lmap t $char::temperatures {char::kelvin $t}]
    set vths [lmap k $kelvins {expr {0.5 - 0.0008 * $k}}]
    lassign [char::fit_line $kelvins $vths] slope intercept
    list [format %.6f $intercept] [format %.6f [expr {-$slope * 1e3}]]
} -result {0.500000 0.800000}

test char-fit-3 {a fit of one point or of one x is refused} -body {
    list [catch {char::fit_line {1} {2}} one] $one [catch {char::fit_line {3 3} {1 2}} two] $two
} -result {1 {a line fit needs two or more points in pairs, got 1 x and 1 y} 1 {a line fit needs two different x values}}

# max-gm pick

test char-gm-1 {the greater gm bump is picked when it comes first} -body {
    lassign [two_bumps 2.0 1.0] vgs ids
    lassign [char::max_gm_vth $vgs $ids 0.05] vth gm at
    list [format %.1f $at] [expr {$gm > 1.5}]
} -result {0.2 1}

test char-gm-2 {the greater gm bump is picked when it comes last} -body {
    lassign [two_bumps 1.0 2.0] vgs ids
    lassign [char::max_gm_vth $vgs $ids 0.05] vth gm at
    list [format %.1f $at] [expr {$gm > 1.5}]
} -result {0.6 1}

# id = 2 (vgs - 0.3) above 0.3 V, bending over above 0.5 V: every tangent
# on the straight part meets zero at 0.3 V, less VDS/2 = 0.025 V
test char-gm-3 {the tangent at maximum gm, less VDS/2} -body {
    set vgs {}
    set ids {}
    for {set i 0} {$i <= 60} {incr i} {
        set v [expr {$i * 0.01}]
        lappend vgs $v
        lappend ids [expr {$v <= 0.3 ? 0.0 : 2.0 * ($v - 0.3) - 0.5 * ($v > 0.5 ? ($v - 0.5) ** 2 : 0.0)}]
    }
    format %.4f [lindex [char::max_gm_vth $vgs $ids 0.05] 0]
} -result 0.2750

test char-gm-4 {a sweep whose gm peaks at its end is refused} -body {
    char::max_gm_vth {0 0.1 0.2 0.3 0.4} {0 1 3 6 10} 0.05
} -returnCodes error -result {the greatest gm lies at the end of the sweep, so the sweep misses its peak}

test char-gm-5 {a sweep that never rises is refused} -body {
    char::max_gm_vth {0 0.1 0.2 0.3} {5 4 3 2} 0.05
} -returnCodes error -result {the current never rises with the gate}

# constant current

test char-cc-1 {the crossing is interpolated on a log scale} -body {
    format %.4f [char::cc_vth {0.1 0.2 0.3} {1e-9 1e-8 1e-7} 1e-8 ]
} -result 0.2000

test char-cc-2 {a current that is never reached is refused} -body {
    char::cc_vth {0.1 0.2 0.3} {1e-9 1e-8 1e-7} 1e-6
} -returnCodes error -result {the current never crosses 1e-06 A}

# span and kappa

test char-span-1 {VTH0(ss) - VTH0(ff) of 59.9 and 110.1 mV fail} -body {
    list [char::vth0_misses nmos [dict create ss [corner_result 0.5399] ff [corner_result 0.48]]] \
        [char::vth0_misses nmos [dict create ss [corner_result 0.5901] ff [corner_result 0.48]]]
} -result {{{nmos: VTH0(ss) - VTH0(ff) is 59.9 mV, outside 60 to 110 mV}} {{nmos: VTH0(ss) - VTH0(ff) is 110.1 mV, outside 60 to 110 mV}}}

test char-span-2 {VTH0(ss) - VTH0(ff) of 60.1 and 109.9 mV pass} -body {
    list [char::vth0_misses nmos [dict create ss [corner_result 0.5401] ff [corner_result 0.48]]] \
        [char::vth0_misses nmos [dict create ss [corner_result 0.5899] ff [corner_result 0.48]]]
} -result {{} {}}

test char-span-3 {corners that stayed at tt fail} -body {
    char::vth0_misses nmos [dict create ss [corner_result 0.491] ff [corner_result 0.491]]
} -result {{nmos: VTH0(ss) - VTH0(ff) is 0.0 mV, outside 60 to 110 mV}}

test char-span-4 {spans of the two methods 10.1 mV apart fail, either one the larger} -body {
    list [char::vth0_misses nmos [dict create ss [corner_result 0.58 0.00075 0.045] ff [corner_result 0.49 0.00075 0.0551]]] \
        [char::vth0_misses nmos [dict create ss [corner_result 0.58 0.00075 0.0551] ff [corner_result 0.49 0.00075 0.045]]]
} -result {{{nmos: the spans of the two methods differ by 10.1 mV (max gm 90.0, constant current 100.1), more than 10 mV}} {{nmos: the spans of the two methods differ by 10.1 mV (max gm 90.0, constant current 79.9), more than 10 mV}}}

test char-span-5 {spans of the two methods 9.9 mV apart pass, either one the larger} -body {
    list [char::vth0_misses nmos [dict create ss [corner_result 0.58 0.00075 0.045] ff [corner_result 0.49 0.00075 0.0549]]] \
        [char::vth0_misses nmos [dict create ss [corner_result 0.58 0.00075 0.0549] ff [corner_result 0.49 0.00075 0.045]]]
} -result {{} {}}

test char-kappa-1 {a kappa of zero or below fails, by either method} -body {
    set rising [dict create vth0 0.5 kappa -0.0001 cc_vth0 0.5 cc_kappa 0.0008]
    set flat [dict create vth0 0.5 kappa 0.0008 cc_vth0 0.5 cc_kappa 0.0]
    list [char::vth0_misses nmos [dict create tt $rising]] [char::vth0_misses pmos [dict create tt $flat]]
} -result {{{nmos tt: kappa -0.0001 V/K, VTH does not fall with temperature}} {{pmos tt: cc_kappa 0 V/K, VTH does not fall with temperature}}}

# ngspice output

test char-table-1 {a missing ngspice output fails} -body {
    char::read_table [file join $cases char_none.txt]
} -returnCodes error -match glob -result {no ngspice output: *char_none.txt}

test char-table-2 {a truncated row fails} -body {
    char::read_table [file join $cases char_short_row.txt]
} -returnCodes error -match glob -result {*char_short_row.txt:3: 2 values where the header names 3}

test char-table-3 {an unparsed value fails, and so does nan} -body {
    list [catch {char::read_table [file join $cases char_garbled.txt]} one] $one \
        [catch {char::read_table [file join $cases char_nan.txt]} two] $two
} -match glob -result {1 {*char_garbled.txt:3: "2e-1x2" is not a number} 1 {*char_nan.txt:3: "nan" is not a number}}

# ngspice exits 0 after "Error: t.txt: no such variable."
test char-run-1 {ngspice's own errors fail a run that exits 0} -body {
    char::run [makeDirectory char_bad_deck] bad \
        "bad deck\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\nwrdata x_\$t.txt v(a)\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice reported on *: Error: t.txt: no such variable.}

test char-run-2 {a model section that the library lacks fails} -body {
    char::vth0 [char::header mos_nokit] nmos [makeDirectory char_nokit]
} -returnCodes error -match glob -result {ngspice *}

test char-vth0-1 {an unknown device type is refused} -body {
    char::vth0 [char::header mos_tt] nokit [makeDirectory char_type]
} -returnCodes error -result {device type must be nmos or pmos, got "nokit"}

# script arguments

test char-choose-1 {no argument runs the defaults and writes, one per default prints} -body {
    list [char::choose {} {{tt ss ff} {nmos pmos}} "vth0.tcl ?CORNER TYPE?"] \
        [char::choose {ss pmos} {{tt ss ff} {nmos pmos}} "vth0.tcl ?CORNER TYPE?"]
} -result {{{{tt ss ff} {nmos pmos}} 1} {{ss pmos} 0}}

test char-choose-2 {a wrong count of arguments is refused with the usage} -body {
    char::choose {tt} {{tt ss ff} {nmos pmos}} "vth0.tcl ?CORNER TYPE?"
} -returnCodes error -result {usage: vth0.tcl ?CORNER TYPE?}

# committed results

test char-results-1 {the tt fit of both types reproduces char/results within 1 mV} -body {
    source [file join $root char results vth0.tcl]
    set drift {}
    foreach type {nmos pmos} {
        set found [char::vth0 [char::header mos_tt] $type [makeDirectory char_tt_$type]]
        foreach key {vth0 cc_vth0} {
            set committed [dict get $vth0 $type tt $key]
            if {abs([dict get $found $key] - $committed) > 0.001} {
                lappend drift "$type $key [dict get $found $key] against $committed"
            }
        }
    }
    set drift
} -result {}

test char-results-2 {the results file names its generator on its first line} -body {
    lindex [split [char::slurp [file join $root char results vth0.tcl]] \n] 0
} -result {# Generated by char/vth0.tcl (make char); do not edit.}

cleanupTests
