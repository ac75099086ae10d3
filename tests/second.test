package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] vref second.tcl]

# predictions at tt 27 C: VREF 0.46 V, supply 600 nA, sigma/mean 0.6 % at every corner
set second_predicted {
    tt {27 {vref 0.46 supply 6e-7 sigma_mean 0.006}}
    ss {27 {vref 0.51 supply 6e-7 sigma_mean 0.006}}
    ff {27 {vref 0.42 supply 6e-7 sigma_mean 0.006}}
}
set second_sigmas {tt 0.006 ss 0.006 ff 0.006}

proc second_statuses {dc {sigmas ""}} {
    global second_predicted second_sigmas
    if {$sigmas eq ""} {
        set sigmas $second_sigmas
    }
    lmap result [second::compare $second_predicted $dc $sigmas] {lindex $result 0}
}

test second-vref-1 {VREF 9.9 mV off passes and 10.1 mV off fails, above and below} -body {
    list [second_statuses {vref 0.4699 current 6e-7}] [second_statuses {vref 0.4701 current 6e-7}] \
        [second_statuses {vref 0.4501 current 6e-7}] [second_statuses {vref 0.4499 current 6e-7}]
} -result {{PASS PASS PASS PASS PASS} {FAIL PASS PASS PASS PASS} {PASS PASS PASS PASS PASS} {FAIL PASS PASS PASS PASS}}

test second-current-1 {a prediction 9.9 % off passes and 10.1 % off fails, high and low} -body {
    list [lindex [second_statuses [list vref 0.46 current [expr {6e-7 / 1.099}]]] 1] \
        [lindex [second_statuses [list vref 0.46 current [expr {6e-7 / 1.101}]]] 1] \
        [lindex [second_statuses [list vref 0.46 current [expr {6e-7 / 0.901}]]] 1] \
        [lindex [second_statuses [list vref 0.46 current [expr {6e-7 / 0.899}]]] 1]
} -result {PASS FAIL PASS FAIL}

test second-mismatch-1 {sigma ratios just inside and just outside 0.779 to 1.221} -body {
    list [second_statuses {vref 0.46 current 6e-7} {tt 0.00468 ss 0.00732 ff 0.006}] \
        [second_statuses {vref 0.46 current 6e-7} {tt 0.00467 ss 0.00733 ff 0.006}]
} -result {{PASS PASS PASS PASS PASS} {PASS PASS FAIL FAIL PASS}}

test second-mismatch-2 {a corner without its 40-sample sigma fails} -body {
    lindex [second::compare $second_predicted {vref 0.46 current 6e-7} {tt 0.006 ss 0.006}] end
} -result {FAIL {second:mismatch no sigma/mean of 40 samples at ff}}

test second-printed-1 {a run log prints each figure once} -body {
    set path [makeFile "vref = 4.65e-01\ncurrent = 5.68e-07\n" second_run.log]
    second::printed $path {vref current}
} -result {vref 4.65e-01 current 5.68e-07}

test second-printed-2 {a missing log, a figure printed twice, none or garbled all fail} -body {
    set results {}
    foreach text [list "vref = 0.46\nvref = 0.47\ncurrent = 1e-7\n" "current = 1e-7\n" "vref = 0.4x6\ncurrent = 1e-7\n"] {
        set path [makeFile $text second_bad.log]
        catch {second::printed $path {vref current}} message
        lappend results [string map [list $path PATH] $message]
    }
    catch {second::printed [file join [temporaryDirectory] none.log] {vref}} message
    lappend results [string match "no run log: *" $message]
} -result {{PATH prints vref 2 times, not once} {PATH prints vref 0 times, not once} {PATH prints vref = 0.4x6, not a number} 1}

test second-values-1 {the mismatch rows of values.csv, one per corner} -body {
    set path [makeFile "row,where,value,unit,netlist\ncurrent,tt temp=27,5.6e-07,A,schematic\nmismatch,\"tt, sigma/mean of 40 samples\",0.0068,,schematic\nmismatch,\"ff, sigma/mean of 40 samples\",0.0075,,schematic\n" second_values.csv]
    second::mismatch $path
} -result {tt 0.0068 ff 0.0075}

test second-values-2 {a missing table, another header or a garbled mismatch line fails} -body {
    set results {}
    foreach text [list "row,value\n" "row,where,value,unit,netlist\nmismatch,\"tt, sigma/mean of 40 samples\",x,,schematic\n" \
                      "row,where,value,unit,netlist\nmismatch,tt\n"] {
        set path [makeFile $text second_bad.csv]
        lappend results [catch {second::mismatch $path}]
    }
    lappend results [catch {second::mismatch [file join [temporaryDirectory] none.csv]}]
} -result {1 1 1 1}

