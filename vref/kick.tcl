# Current pulse into x of the schematic, 2 nA for 2 us at tt, 27 C
#   tclsh vref/kick.tcl [NETLIST]   default build/spice/vref.spice
# Exit 0 when x, A1's output and VREF settle, 1 when one does not, 2 when
# the run or its output cannot be read.

source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval kick {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pulse 2e-9
    variable start 10e-6
    variable width 2e-6
    variable stop 310e-6
    variable step 0.2e-6

    # Each node must stay within band of its operating point from deadline
    # after the start of the pulse to the end of the run. x and a1o show
    # A1's loop; VREF, which x reaches only through M2's output
    # conductance, shows the core's own loops.
    variable nodes {x v(xdut.x) a1o v(xdut.a1o) vref v(vref)}
    variable band 0.001
    variable deadline 100e-6

    # Second number: x sits on MN2's source, so while the pulse is on it
    # steps by about 2 nA / gm of MN2 before A1 pulls it back. A1 and the
    # core's own loop move that step by tens of per cent within the 2 us;
    # a factor of 2 or a reversed sense falls outside the band.
    variable rise_band {0.6 1.4}
}

# The pulse deck at POINT {corner celsius vdd}; EXTRA control lines run
# after the transient's trace is written
proc kick::deck {netlist nodesets {point {tt 27 1.2}} {extra {}}} {
    variable pulse
    variable start
    variable width
    variable stop
    variable step
    variable nodes
    lassign $point corner celsius vdd
    set rise 10e-9
    set shape [format "pwl(0 0 %g 0 %g %g %g %g %g 0)" $start [expr {$start + $rise}] $pulse \
                   [expr {$start + $width}] $pulse [expr {$start + $width + $rise}]]
    set vectors [dict values $nodes]
    return [join [list "kick: a current pulse into x of the reference" \
        ".lib cornerMOSlv.lib mos_$corner" ".lib cornerCAP.lib cap_typ" ".include $netlist" \
        ".param vdd=$vdd" ".temp $celsius" "vdd vdd 0 {vdd}" "xdut vdd 0 vref vref" \
        "xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1" "iinj 0 xdut.x dc 0 $shape" \
        {*}$nodesets ".control" "set num_threads=1" "op" "print [join $vectors]" \
        "print @n.xdut.xmn2.nsg13_lv_nmos\[gm\]" \
        "tran $step $stop 0 $step" "set wr_singlescale" "set wr_vecnames" \
        "wrdata trace.txt [join $vectors]" {*}$extra ".endc" ".end"] \n]
}

# operating value of each node, from the op printed before the transient
proc kick::operating {log} {
    variable nodes
    set found {}
    dict for {node vector} $nodes {
        set pattern "^[string map {( \\( ) \\) . \\.} $vector]\\s*=\\s*(\\S+)\\s*$"
        if {![regexp -line $pattern $log -> value] || ![string is double -strict $value]} {
            error "the run printed no operating $vector"
        }
        dict set found $node $value
    }
    if {![regexp -line {^@n\.xdut\.xmn2\.nsg13_lv_nmos\[gm\]\s*=\s*(\S+)\s*$} $log -> gm]
        || ![string is double -strict $gm] || !($gm > 0)} {
        error "the run printed no gm of MN2"
    }
    dict set found gm $gm
    return $found
}

# The trace as a dict: time and each node, as lists; a missing, garbled or
# short trace is an error
proc kick::read_trace {path} {
    variable nodes
    variable stop
    set table [char::read_table $path]
    set trace [dict create time [char::column $table time]]
    dict for {node vector} $nodes {
        dict set trace $node [char::column $table $vector]
    }
    set last [lindex [dict get $trace time] end]
    if {$last < $stop * (1 - 1e-6)} {
        error "the transient stops at $last s, short of $stop s"
    }
    return $trace
}

# Peak deviation from OPERATING after the pulse starts, and the time from
# the start to the last sample outside the band (0 if none)
proc kick::settle {times values operating} {
    variable start
    variable band
    set limit [expr {$band * abs($operating)}]
    set peak 0.0
    set last $start
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        set deviation [expr {$value - $operating}]
        if {abs($deviation) > abs($peak)} {
            set peak $deviation
        }
        if {abs($deviation) > $limit} {
            set last $time
        }
    }
    return [list $peak [expr {$last - $start}]]
}

# {node peak settle settled} for each node
proc kick::judge {operating trace} {
    variable nodes
    variable deadline
    set results {}
    foreach node [dict keys $nodes] {
        lassign [settle [dict get $trace time] [dict get $trace $node] [dict get $operating $node]] peak time
        lappend results [list $node $peak $time [expr {$time <= $deadline}]]
    }
    return $results
}

# Rise of x while the pulse is on, against 2 nA / gm of MN2: {rise
# expected ratio passed}
proc kick::second {operating trace} {
    variable pulse
    variable start
    variable width
    variable rise_band
    set high -1e9
    foreach time [dict get $trace time] value [dict get $trace x] {
        if {$time >= $start && $time <= $start + $width} {
            set high [expr {max($high, $value)}]
        }
    }
    if {$high == -1e9} {
        error "the trace holds no sample while the pulse is on"
    }
    set rise [expr {$high - [dict get $operating x]}]
    set expected [expr {$pulse / [dict get $operating gm]}]
    set ratio [expr {$rise / $expected}]
    lassign $rise_band low top
    return [list $rise $expected $ratio [expr {$ratio >= $low && $ratio <= $top}]]
}

# the dc bench's nodesets, which steer the op to the working state
proc kick::nodesets {} {
    variable root
    return [regexp -all -inline -line {^\.nodeset .*$} [char::slurp [file join $root benches dc.sp]]]
}

# Runs the pulse on NETLIST in FOLDER: {operating trace}
proc kick::pulse {netlist folder} {
    file delete -force $folder
    set log [char::run $folder kick [deck $netlist [nodesets]]]
    return [list [operating $log] [read_trace [file join $folder trace.txt]]]
}

proc kick::main {argv} {
    variable root
    variable band
    variable deadline
    variable rise_band
    set netlist [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build spice vref.spice]}]]
    if {![file exists $netlist]} {
        error "no netlist: $netlist"
    }
    lassign [pulse $netlist [file join $root build kick]] operating trace
    set status 0
    foreach result [judge $operating $trace] {
        lassign $result node peak time settled
        set text [format "%-4s %.4f V at the operating point, peak %+.3f mV, last outside %.1f %% at %.1f us (limit %.0f us)" \
                      $node [dict get $operating $node] [expr {1e3 * $peak}] [expr {100 * $band}] \
                      [expr {1e6 * $time}] [expr {1e6 * $deadline}]]
        if {$settled} {
            puts "kick: settled: $text"
        } else {
            puts "kick: not settled: $text"
            set status 1
        }
    }
    lassign [second $operating $trace] rise expected ratio passed
    lassign $rise_band low top
    set text [format "x rises %+.3f mV while the pulse is on, 2 nA / gm of MN2 is %.3f mV, ratio %.2f (within %.1f to %.1f)" \
                  [expr {1e3 * $rise}] [expr {1e3 * $expected}] $ratio $low $top]
    if {$passed} {
        puts "kick: second number: $text"
    } else {
        puts "kick: second number off: $text"
        set status 1
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kick::main $argv} status]} {
        puts "kick: cannot judge: $status"
        exit 2
    }
    exit $status
}
