# Second numbers of the sizing: vref/sizes.tcl against the sign-off run
#   tclsh vref/second.tcl [SIZES] [SPEC]   default vref/sizes.tcl, build/signoff/vref/spec
# Prints a PASS or FAIL line for each comparison; exit 1 on any FAIL.

package require csv
source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval second {
    variable vref_limit 0.010
    variable supply_limit 0.10

    # 95 % interval of the ratio of a 40-sample sigma to the true sigma,
    # sqrt(chi2(0.025, 39) / 39) and sqrt(chi2(0.975, 39) / 39)
    variable sigma_band {0.779 1.221}
    variable corners {tt ss ff}

    # The sizing's line figure takes only the VGS shift of M3 and M5; it
    # must hold this share of the line of its own operating points at the
    # point where that line is greatest
    variable line_band {0.6 1.4}
    variable temperatures {-20 27 80}

    # tc worked again from the printed points must match the bench's own
    # to rounding; the least-squares slope of the 13-point supply sweep
    # must agree with the bench's end-point sensitivity within 20 %
    variable tc_tolerance 1e-4
    variable slope_band 0.2

    # the noise bench against the integral of the noise study's spectrum,
    # and the psrr bench against the ripple study's transient, both on the
    # netlist that the bench runs on (char/extracted.tcl)
    variable noise_band 0.02
    variable psrr_limit 3.0
}

proc second::predictions {path} {
    if {![file exists $path]} {
        error "no sizes file: $path"
    }
    set reader [interp create -safe]
    try {
        if {[catch {$reader invokehidden source $path} message]} {
            error "$path does not read: $message"
        }
        if {![$reader eval {info exists predicted}]} {
            error "$path sets no predictions"
        }
        return [$reader eval {set predicted}]
    } finally {
        interp delete $reader
    }
}

proc second::predicted {predicted corner celsius key} {
    if {![dict exists $predicted $corner $celsius $key]} {
        error "sizes hold no predicted $key at $corner, $celsius C"
    }
    set value [dict get $predicted $corner $celsius $key]
    if {![string is double -strict $value]} {
        error "predicted $key at $corner, $celsius C is '$value'"
    }
    return $value
}

# "name = number" of one ngspice log; each name exactly once
proc second::printed {path names} {
    if {![file exists $path]} {
        error "no run log: $path"
    }
    set text [char::slurp $path]
    set found {}
    foreach name $names {
        set hits [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $hits] != 2} {
            error "$path prints $name [expr {[llength $hits] / 2}] times, not once"
        }
        set value [lindex $hits 1]
        if {![string is double -strict $value]} {
            error "$path prints $name = $value, not a number"
        }
        dict set found $name $value
    }
    return $found
}

