package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] vref kick.tcl]

# operating points of the cases: x 0.46 V, a1o 0.55 V, vref 0.46 V
set kick_operating {x 0.46 a1o 0.55 vref 0.46}
set kick_log "v(vref) = 4.6e-01\nv(xdut.x) = 4.6e-01\nv(xdut.a1o) = 5.5e-01\n@n.xdut.xmn2.nsg13_lv_nmos\[gm\] = 1.6e-06\n"

# A trace written as wrdata does, every 1 us to the run's end, each node at
# its operating point but where CHANGES {node {time value ...}} says
proc kick_trace {name changes {stop 310e-6}} {
    global kick_operating
    set lines [list "time v(vref) v(xdut.x) v(xdut.a1o)"]
    for {set step 0} {$step * 1e-6 <= $stop * (1 + 1e-9)} {incr step} {
        set time [expr {$step * 1e-6}]
        set row [list [format %.6e $time]]
        foreach node {vref x a1o} {
            set value [dict get $kick_operating $node]
            if {[dict exists $changes $node]} {
                foreach {at changed} [dict get $changes $node] {
                    if {abs($at - $time) < 1e-9} {
                        set value $changed
                    }
                }
            }
            lappend row [format %.9e $value]
        }
        lappend lines [join $row " "]
    }
    makeFile [join $lines \n] $name
}

proc kick_results {changes} {
    global kick_log
    set trace [kick::read_trace [kick_trace judged.txt $changes]]
    lmap result [kick::judge [kick::operating $kick_log] $trace] {
        lassign $result node peak time settled
        list $node [format %.1f [expr {1e6 * $time}]] $settled
    }
}

test kick-judge-1 {a flat trace settles at once} -body {
    kick_results {}
} -result {{x 0.0 1} {a1o 0.0 1} {vref 0.0 1}}

test kick-judge-2 {x 0.099 % off at 110 us after the pulse is inside the band, 0.101 % is outside} -body {
    list [kick_results [list x [list 120e-6 [expr {0.46 * 1.00099}]]]] \
        [kick_results [list x [list 120e-6 [expr {0.46 * 1.00101}]]]]
} -result {{{x 0.0 1} {a1o 0.0 1} {vref 0.0 1}} {{x 110.0 0} {a1o 0.0 1} {vref 0.0 1}}}

test kick-judge-3 {A1's output outside the band at 99 us passes, at 101 us fails, high or low} -body {
    list [kick_results {a1o {109e-6 0.56}}] [kick_results {a1o {111e-6 0.54}}]
} -result {{{x 0.0 1} {a1o 99.0 1} {vref 0.0 1}} {{x 0.0 1} {a1o 101.0 0} {vref 0.0 1}}}

test kick-judge-4 {VREF still 0.11 % low at the end of the run fails} -body {
    kick_results [list vref [list 310e-6 [expr {0.46 * 0.9989}]]]
} -result {{x 0.0 1} {a1o 0.0 1} {vref 300.0 0}}

test kick-judge-5 {an excursion before the pulse does not count} -body {
    kick_results {x {5e-6 0.6}}
} -result {{x 0.0 1} {a1o 0.0 1} {vref 0.0 1}}

test kick-judge-6 {the peak keeps its sign, the larger of unequal swings in either order} -body {
    global kick_log
    set peaks {}
    foreach changes {{x {20e-6 0.47 30e-6 0.455}} {x {20e-6 0.455 30e-6 0.47}} {x {20e-6 0.45 30e-6 0.465}}} {
        set trace [kick::read_trace [kick_trace peak.txt $changes]]
        lappend peaks [format %.1f [expr {1e3 * [lindex [kick::judge [kick::operating $kick_log] $trace] 0 1]}]]
    }
    set peaks
} -result {10.0 10.0 -10.0}

# rise of x at 11 us, inside the pulse, as a share of 2 nA / 1.6 uS = 1.25 mV
proc kick_second {share} {
    global kick_log
    set trace [kick::read_trace [kick_trace second.txt [list x [list 11e-6 [expr {0.46 + $share * 1.25e-3}]]]]]
    lassign [kick::second [kick::operating $kick_log] $trace] rise expected ratio passed
    list [format %.3f $ratio] $passed
}

test kick-second-1 {a rise of 0.601 and 1.399 of 2 nA / gm passes, 0.599 and 1.401 fail} -body {
    lmap share {0.601 1.399 0.599 1.401} {kick_second $share}
} -result {{0.601 1} {1.399 1} {0.599 0} {1.401 0}}

test kick-second-2 {x falling under the pulse, as with the current's sense swapped, fails} -body {
    kick_second -1.0
} -result {0.000 0}

test kick-second-3 {a rise after the pulse does not count} -body {
    global kick_log
    set trace [kick::read_trace [kick_trace late.txt {x {13e-6 0.46125}}]]
    lrange [kick::second [kick::operating $kick_log] $trace] 2 3
} -result {0.0 0}

test kick-read-1 {a trace cut short of the run's end fails} -body {
    kick::read_trace [kick_trace short.txt {} 250e-6]
} -returnCodes error -result {the transient stops at 2.500000e-04 s, short of 310e-6 s}

test kick-read-2 {a missing trace fails} -body {
    kick::read_trace [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no ngspice output: *none.txt}

test kick-read-3 {a garbled line, a missing column and a nan fail} -body {
    set results {}
    foreach {name text} {
        garbled.txt "time v(vref) v(xdut.x) v(xdut.a1o)\n0 0.46 0.46 0.55\n1e-6 0.46 0.4x6 0.55\n"
        columns.txt "time v(vref) v(xdut.x)\n0 0.46 0.46\n"
        nan.txt "time v(vref) v(xdut.x) v(xdut.a1o)\n0 0.46 nan 0.55\n"
    } {
        set path [makeFile $text $name]
        catch {kick::read_trace $path} message
        lappend results [string map [list $path PATH] $message]
    }
    set results
} -result {{PATH:3: "0.4x6" is not a number} {no column v(xdut.a1o) among "time v(vref) v(xdut.x)"} {PATH:2: "nan" is not a number}}

test kick-read-4 {an operating point or gm missing or garbled fails} -body {
    list [catch {kick::operating "v(vref) = 0.46\nv(xdut.x) = 0.46\n"} one] $one \
        [catch {kick::operating "v(vref) = 0.46\nv(xdut.x) = 0.4x6\nv(xdut.a1o) = 0.55\n"} two] $two \
        [catch {kick::operating "v(vref) = 0.46\nv(xdut.x) = 0.46\nv(xdut.a1o) = 0.55\n"} three] $three \
        [catch {kick::operating "v(vref) = 0.46\nv(xdut.x) = 0.46\nv(xdut.a1o) = 0.55\n@n.xdut.xmn2.nsg13_lv_nmos\[gm\] = 0\n"} four] $four
} -result {1 {the run printed no operating v(xdut.a1o)} 1 {the run printed no operating v(xdut.x)} 1 {the run printed no gm of MN2} 1 {the run printed no gm of MN2}}

cleanupTests