test second-predictions-1 {a sizes file without predictions, or a missing one, fails} -body {
    set path [makeFile "set sizes {m1 1}" second_sizes.tcl]
    list [catch {second::predictions $path} one] [string map [list $path PATH] $one] \
        [catch {second::predicted {tt {27 {vref x}}} tt 27 vref} two] $two
} -result {1 {PATH sets no predictions} 1 {predicted vref at tt, 27 C is 'x'}}

# predicted lines: every point 0.2 %/V by the model and 0.25 by the
# operating points, but where CHANGES {corner celsius {line L line_op O}} says
proc second_lines {changes} {
    set predicted {}
    foreach corner {tt ss ff} {
        foreach celsius {-20 27 80} {
            dict set predicted $corner $celsius {line 0.2 line_op 0.25}
        }
    }
    foreach {corner celsius values} $changes {
        dict set predicted $corner $celsius $values
    }
    lindex [second::line $predicted] 0
}

test second-line-1 {the model at 0.601 and 1.399 of the operating points passes, 0.599 and 1.401 fail} -body {
    lmap ratio {0.601 1.399 0.599 1.401} {
        second_lines [list ff 80 [list line [expr {$ratio * 0.5}] line_op 0.5]]
    }
} -result {PASS PASS FAIL FAIL}

test second-line-2 {the point with the greatest line of the operating points is judged, whichever comes first} -body {
    list [second_lines {tt -20 {line 0.1 line_op 0.5} ff 80 {line 0.4 line_op 0.45}}] \
        [second_lines {tt -20 {line 0.4 line_op 0.45} ff 80 {line 0.1 line_op 0.5}}] \
        [lindex [second::line [dict create tt {-20 {line 0.2 line_op 0.25} 27 {line 0.2 line_op 0.25} 80 {line 0.2 line_op 0.25}} \
                                      ss {-20 {line 0.2 line_op 0.25} 27 {line 0.2 line_op 0.25} 80 {line 0.2 line_op 0.25}} \
                                      ff {-20 {line 0.2 line_op 0.25} 27 {line 0.2 line_op 0.25} 80 {line 0.1 line_op 0.5}}]] 1]
} -result {FAIL FAIL {second:line sizing 0.100 %/V (M3 and M5), operating points 0.500 %/V at ff, 80 C, ratio 0.20 (within 0.6 to 1.4)}}

test second-line-3 {a point without its line or with a garbled one fails} -body {
    list [catch {second_lines {ss 27 {line 0.2}}} one] $one [catch {second_lines {ss 27 {line 0.2 line_op 0.2x5}}} two] $two
} -result {1 {sizes hold no predicted line_op at ss, 27 C} 1 {predicted line_op at ss, 27 C is '0.2x5'}}

# A run log as the temperature or line bench prints it: the table of
# "print v(vref)" over SWEEP (temp or v) and then NAME = VALUE
proc second_log {file sweep xs ys name value} {
    set lines [list "                   DC transfer characteristic" \
                   [string repeat - 80] "Index   $sweep-sweep      v(vref)         " [string repeat - 80]]
    set index 0
    foreach x $xs y $ys {
        lappend lines [format "%d\t%.10e\t%.10e\t" $index $x $y]
        incr index
    }
    lappend lines "$name = $value"
    makeFile [join $lines \n] $file
}

proc second_temperatures {} {
    return {-20 -10 0 10 20 30 40 50 60 70 80}
}

# by hand: 0.400 V everywhere but 0.401 V at one point and 0.399 V at
# another, mean 0.400 V, so tc = 1e6 x 0.002 / (0.400 x 100) = 50 ppm/C
test second-tc-1 {the box TC worked by hand, the high point before or after the low one} -body {
    set first {0.400 0.400 0.400 0.400 0.400 0.401 0.400 0.400 0.400 0.400 0.399}
    set second {0.400 0.399 0.400 0.400 0.400 0.400 0.400 0.400 0.400 0.401 0.400}
    list [format %.6f [second::box_tc [second_temperatures] $first]] \
        [format %.6f [second::box_tc [second_temperatures] $second]] \
        [lindex [second::tc [second_log tc_hand.log temp [second_temperatures] $first tc 5.0000000000e+01]] 0]
} -result {50.000000 50.000000 PASS}

test second-tc-2 {a printed tc 0.02 % off the worked one fails, 0.005 % passes} -body {
    set values {0.400 0.400 0.400 0.400 0.400 0.401 0.400 0.400 0.400 0.400 0.399}
    list [lindex [second::tc [second_log tc_off.log temp [second_temperatures] $values tc 50.01]] 0] \
        [lindex [second::tc [second_log tc_near.log temp [second_temperatures] $values tc 50.0025]] 0]
} -result {FAIL PASS}

