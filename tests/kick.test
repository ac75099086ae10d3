package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] vref kick.tcl]

# a trace of TIME VALUE pairs from 0 to the run's end in steps of 10 us
proc kick_trace {name values} {
    set lines {}
    set time 0.0
    foreach value $values {
        lappend lines [format "%.6e %.6e" $time $value]
        set time [expr {$time + 10e-6}]
    }
    makeFile [join $lines \n] $name
}

set kick_flat [lrepeat 21 0.46]

test kick-judge-1 {a settled trace, 0.99 % off at the end, is within 1 %} -body {
    set values [lreplace $kick_flat end end [expr {0.46 * 1.0099}]]
    lassign [kick::read_run "v(vref) = 0.46" [kick_trace settled.txt $values]] operating points
    lassign [kick::judge $operating $points] worst
    expr {$worst <= $kick::band}
} -result 1

test kick-judge-2 {1.01 % high or low at the end is outside} -body {
    set found {}
    foreach factor {1.0101 0.9899} {
        set values [lreplace $kick_flat end end [expr {0.46 * $factor}]]
        lassign [kick::read_run "v(vref) = 0.46" [kick_trace off.txt $values]] operating points
        lappend found [expr {[lindex [kick::judge $operating $points] 0] > $kick::band}]
    }
    set found
} -result {1 1}

test kick-judge-3 {an excursion before the last 50 us does not count} -body {
    set values [lreplace $kick_flat 5 5 0.60]
    lassign [kick::read_run "v(vref) = 0.46" [kick_trace early.txt $values]] operating points
    lindex [kick::judge $operating $points] 0
} -result 0.0

test kick-judge-4 {a trace cut short of the run's end fails} -body {
    lassign [kick::read_run "v(vref) = 0.46" [kick_trace short.txt [lrange $kick_flat 0 15]]] operating points
    kick::judge $operating $points
} -returnCodes error -match glob -result {the transient stops at 1.5*e-04 s, short of 200e-6 s}

test kick-read-1 {no operating VREF, no trace or a garbled line fails} -body {
    set results {}
    lappend results [catch {kick::read_run "vref gone" [kick_trace ok.txt $kick_flat]} message] $message
    lappend results [catch {kick::read_run "v(vref) = 0.46" [file join [temporaryDirectory] none.txt]}]
    set path [makeFile "0.0 0.46\n1e-5 0.4x6\n" garbled.txt]
    lappend results [catch {kick::read_run "v(vref) = 0.46" $path} message] [string map [list $path PATH] $message]
} -result {1 {the run printed no operating VREF} 1 1 {PATH:2: cannot read '1e-5 0.4x6'}}

cleanupTests
