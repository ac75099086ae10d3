# Start-up of the reference at the sign-off points and beyond: supply
# crossings, a slow ramp, the stopped state with VDD present, and the
# start-up path's working-state figures. Run by hand, outside make char
# and CI:
#   tclsh char/startup.tcl        writes char/results/startup.tcl
#   tclsh char/startup.tcl plot   VREF and the supply current at the slowest sign-off point

set startup_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $startup_root char spice.tcl]
source [file join $startup_root vref netlist.tcl]

namespace eval startup {
    variable root $::startup_root

    # ramp cases: corner, celsius, supply, ramp time
    variable ramps {
        {ss -20 1.08 1e-6} {ss -20 1.32 1e-6} {ff 80 1.08 1e-6} {ff 80 1.32 1e-6}
        {ss -20 1.08 100e-6} {ss -20 1.32 100e-6} {ff 80 1.08 100e-6} {ff 80 1.32 100e-6}
    }

    # stopped state: pg held at VDD by .ic, released at 0
    variable stopped {{ff -20 1.2} {tt 27 1.2}}

    # working-state figures of the start-up path
    variable working {
        {tt -20 1.2} {tt 27 1.2} {tt 80 1.2} {ss -20 1.2} {ss 27 1.2} {ss 80 1.2}
        {ff -20 1.2} {ff 27 1.2} {ff 80 1.2} {ss -20 1.08} {ff 80 1.32}
    }

    # the specification's start-up rows, the sizing's bound on the
    # pull-down's off-current (share of I_P), and the pull-up at most one
    # leg, I_P
    variable error_limit 0.01
    variable deadline 500e-6
    variable pulldown_limit 0.005

    # the 1 us ramp at the sign-off points, for the table and the plot
    variable signoff {
        {tt -20 1.2} {tt 27 1.2} {tt 80 1.2} {ss -20 1.2} {ss 27 1.2} {ss 80 1.2}
        {ff -20 1.2} {ff 27 1.2} {ff 80 1.2}
    }
}

proc startup::head {point netlist} {
    lassign $point corner celsius vdd
    return [list "startup: $point" ".lib cornerMOSlv.lib mos_$corner" ".lib cornerCAP.lib cap_typ" \
                ".include $netlist" ".param vdd=$vdd" ".temp $celsius"]
}

# The bench of the startup rows with another ramp, or none (0: VDD
# present from the start and pg held at VDD until the transient starts)
proc startup::deck {point netlist ramp {extra_control {}}} {
    variable root
    set lines [lrange [split [char::slurp [file join $root benches startup.sp]] \n] 1 end]
    set text [join $lines \n]
    set changes [list "pwl(0 0 1u {vdd})" [expr {$ramp > 0 ? "pwl(0 0 ${ramp} {vdd})" : ""}] \
                     "let after = time gt 1u" "let after = time gt $ramp" \
                     "if last gt 1u" "if last gt $ramp" \
                     "let settle_time = last - 1u" "let settle_time = last - $ramp"]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "the startup bench holds no \"$from\""
        }
        set text [string map [list $from $to] $text]
    }
    if {[llength $extra_control]} {
        if {[string first "\n.endc" $text] < 0} {
            error "the startup bench has no .endc"
        }
        set text [string map [list "\n.endc" "\n[join $extra_control \n]\n.endc"] $text]
    }
    set extra {}
    if {$ramp == 0} {
        lappend extra ".ic v(xdut.pg)=[lindex $point 2]"
    }
    return [join [list {*}[head $point $netlist] {*}$extra $text] \n]
}

# the working state's start-up figures: su, the pull-down's current, the
# pull-up's and I_P (M2)
proc startup::op_deck {point netlist} {
    set nodesets [regexp -all -inline -line {^\.nodeset .*$} [char::slurp [file join $startup::root benches dc.sp]]]
    return [join [list {*}[head $point $netlist] "vdd vdd 0 {vdd}" "xdut vdd 0 vref vref" \
        "xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1" {*}$nodesets \
        ".control" "set num_threads=1" "op" \
        "print v(vref) v(xdut.su) v(xdut.pg)" \
        "print @n.xdut.xmsp_1.nsg13_lv_nmos\[ids\] @n.xdut.xmsd1.nsg13_lv_pmos\[ids\] @n.xdut.xm2_1.nsg13_lv_nmos\[ids\]" \
        ".endc" ".end"] \n]
}

proc startup::printed {log name} {
    set pattern "^[string map {( \\( ) \\) [ \\[ ] \\] . \\.} $name]\\s*=\\s*(\\S+)\\s*$"
    if {![regexp -line $pattern $log -> value] || ![string is double -strict $value]} {
        error "the run printed no $name"
    }
    return $value
}

proc startup::number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
                  && ![string match -nocase *inf* $value]}]
}