test second-tc-3 {ten points, a garbled row, no table or no file fail} -body {
    set values {0.400 0.400 0.400 0.400 0.400 0.401 0.400 0.400 0.400 0.400 0.399}
    set short [second_log tc_short.log temp [lrange [second_temperatures] 0 9] [lrange $values 0 9] tc 50]
    set text [tcltest::viewFile [second_log tc_garbled.log temp [second_temperatures] $values tc 50]]
    set garbled [makeFile [string map {"4.0100000000e-01" "4.01000x0000e-01"} $text] tc_garbled.log]
    set none [makeFile "tc = 50" tc_none.log]
    lmap path [list $short $garbled $none [file join [temporaryDirectory] tc_missing.log]] {
        expr {[catch {second::tc $path}] ? "error" : "read"}
    }
} -result {error error error error}

# by hand: VREF rises 1 mV from 1.08 to 1.32 V in a straight line, 0.4005 V
# at 1.2 V, so both the end points and the least-squares slope give
# 100 x 0.001 / (0.24 x 0.4005) = 1.0404 %/V
proc second_supplies {} {
    lmap step {0 1 2 3 4 5 6 7 8 9 10 11 12} {expr {1.08 + 0.02 * $step}}
}

proc second_line_values {} {
    lmap vdd [second_supplies] {expr {0.400 + 0.001 * ($vdd - 1.08) / 0.24}}
}

test second-sensitivity-1 {the slope of a straight line agrees with its end points} -body {
    set result [second::sensitivity [second_log line_hand.log v [second_supplies] [second_line_values] sensitivity 1.0404]]
    list [lindex $result 0] [regexp {slope of 13 points 1.0404 %/V} [lindex $result 1]]
} -result {PASS 1}

test second-sensitivity-2 {ratios of 0.81 and 1.19 pass, 0.79 and 1.21 fail} -body {
    lmap ratio {0.81 1.19 0.79 1.21} {
        set printed [expr {1.04037 / $ratio}]
        lindex [second::sensitivity [second_log line_$ratio.log v [second_supplies] [second_line_values] sensitivity $printed]] 0
    }
} -result {PASS PASS FAIL FAIL}

test second-sensitivity-3 {twelve points or a sweep over temperature fail} -body {
    list [catch {second::sensitivity [second_log line_short.log v [lrange [second_supplies] 0 11] [lrange [second_line_values] 0 11] sensitivity 1.04]}] \
        [catch {second::sensitivity [second_log line_temp.log temp [second_supplies] [second_line_values] sensitivity 1.04]}]
} -result {1 1}

# the tracking command's log, worked by hand as in tests/tracking.test
proc second_tracking {file slope {skip {}}} {
    set lines {}
    foreach {name value} [list vth0_ss 0.537 vref_ss 0.506 vth0_ff 0.446 vref_ff 0.413 slope $slope] {
        if {$name ne $skip} {
            lappend lines "$name = $value"
        }
    }
    makeFile [join $lines \n] $file
}

test second-tracking-1 {a printed slope of 1.02198 matches the hand figure, 1.0240 (0.2 % off) fails} -body {
    list [lindex [second::tracking [second_tracking tracking_hand.log 1.02198]] 0] \
        [lindex [second::tracking [second_tracking tracking_off.log 1.0240]] 0]
} -result {PASS FAIL}

test second-tracking-2 {a log without vref_ff fails} -body {
    second::tracking [second_tracking tracking_short.log 1.02198 vref_ff]
} -returnCodes error -match glob -result {*prints vref_ff 0 times, not once}

# results files and bench logs for the noise and psrr comparisons
proc second_result {file name key value} {
    makeFile "set $name \{\n    $key $value\n\}" $file
}

test second-noise-1 {a bench vrms 1.9 % over or under the integral passes, 2.1 % fails} -body {
    set results [second_result noise_results.tcl noise integral 3.0e-05]
    lmap share {1.019 0.981 1.021 0.979} {
        lindex [second::noise [makeFile "vrms = [expr {3.0e-05 * $share}]" noise_$share.log] $results] 0
    }
} -result {PASS PASS FAIL FAIL}

test second-noise-2 {a results file without the integral fails} -body {
    second::noise [makeFile "vrms = 3e-05" noise_plain.log] [second_result noise_other.tcl noise total 3e-05]
} -returnCodes error -match glob -result {*holds no integral*}

test second-psrr-1 {db_1k 2.9 dB above or below the transient passes, 3.1 dB fails} -body {
    set results [second_result psrr_results.tcl psrr db_1k -56.0]
    lmap shift {2.9 -2.9 3.1 -3.1} {
        lindex [second::psrr [makeFile "db_1k = [expr {-56.0 + $shift}]" psrr_$shift.log] $results] 0
    }
} -result {PASS PASS FAIL FAIL}

test second-psrr-2 {a missing results file fails} -body {
    second::psrr [makeFile "db_1k = -56" psrr_plain.log] [file join [temporaryDirectory] psrr_none.tcl]
} -returnCodes error -match glob -result {no results file: *}

cleanupTests
