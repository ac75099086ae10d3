# VREF over VDD at 1 kHz from a transient with a small ripple on VDD, the
# second number of the psrr bench's ac figure, at tt, 27 C
#   tclsh char/psrr.tcl      writes char/results/psrr.tcl

set psrr_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $psrr_root char spice.tcl]
source [file join $psrr_root vref netlist.tcl]

namespace eval psrr {
    variable root $::psrr_root
    variable ripple 0.01
    variable frequency 1e3

    # the last three periods of a 5 ms run, after the first two settle
    variable window {2e-3 5e-3}
    variable step 5e-6
}

proc psrr::deck {netlist} {
    variable root
    variable ripple
    variable frequency
    variable window
    variable step
    set nodesets [regexp -all -inline -line {^\.nodeset .*$} [char::slurp [file join $root benches dc.sp]]]
    return [join [list "psrr: a 1 kHz ripple on VDD" ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" \
        ".include $netlist" ".param vdd=1.2" ".temp 27" \
        "xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1" \
        "vdd vdd 0 dc {vdd} sin({vdd} $ripple $frequency)" "xdut vdd 0 vref vref" {*}$nodesets \
        ".control" "set num_threads=1" "tran $step [lindex $window 1] 0 $step" \
        "set wr_singlescale" "set wr_vecnames" "wrdata trace.txt v(vref) v(vdd)" ".endc" ".end"] \n]
}

# Amplitude of the FREQUENCY component of VALUES over TIMES inside WINDOW,
# by projection on sine and cosine with the trapezoid rule, after the mean
proc psrr::amplitude {times values frequency window} {
    lassign $window start stop
    set omega [expr {2 * acos(-1) * $frequency}]

    # the mean first, so that the DC level does not leak into the
    # projection where the window misses a whole period by a step
    set inside {}
    foreach time $times value $values {
        if {$time >= $start - 1e-12 && $time <= $stop + 1e-12} {
            lappend inside $value
        }
    }
    if {[llength $inside] < 3} {
        error "the window holds [llength $inside] samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$inside] / double([llength $inside])}]
    set sine 0.0
    set cosine 0.0
    set span 0.0
    set previous {}
    foreach time $times value $values {
        if {$time < $start - 1e-12 || $time > $stop + 1e-12} {
            continue
        }
        set value [expr {$value - $mean}]
        if {$previous ne ""} {
            lassign $previous t0 v0
            set dt [expr {$time - $t0}]
            set sine [expr {$sine + $dt * ($v0 * sin($omega * $t0) + $value * sin($omega * $time)) / 2}]
            set cosine [expr {$cosine + $dt * ($v0 * cos($omega * $t0) + $value * cos($omega * $time)) / 2}]
            set span [expr {$span + $dt}]
        }
        set previous [list $time $value]
    }
    set periods [expr {$span * $frequency}]
    if {abs($periods - round($periods)) > 0.01 || round($periods) < 1} {
        error "the window covers [format %.4g $periods] periods, not a whole number"
    }
    return [expr {2 * hypot($sine, $cosine) / $span}]
}

# The ripple run on NETLIST (a file) in FOLDER: {ripple vref_ripple db_1k}
proc psrr::measure {netlist folder} {
    variable ripple
    variable frequency
    variable window
    char::run $folder ripple [deck $netlist]
    set table [char::read_table [file join $folder trace.txt]]
    set times [char::column $table time]
    if {[lindex $times end] < [lindex $window 1] * (1 - 1e-6)} {
        error "the transient stops at [lindex $times end] s"
    }
    set supply [amplitude $times [char::column $table v(vdd)] $frequency $window]
    set output [amplitude $times [char::column $table v(vref)] $frequency $window]
    if {abs($supply / $ripple - 1) > 0.005} {
        error "the supply's ripple reads [format %.4g $supply] V, not $ripple V"
    }
    set db [expr {20 * log10($output / $supply)}]
    puts [format "psrr: VREF ripple %.4g uV for %.4g mV on VDD at 1 kHz, %.2f dB" [expr {1e6 * $output}] \
              [expr {1e3 * $supply}] $db]
    return [dict create ripple $ripple vref_ripple [format %.5g $output] db_1k [format %.4f $db]]
}

proc psrr::main {} {
    variable root
    set folder [char::folder psrr]
    file mkdir $folder
    set netlist [char::spill [file join $folder vref.spice] \
                     [vref::netlist_text [vref::read_sizes [file join $root vref sizes.tcl]] joined]]
    char::write_sections psrr char/psrr.tcl "make char" [measure $netlist $folder]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {psrr::main} status]} {
        puts "psrr: cannot judge: $status"
        exit 2
    }
    exit $status
}
