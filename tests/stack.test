package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ngspice_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spill {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# a plain decimal number, never nan, inf or hex
proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# the one value printed as NAME = NUMBER (ngspice) or NAME=NUMBER (signoff sim)
proc printed_figure {text name} {
    set pattern [format {(?:^|[^\w.])%s[ \t]*=[ \t]*([^\s,]*)} $name]
    set values {}
    foreach {match value} [regexp -all -inline -line $pattern $text] {
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "$name is not printed"
    }
    if {[llength $values] > 1} {
        error "$name is printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![is_number $value]} {
        error "$name is printed as \"$value\""
    }
    return $value
}

# r_stack and r_unit, each positive and finite
proc stack_figures {text} {
    set figures {}
    foreach name {r_stack r_unit} {
        set value [printed_figure $text $name]
        if {!($value > 0 && $value < Inf)} {
            error "$name is $value"
        }
        lappend figures $value
    }
    return $figures
}

proc within_percent {measured predicted limit} {
    foreach value [list $measured $predicted $limit] {
        if {![is_number $value]} {
            error "\"$value\" is not a number"
        }
    }
    if {!($predicted > 0)} {
        error "the prediction is $predicted"
    }
    expr {abs($measured / $predicted - 1) * 100 <= $limit}
}

proc signoff_sim {bench corner} {
    global root
    set here [pwd]
    cd $root
    try {
        return [exec signoff sim signoff/prims.toml $bench --corner $corner 2>@1]
    } finally {
        cd $here
    }
}

# One signoff run at tt serves both tests that read it.
proc tt_figures {} {
    global tt_log
    if {![info exists tt_log]} {
        set tt_log [signoff_sim stack_r tt]
    }
    stack_figures $tt_log
}

# the bench deck run by ngspice at tt on stand-in cells from tests/cases
proc stack_bench_on {case} {
    global root ngspice_dir
    set dir [makeDirectory $case]
    file copy -force [file join $ngspice_dir .spiceinit] $dir
    set bench [split [slurp [file join $root benches stack_r.sp]] \n]
    set deck [spill [file join $dir run.sp] [join [list "* stack_r bench on $case" \
        ".lib [file join $ngspice_dir models cornerMOSlv.lib] mos_tt" \
        ".include [file join $root tests cases $case.sp]" {*}[lrange $bench 1 end]] \n]]
    set here [pwd]
    cd $dir
    try {
        return [exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$dir ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
}

set stack_sim_text {stack_r tt: r_stack=3.5899e+05, r_unit=22440, stack_ratio=0.99983
Not a sign-off. Extracted netlists; runs in build/signoff/prims.sim.stack_r/spec}

set stack_log_text {No. of Data Rows : 1
r_stack = 3.5898504086e+05
r_unit = 2.2440434992e+04
stack_ratio = 9.9982754620e-01}

# printed figures
test stack-figure-1 {the figures from signoff sim and from an ngspice log} -body {
    list [stack_figures $stack_sim_text] [stack_figures $stack_log_text]
} -result {{3.5899e+05 22440} {3.5898504086e+05 2.2440434992e+04}}

test stack-figure-2 {a figure that is not printed} -body {
    list [catch {stack_figures [string map {r_unit xr_unit} $stack_sim_text]} message] $message \
        [catch {stack_figures [string map {r_stack=3.5899e+05, {}} $stack_sim_text]} message] $message
} -result {1 {r_unit is not printed} 1 {r_stack is not printed}}

test stack-figure-3 {a figure printed twice} -body {
    list [catch {stack_figures "$stack_sim_text\nr_stack = 3.5899e+05"} message] $message \
        [catch {stack_figures "$stack_log_text\nr_unit = 2.2440434992e+04"} message] $message
} -result {1 {r_stack is printed 2 times} 1 {r_unit is printed 2 times}}

test stack-figure-4 {a garbled figure} -body {
    set seen {}
    foreach value {nan 1.2x3 {} inf 2.2e 0x10 failed} {
        lappend seen [catch {stack_figures "r_stack = 3.5899e+05\nr_unit = $value"}]
    }
    set seen
} -result {1 1 1 1 1 1 1}

test stack-figure-5 {a resistance that is zero, negative or overflows} -body {
    set seen {}
    foreach value {0 0.0 -22440 -3.5899e+05 1e999} {
        lappend seen [catch {stack_figures "r_stack = $value\nr_unit = 22440"} message] $message
    }
    set seen
} -result {1 {r_stack is 0} 1 {r_stack is 0.0} 1 {r_stack is -22440} 1 {r_stack is -3.5899e+05} 1 {r_stack is 1e999}}

test stack-figure-6 {no output at all} -body {
    list [catch {stack_figures ""} message] $message \
        [catch {stack_figures "Not a sign-off. Extracted netlists"}]
} -result {1 {r_stack is not printed} 1}

test stack-run-1 {signoff sim of a bench that is not configured is an error} -body {
    signoff_sim no_such_bench tt
} -returnCodes error -match glob -result {*SIGNOFF ERROR*}

test stack-run-2 {ngspice on a stand-in file that is missing is an error} -body {
    stack_figures [stack_bench_on stack_missing]
} -returnCodes error -match glob -result {*Could not find include file*stack_missing.sp*}

# five-percent band
test stack-band-1 {5.1 % off fails on either side, 4.9 % off passes} -body {
    set predicted [expr {16 * 22440.0}]
    list [within_percent [expr {$predicted * 1.051}] $predicted 5] \
        [within_percent [expr {$predicted * 0.949}] $predicted 5] \
        [within_percent [expr {$predicted * 1.049}] $predicted 5] \
        [within_percent [expr {$predicted * 0.951}] $predicted 5]
} -result {0 0 1 1}

test stack-band-2 {a prediction that is zero or negative is an error} -body {
    list [catch {within_percent 359000 0 5} message] $message \
        [catch {within_percent 359000 0.0 5}] \
        [catch {within_percent -359000 -359040 5} message] $message
} -result {1 {the prediction is 0} 1 1 {the prediction is -359040}}

test stack-band-3 {an argument that is not a number is an error} -body {
    list [catch {within_percent nan 359040 5} message] $message \
        [catch {within_percent 359000 {} 5}] [catch {within_percent 359000 359040 five}]
} -result {1 {"nan" is not a number} 1 1}

# bench on a stand-in stack of 15 units
test stack-case-1 {the bench reads 15/16 for a stack with one unit left out} -body {
    set log [stack_bench_on stack_15]
    lassign [stack_figures $log] r_stack r_unit
    list [regexp -nocase -line {^\s*(error|warning)} $log] \
        [format %.2f [printed_figure $log stack_ratio]] \
        [within_percent $r_stack [expr {16 * $r_unit}] 5] \
        [within_percent $r_stack [expr {15 * $r_unit}] 0.1]
} -result {0 0.94 0 1}

# the extracted cells at tt
test stack-hand-1 {r_unit at tt lies between 10 and 60 kOhm} -body {
    lassign [tt_figures] r_stack r_unit
    puts "stack_r tt: r_unit = $r_unit Ohm"
    expr {$r_unit >= 10e3 && $r_unit <= 60e3}
} -result 1

test stack-ratio-1 {r_stack at tt is within 5 % of 16 r_unit} -body {
    lassign [tt_figures] r_stack r_unit
    set ratio [expr {$r_stack / (16 * $r_unit)}]
    puts [format "stack_r tt: r_stack = %s Ohm, 16 r_unit = %.5g Ohm, ratio %.5f" \
        $r_stack [expr {16 * $r_unit}] $ratio]
    within_percent $r_stack [expr {16 * $r_unit}] 5
} -result 1

cleanupTests
