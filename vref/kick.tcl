# Small-signal kick of the schematic: 2 nA stepped into d2 at tt, 27 C
#   tclsh vref/kick.tcl [NETLIST]   default build/spice/vref.spice
# Exit 0 when VREF settles within 1 % of its operating point, 1 when it does
# not, 2 when the run or its output cannot be read.

source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval kick {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable step 2e-9
    variable start 10e-6
    variable stop 200e-6
    variable window 50e-6
    variable band 0.01
}

proc kick::deck {netlist nodesets} {
    variable step
    variable start
    variable stop
    return [join [list "kick: a current step into d2 of the reference" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" ".include $netlist" \
        "vdd vdd 0 1.2" "xdut vdd 0 vref vref" "xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1" \
        "iinj 0 xdut.d2 dc 0 pwl(0 0 $start 0 [expr {$start + 1e-6}] $step)" \
        {*}$nodesets ".control" "set num_threads=1" "op" "print v(vref)" \
        "tran 0.2u $stop" "set wr_singlescale" "wrdata trace.txt v(vref)" ".endc" ".end"] \n]
}

# The operating VREF and the trace {time vref ...} of a run; errors on
# anything missing or unread
proc kick::read_run {log trace} {
    if {![regexp -line {^v\(vref\)\s*=\s*(\S+)} $log -> operating] || ![string is double -strict $operating]} {
        error "the run printed no operating VREF"
    }
    if {![file exists $trace]} {
        error "no transient output: $trace"
    }
    set points {}
    set number 0
    foreach line [split [string trim [char::slurp $trace]] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words 1]]} {
            error "$trace:$number: cannot read '$line'"
        }
        lappend points {*}$words
    }
    return [list $operating $points]
}

# Worst relative error of VREF against OPERATING over the last window;
# a trace that stops short of the run's end is an error
proc kick::judge {operating points} {
    variable stop
    variable window
    if {[llength $points] < 4 || [lindex $points end-1] < $stop * (1 - 1e-6)} {
        error "the transient stops at [lindex $points end-1] s, short of $stop s"
    }
    set worst 0.0
    set low 1e9
    set high -1e9
    foreach {time value} $points {
        if {$time >= $stop - $window} {
            set worst [expr {max($worst, abs($value - $operating) / $operating)}]
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    return [list $worst $low $high]
}

proc kick::main {argv} {
    variable root
    variable band
    variable window
    set netlist [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build spice vref.spice]}]]
    if {![file exists $netlist]} {
        error "no netlist: $netlist"
    }
    set nodesets [regexp -all -inline -line {^\.nodeset .*$} [char::slurp [file join $root benches dc.sp]]]
    set nodesets [lmap line $nodesets {string map {\{vdd-0.2\} 1.0} $line}]
    set folder [file join $root build kick]
    file delete -force $folder
    set log [char::run $folder kick [deck $netlist $nodesets]]
    lassign [read_run $log [file join $folder trace.txt]] operating points
    lassign [judge $operating $points] worst low high
    set text [format "VREF %.4f V at the operating point, %.4f to %.4f V over the last %.0f us after the step, %.2f %% off (limit %.0f %%)" \
                  $operating $low $high [expr {1e6 * $window}] [expr {100 * $worst}] [expr {100 * $band}]]
    if {$worst > $band} {
        puts "kick: not settled: $text"
        return 1
    }
    puts "kick: settled: $text"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kick::main $argv} status]} {
        puts "kick: cannot judge: $status"
        exit 2
    }
    exit $status
}
