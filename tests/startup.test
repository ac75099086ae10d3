package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] char startup.tcl]

namespace eval startup_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The start-up bench on a stand-in DUT from tests/cases, at tt, 27 C: the
# bench as committed, its title line replaced by the models and the DUT,
# its nodesets left out because the stand-in has none of the inner nets.
# Returns the run's log; a failed run is an error.
proc startup_test::run {name dut parameters} {
    variable root
    set bench [split [char::slurp [file join $root benches startup.sp]] \n]
    set body [lsearch -all -inline -not -regexp [lrange $bench 1 end] {^\.nodeset }]
    set deck [list "startup test $name" ".lib cornerMOSlv.lib mos_tt" ".temp 27" \
                  ".param vdd=1.2 $parameters" ".include [file join $root tests cases $dut]" {*}$body]
    return [char::run [file join [tcltest::temporaryDirectory] startup_$name] startup [join $deck \n]]
}

proc startup_test::figure {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> value]} {
        error "no $name printed"
    }
    return $value
}

# final_error and settle_time printed by the bench
proc startup_test::figures {name parameters} {
    set log [run $name startup_dut.spice $parameters]
    return [list [format %.4g [figure $log final_error]] [format %.4g [figure $log settle_time]]]
}

test startup-bench-1 {working VREF of 0.2999 V reads final_error 1, 0.3001 V the real error} -body {
    list [lindex [startup_test::figures low_vref "working=0.2999 drawn=0.5u late=100u"] 0] \
        [lindex [startup_test::figures high_vref "working=0.3001 drawn=0.5u late=100u"] 0]
} -result {1 0.5328}

test startup-bench-2 {a working supply of 0.0999 uA reads final_error 1, 0.1001 uA the real error} -body {
    list [lindex [startup_test::figures low_supply "working=0.46 drawn=0.0999u late=100u"] 0] \
        [lindex [startup_test::figures high_supply "working=0.46 drawn=0.1001u late=100u"] 0]
} -result {1 0}

test startup-bench-3 {VREF inside 1 % from 499 us and from 501 us after the ramp} -body {
    list [lindex [startup_test::figures early "working=0.46 drawn=0.5u late=500u"] 1] \
        [lindex [startup_test::figures late "working=0.46 drawn=0.5u late=502u"] 1]
} -result {0.000499 0.000501}

test startup-bench-4 {a transient cut short at 600 us stops the run} -body {
    startup_test::run cut startup_dut_cut.spice ""
} -returnCodes error -match glob -result {*}

test startup-bench-5 {the cut-short run says where it stopped} -body {
    catch {startup_test::run cut_log startup_dut_cut.spice ""}
    set log [char::slurp [file join [temporaryDirectory] startup_cut_log startup.txt]]
    regexp -line {^startup: the transient stops at 0.0006 s, short of 1 ms$} $log
} -result 1

test startup-bench-6 {a DUT whose run prints no figures is an error} -body {
    startup_test::figure "" final_error
} -returnCodes error -result {no final_error printed}

# judgement of char/startup.tcl
test startup-judge-1 {final_error 0.0099 passes, 0.0101 fails} -body {
    list [startup::judge ramp {ss -20 1.08 1e-6} {final_error 0.0099 settle_time 1e-4}] \
        [startup::judge ramp {ss -20 1.08 1e-6} {final_error 0.0101 settle_time 1e-4}]
} -result {{} {{ramp ss -20 1.08 1e-6: final_error 0.0101 over 0.01}}}

test startup-judge-2 {a settle time of 499 us passes, 501 us fails} -body {
    list [startup::judge stopped {ff -20 1.2} {final_error 0 settle_time 499e-6}] \
        [startup::judge stopped {ff -20 1.2} {final_error 0 settle_time 501e-6}]
} -result {{} {{stopped ff -20 1.2: settle_time 0.000501 s over 0.0005 s}}}

test startup-judge-3 {a pull-down off-current of 0.49 % of I_P passes, 0.51 % fails} -body {
    list [startup::judge working {ff 80 1.32} {pulldown 0.245e-9 pullup 30e-9 current 50e-9}] \
        [startup::judge working {ff 80 1.32} {pulldown 0.255e-9 pullup 30e-9 current 50e-9}]
} -result {{} {{working ff 80 1.32: the pull-down leaks 0.51 % of I_P, over 0.5 %}}}

test startup-judge-4 {a pull-up of 0.99 of one leg passes, 1.01 fails} -body {
    list [startup::judge working {ff 80 1.32} {pulldown 0 pullup 49.5e-9 current 50e-9}] \
        [startup::judge working {ff 80 1.32} {pulldown 0 pullup 50.5e-9 current 50e-9}]
} -result {{} {{working ff 80 1.32: the pull-up draws 50.5 nA, over one leg's 50 nA}}}

test startup-judge-5 {a missing or garbled figure is an error} -body {
    list [catch {startup::judge ramp {tt 27 1.2 1e-6} {final_error 0.001}} one] $one \
        [catch {startup::judge working {tt 27 1.2} {pulldown x pullup 1e-9 current 5e-8}} two] $two
} -result {1 {ramp tt 27 1.2 1e-6 has no settle_time} 1 {working tt 27 1.2 has no pulldown}}

test startup-judge-6 {a nan figure is never a pass} -body {
    startup::judge ramp {tt 27 1.2 1e-6} {final_error nan settle_time 1e-4}
} -returnCodes error -result {ramp tt 27 1.2 1e-6 has no final_error}

cleanupTests
