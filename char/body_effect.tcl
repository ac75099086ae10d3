# Residual of the body effect in the stacked pairs: the temperature bench on
# the schematic and on a simulation-only copy with the bodies of M3, M5, M6
# and M7 on their pair's common source (s1, s2). Run by hand:
#   tclsh char/body_effect.tcl      writes char/results/body_effect.tcl

set body_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $body_root char spice.tcl]
source [file join $body_root vref netlist.tcl]

namespace eval body {
    variable root $::body_root
    variable corners {tt ss ff}
    variable pairs {M3 s1 M6 s1 M5 s2 M7 s2}
}

# the netlist with every stage of the pair devices on its pair's source
proc body::tied {text} {
    variable pairs
    set lines [split $text \n]
    set changed 0
    foreach {device source} $pairs {
        set found 0
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set line [lindex $lines $i]
            if {[regexp "^X${device}(_\\d+)? " $line]} {
                set words [split $line " "]
                if {[lindex $words 4] ne "VSS"} {
                    error "$device has its body on [lindex $words 4], not VSS"
                }
                lset words 4 $source
                lset lines $i [join $words " "]
                incr found
            }
        }
        if {!$found} {
            error "the netlist holds no $device"
        }
        incr changed $found
    }
    return [join $lines \n]
}

# the temperature bench at CORNER on NETLIST
proc body::deck {corner netlist} {
    variable root
    set bench [lrange [split [char::slurp [file join $root benches temperature.sp]] \n] 1 end]
    return [join [list "body effect: temperature bench, $corner" ".lib cornerMOSlv.lib mos_$corner" \
                      ".lib cornerCAP.lib cap_typ" ".include $netlist" ".param vdd=1.2" ".temp 27" {*}$bench] \n]
}

# VREF at 30 C (the sweep's point next to 27 C) and tc of one run's log
proc body::figures {log} {
    if {![regexp -line {^tc = (\S+)} $log -> tc] || ![string is double -strict $tc]} {
        error "the run printed no tc"
    }
    if {![regexp -line {^5\s+3\.0+e\+01\s+(\S+)} $log -> vref] || ![string is double -strict $vref]} {
        error "the run printed no VREF at 30 C"
    }
    return [dict create vref_30 $vref tc $tc]
}

proc body::main {} {
    variable root
    variable corners
    set folder [char::folder body_effect]
    file mkdir $folder
    set text [vref::netlist_text [vref::read_sizes [file join $root vref sizes.tcl]] joined]
    set netlists [dict create drawn [char::spill [file join $folder drawn.spice] $text] \
                      tied [char::spill [file join $folder tied.spice] [tied $text]]]
    set jobs {}
    dict for {form netlist} $netlists {
        foreach corner $corners {
            lappend jobs [list [list $form $corner] [file join $folder ${form}_$corner] [deck $corner $netlist]]
        }
    }
    set logs [char::run_all $jobs]
    set values {}
    foreach corner $corners {
        set drawn [figures [dict get $logs [list drawn $corner]]]
        set tied [figures [dict get $logs [list tied $corner]]]
        set row [dict create drawn [dict map {key value} $drawn {format %.5g $value}] \
                     tied [dict map {key value} $tied {format %.5g $value}] \
                     vref_shift [format %.4g [expr {[dict get $tied vref_30] - [dict get $drawn vref_30]}]] \
                     tc_shift [format %.4g [expr {[dict get $tied tc] - [dict get $drawn tc]}]]]
        puts "body effect $corner: $row"
        dict set values $corner $row
    }
    char::write_sections body_effect char/body_effect.tcl "run by hand" $values
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {body::main} status]} {
        puts "body effect: cannot judge: $status"
        exit 2
    }
    exit $status
}
