# The dc, line and startup benches and the pulse of vref/kick.tcl at the
# crossings of the specification's ranges. Run by hand, outside CI:
#   tclsh char/crossings.tcl      writes char/results/crossings.tcl

set crossings_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $crossings_root char spice.tcl]
source [file join $crossings_root vref netlist.tcl]
source [file join $crossings_root vref kick.tcl]

namespace eval crossings {
    variable root $::crossings_root

    # corner, celsius, supply, resistor and capacitor sections
    variable points {
        {ss -20 1.08 typ typ} {ss 80 1.08 typ typ} {ff -20 1.08 typ typ}
        {ff 80 1.08 typ typ} {ff 80 1.32 typ typ}
        {ss 27 1.2 bcs bcs} {ff 27 1.2 wcs wcs}
    }

    # the specification's limits for the figures judged here
    variable limits {current 1e-6 line 1.0 settle 500e-6 error 0.01}
}

proc crossings::head {point netlist} {
    lassign $point corner celsius vdd res cap
    return [list ".lib cornerMOSlv.lib mos_$corner" ".lib cornerRES.lib res_$res" ".lib cornerCAP.lib cap_$cap" \
                ".include $netlist" ".param vdd=$vdd" ".temp $celsius"]
}

# a bench deck of benches/NAME.sp at POINT, its title replaced
proc crossings::bench {name point netlist} {
    variable root
    set body [lrange [split [char::slurp [file join $root benches $name.sp]] \n] 1 end]
    return [join [list "crossings: $name at $point" {*}[head $point $netlist] {*}$body] \n]
}

proc crossings::figure {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "the run printed no $name"
    }
    return $value
}

# misses of one point's FIGURES against the limits
proc crossings::judge {point figures} {
    variable limits
    set misses {}
    foreach {key limit} {current current line line settle_time settle final_error error} {
        set value [dict get $figures $key]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            lappend misses "$key '$value' at $point is not a number"
        } elseif {!($value <= [dict get $limits $limit])} {
            lappend misses "$key [format %.4g $value] at $point, over [dict get $limits $limit]"
        }
    }
    if {![dict get $figures settled]} {
        lappend misses "the pulse does not settle at $point"
    }
    return $misses
}

# Every point on NETLIST (a file) in FOLDER: {results misses}, results
# point -> figures
proc crossings::measure {netlist folder} {
    variable points
    set jobs {}
    foreach point $points {
        set name [join $point _]
        foreach bench {dc line startup} {
            lappend jobs [list [list $bench $point] [file join $folder ${bench}_$name] [bench $bench $point $netlist]]
        }
        set kick [string map [list ".lib cornerMOSlv.lib mos_[lindex $point 0]\n.lib cornerCAP.lib cap_typ" \
                                  [join [lrange [head $point $netlist] 0 2] \n]] \
                      [kick::deck $netlist [kick::nodesets] [lrange $point 0 2]]]
        lappend jobs [list [list kick $point] [file join $folder kick_$name] $kick]
    }
    set logs [char::run_all $jobs]

    set results {}
    set misses {}
    foreach point $points {
        set name [join $point _]
        set figures [dict create \
            vref [figure [dict get $logs [list dc $point]] vref] \
            current [figure [dict get $logs [list dc $point]] current] \
            line [figure [dict get $logs [list line $point]] sensitivity] \
            settle_time [figure [dict get $logs [list startup $point]] settle_time] \
            final_error [figure [dict get $logs [list startup $point]] final_error]]
        set operating [kick::operating [dict get $logs [list kick $point]]]
        set trace [kick::read_trace [file join $folder kick_$name trace.txt]]
        set settled 1
        set latest 0.0
        foreach result [kick::judge $operating $trace] {
            lassign $result node peak time passed
            set settled [expr {$settled && $passed}]
            set latest [expr {max($latest, $time)}]
        }
        dict set figures settled $settled
        dict set figures pulse_settle $latest
        lappend misses {*}[judge $point $figures]
        puts "crossings: $point: [dict map {key value} $figures {format %.4g $value}]"
        dict set results $point [dict map {key value} $figures {format %.4g $value}]
    }
    return [list $results $misses]
}

proc crossings::main {} {
    variable root
    set folder [char::folder crossings]
    file mkdir $folder
    set netlist [char::spill [file join $folder vref.spice] \
                     [vref::netlist_text [vref::read_sizes [file join $root vref sizes.tcl]] joined]]
    lassign [measure $netlist $folder] results misses
    dict set results misses $misses
    char::write_sections crossings char/crossings.tcl "run by hand" $results
    foreach miss $misses {
        puts "crossings miss: $miss"
    }
    return [expr {[llength $misses] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main} status]} {
        puts "crossings: cannot judge: $status"
        exit 2
    }
    exit $status
}