# mismatch sigma/mean per corner from signoff's values.csv
proc second::mismatch {path} {
    if {![file exists $path]} {
        error "no values table: $path"
    }
    set lines [split [string trim [char::slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value
        if {$row ne "mismatch"} {
            continue
        }
        if {![regexp {^(\w+), sigma/mean of 40 samples$} $where -> corner]
            || ![string is double -strict $value]} {
            error "$path: cannot read '$line'"
        }
        dict set found $corner $value
    }
    return $found
}

# {status text} of each comparison
proc second::compare {predicted dc sigmas} {
    variable vref_limit
    variable supply_limit
    variable sigma_band
    variable corners
    set results {}

    set expected [predicted $predicted tt 27 vref]
    set error [expr {$expected - [dict get $dc vref]}]
    lappend results [list [expr {abs($error) <= $vref_limit ? "PASS" : "FAIL"}] \
        [format "second:vref sizing %.4f V, dc bench %.4f V at tt, 27 C, %+.1f mV (within %.0f mV)" \
             $expected [dict get $dc vref] [expr {1e3 * $error}] [expr {1e3 * $vref_limit}]]]

    set expected [predicted $predicted tt 27 supply]
    set ratio [expr {$expected / [dict get $dc current] - 1}]
    lappend results [list [expr {abs($ratio) <= $supply_limit ? "PASS" : "FAIL"}] \
        [format "second:current sizing %.1f nA (I_P times the branch multiples and the start-up pull-up), dc bench %.1f nA at tt, 27 C, %+.1f %% (within %.0f %%)" \
             [expr {1e9 * $expected}] [expr {1e9 * [dict get $dc current]}] [expr {100 * $ratio}] [expr {100 * $supply_limit}]]]

    lassign $sigma_band low high
    foreach corner $corners {
        if {![dict exists $sigmas $corner]} {
            lappend results [list FAIL "second:mismatch no sigma/mean of 40 samples at $corner"]
            continue
        }
        set expected [predicted $predicted $corner 27 sigma_mean]
        set ratio [expr {[dict get $sigmas $corner] / $expected}]
        lappend results [list [expr {$ratio >= $low && $ratio <= $high ? "PASS" : "FAIL"}] \
            [format "second:mismatch %s sizing %.3f %%, 40 samples %.3f %%, ratio %.3f (within %.3f to %.3f)" \
                 $corner [expr {100 * $expected}] [expr {100 * [dict get $sigmas $corner]}] $ratio $low $high]]
    }
    return $results
}

# The table that "print v(vref)" writes after a dc sweep of SWEEP (temp
# or v): {xs ys}, exactly COUNT rows, or an error
proc second::sweep {path sweep count} {
    if {![file exists $path]} {
        error "no run log: $path"
    }
    set lines [split [char::slurp $path] \n]
    set start [lsearch -regexp $lines "^Index\\s+$sweep-sweep\\s+v\\(vref\\)\\s*$"]
    if {$start < 0} {
        error "$path prints no table of v(vref) against the $sweep sweep"
    }
    set xs {}
    set ys {}
    foreach line [lrange $lines [expr {$start + 2}] end] {
        if {![regexp {^\d+\s} $line]} {
            break
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![string is double -strict [lindex $words 1]]
                || ![string is double -strict [lindex $words 2]]
                || [string match -nocase *nan* $line]} {
            error "$path: cannot read \"$line\""
        }
        lappend xs [lindex $words 1]
        lappend ys [lindex $words 2]
    }
    if {[llength $xs] != $count} {
        error "$path: the $sweep sweep holds [llength $xs] points, not $count"
    }
    return [list $xs $ys]
}

# box-method TC in ppm/C of VREF points YS at temperatures XS
proc second::box_tc {xs ys} {
    set mean [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}]
    set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    return [expr {1e6 * ([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) / ($mean * $span)}]
}

# The temperature bench's tc worked again from its printed points
proc second::tc {path} {
    variable tc_tolerance
    set printed [dict get [printed $path tc] tc]
    lassign [sweep $path temp 11] xs ys
    set worked [box_tc $xs $ys]
    set status [expr {abs($worked / $printed - 1) <= $tc_tolerance ? "PASS" : "FAIL"}]
    return [list $status [format "second:tc bench %.3f ppm/C, worked from its 11 points %.3f ppm/C at tt, 27 C (within %g)" \
                              $printed $worked $tc_tolerance]]
}

# The line bench's sensitivity against the least-squares slope of its
# sweep, per VREF at 1.2 V, in %/V
proc second::sensitivity {path} {
    variable slope_band
    set printed [dict get [printed $path sensitivity] sensitivity]
    lassign [sweep $path v 13] xs ys
    lassign [char::fit_line $xs $ys] slope
    set worked [expr {100 * abs($slope) / [lindex $ys 6]}]
    if {!($printed > 0)} {
        return [list FAIL "second:sensitivity bench prints $printed %/V"]
    }
    set ratio [expr {$worked / $printed}]
    set status [expr {abs($ratio - 1) <= $slope_band ? "PASS" : "FAIL"}]
    return [list $status [format "second:sensitivity bench %.4f %%/V, least-squares slope of 13 points %.4f %%/V at tt, 27 C, ratio %.3f (within %.1f to %.1f)" \
                              $printed $worked $ratio [expr {1 - $slope_band}] [expr {1 + $slope_band}]]]
}

# The tracking bench's slope worked again from its printed VREF and VTH0
proc second::tracking {path} {
    set found [printed $path {vth0_ss vth0_ff vref_ss vref_ff slope}]
    dict with found {
        if {$vth0_ff == $vth0_ss} {
            return [list FAIL "second:tracking VTH0 is the same at ss and ff"]
        }
        set worked [expr {($vref_ff - $vref_ss) / ($vth0_ff - $vth0_ss)}]
    }
    set printed [dict get $found slope]
    set status [expr {abs($worked - $printed) <= 1e-3 * abs($printed) ? "PASS" : "FAIL"}]
    return [list $status [format "second:tracking bench slope %.5f, worked from its VREF and VTH0 %.5f (within 0.1 %%)" \
                              $printed $worked]]
}

# A value of a committed results file (char/results/NAME.tcl)
proc second::result {path name key} {
    if {![file exists $path]} {
        error "no results file: $path"
    }
    set reader [interp create -safe]
    try {
        $reader invokehidden source $path
        set value [$reader eval [list dict get [$reader eval [list set $name]] $key]]
    } on error message {
        error "$path holds no $key: $message"
    } finally {
        interp delete $reader
    }
    if {![string is double -strict $value]} {
        error "$path: $key is '$value'"
    }
    return $value
}

# The noise bench's vrms at tt against the integral in RESULTS
proc second::noise {path results} {
    variable noise_band
    set printed [dict get [printed $path vrms] vrms]
    set integral [result $results noise integral]
    set ratio [expr {$printed / $integral}]
    set status [expr {abs($ratio - 1) <= $noise_band ? "PASS" : "FAIL"}]
    return [list $status [format "second:noise bench %.2f uVrms, integral of the spectrum in %s %.2f uVrms at tt, 27 C, ratio %.4f (within %g)" \
                              [expr {1e6 * $printed}] $results [expr {1e6 * $integral}] $ratio $noise_band]]
}

# The psrr bench's db_1k at tt against the transient in RESULTS
proc second::psrr {path results} {
    variable psrr_limit
    set printed [dict get [printed $path db_1k] db_1k]
    set transient [result $results psrr db_1k]
    set difference [expr {$printed - $transient}]
    set status [expr {abs($difference) <= $psrr_limit ? "PASS" : "FAIL"}]
    return [list $status [format "second:psrr bench %.2f dB, 1 kHz ripple in %s %.2f dB at tt, 27 C, %+.2f dB (within %.0f dB)" \
                              $printed $results $transient $difference $psrr_limit]]
}

# The sizing's line figure against the line of its operating points at
# 1.08 and 1.32 V, where the latter is greatest
proc second::line {predicted} {
    variable line_band
    variable corners
    variable temperatures
    set found {}
    foreach corner $corners {
        foreach celsius $temperatures {
            set measured [predicted $predicted $corner $celsius line_op]
            if {![llength $found] || $measured > [lindex $found 2]} {
                set found [list $corner $celsius $measured]
            }
        }
    }
    lassign $found corner celsius measured
    set model [predicted $predicted $corner $celsius line]
    if {$measured <= 0} {
        return [list FAIL "second:line no line in the operating points at $corner, $celsius C"]
    }
    set ratio [expr {$model / $measured}]
    lassign $line_band low high
    return [list [expr {$ratio >= $low && $ratio <= $high ? "PASS" : "FAIL"}] \
        [format "second:line sizing %.3f %%/V (M3 and M5), operating points %.3f %%/V at %s, %s C, ratio %.2f (within %.1f to %.1f)" \
             $model $measured $corner $celsius $ratio $low $high]]
}

proc second::main {argv} {
    set sizes [expr {[llength $argv] > 0 ? [lindex $argv 0] : "vref/sizes.tcl"}]
    set spec [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/signoff/vref/spec"}]
    set predicted [predictions $sizes]
    set dc [printed [file join $spec dc tt_temp_27 run.log] {vref current}]
    set sigmas [mismatch [file join $spec values.csv]]
    set failed 0
    set tc [tc [file join $spec temperature tt run.log]]
    set sensitivity [sensitivity [file join $spec line tt run.log]]
    set tracking [tracking [file join $spec tracking tt command.log]]
    set noise [noise [file join $spec noise tt run.log] char/extracted/noise.tcl]
    set psrr [psrr [file join $spec psrr tt run.log] char/extracted/psrr.tcl]
    foreach result [list {*}[compare $predicted $dc $sigmas] [line $predicted] $tc $sensitivity $tracking $noise $psrr] {
        lassign $result status text
        puts "$status  $text"
        if {$status ne "PASS"} {
            incr failed
        }
    }
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {second::main $argv} status]} {
        puts "FAIL  second: $status"
        exit 1
    }
    exit $status
}