# Misses of one case: KIND ramp or stopped judges final_error and
# settle_time, working the pull-down's share of I_P and the pull-up
# against one leg (I_P)
proc startup::judge {kind case figures} {
    variable error_limit
    variable deadline
    variable pulldown_limit
    set misses {}
    if {$kind in {ramp stopped}} {
        foreach key {final_error settle_time} {
            if {![dict exists $figures $key] || ![number [dict get $figures $key]]} {
                error "$kind $case has no $key"
            }
        }
        if {!([dict get $figures final_error] <= $error_limit)} {
            lappend misses "$kind $case: final_error [format %.3g [dict get $figures final_error]] over $error_limit"
        }
        if {!([dict get $figures settle_time] <= $deadline)} {
            lappend misses "$kind $case: settle_time [format %.3g [dict get $figures settle_time]] s over [format %g $deadline] s"
        }
        return $misses
    }
    foreach key {pulldown pullup current} {
        if {![dict exists $figures $key] || ![number [dict get $figures $key]]} {
            error "working $case has no $key"
        }
    }
    set current [dict get $figures current]
    if {!($current > 0)} {
        error "working $case carries no current"
    }
    if {!([dict get $figures pulldown] <= $pulldown_limit * $current)} {
        lappend misses "working $case: the pull-down leaks [format %.3g [expr {100 * [dict get $figures pulldown] / $current}]] % of I_P, over [expr {100 * $pulldown_limit}] %"
    }
    if {!([dict get $figures pullup] <= $current)} {
        lappend misses "working $case: the pull-up draws [format %.3g [expr {1e9 * [dict get $figures pullup]}]] nA, over one leg's [format %.3g [expr {1e9 * $current}]] nA"
    }
    return $misses
}

proc startup::main {} {
    variable root
    variable ramps
    variable stopped
    variable working
    variable signoff
    set folder [char::folder startup]
    file mkdir $folder
    set sizes [vref::read_sizes [file join $root vref sizes.tcl]]
    set netlist [char::spill [file join $folder vref.spice] [vref::netlist_text $sizes joined]]

    set jobs {}
    set trace [list "set wr_singlescale" "set wr_vecnames" "let supply = abs(i(vdd))" "wrdata trace.txt v(vref) supply"]
    foreach point $signoff {
        set case [list {*}$point 1e-6]
        lappend jobs [list [list signoff {*}$case] [file join $folder signoff_[join $case _]] [deck $point $netlist 1e-6 $trace]]
    }
    foreach case $ramps {
        lassign $case corner celsius vdd ramp
        set point [list $corner $celsius $vdd]
        lappend jobs [list [list ramp {*}$case] [file join $folder ramp_[join $case _]] [deck $point $netlist $ramp]]
    }
    foreach point $stopped {
        lappend jobs [list [list stopped {*}$point] [file join $folder stopped_[join $point _]] [deck $point $netlist 0]]
    }
    foreach point $working {
        lappend jobs [list [list working {*}$point] [file join $folder working_[join $point _]] [op_deck $point $netlist]]
    }
    set logs [char::run_all $jobs]

    set results [dict create]
    set misses {}
    dict for {name log} $logs {
        set kind [lindex $name 0]
        set case [lrange $name 1 end]
        if {$kind in {signoff ramp stopped}} {
            set figures [dict create final_error [printed $log final_error] settle_time [printed $log settle_time]]
            set judged [expr {$kind eq "stopped" ? "stopped" : "ramp"}]
        } else {
            set current [printed $log @n.xdut.xm2_1.nsg13_lv_nmos\[ids\]]
            set pull [printed $log @n.xdut.xmsp_1.nsg13_lv_nmos\[ids\]]
            set figures [dict create vref [printed $log v(vref)] su [printed $log v(xdut.su)] \
                             pulldown $pull pullup [expr {abs([printed $log @n.xdut.xmsd1.nsg13_lv_pmos\[ids\]])}] \
                             current $current]
            set judged working
        }
        lappend misses {*}[judge $judged $case $figures]
        puts "startup: $kind $case: [dict map {key value} $figures {format %.4g $value}]"
        dict set results $kind $case $figures
    }
    set slowest {}
    dict for {case figures} [dict get $results signoff] {
        if {$slowest eq "" || [dict get $figures settle_time] > [dict get $results signoff $slowest settle_time]} {
            set slowest $case
        }
    }
    set values [dict map {kind cases} $results {
        dict map {case figures} $cases {dict map {key value} $figures {format %.4g $value}}
    }]
    dict set values slowest $slowest
    dict set values misses $misses
    char::write_sections startup char/startup.tcl "run by hand" $values [dict keys $results]
    foreach miss $misses {
        puts "startup miss: $miss"
    }
    return [expr {[llength $misses] ? 1 : 0}]
}

proc startup::plot {} {
    variable root
    source [file join $root char results startup.tcl]
    set case [dict get $startup slowest]
    set table [file join [char::folder startup] signoff_[join $case _] trace.txt]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python [file join $root char plot.py] startup $table [file join $root doc pictures startup.png] \
        "Start-up at [lindex $case 0], [lindex $case 1] C, [lindex $case 2] V, 1 us ramp, char/startup.tcl" >@ stdout 2>@ stderr
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq "plot"} {
        startup::plot
        exit 0
    }
    if {[catch {startup::main} status]} {
        puts "startup: cannot judge: $status"
        exit 2
    }
    exit $status
}
