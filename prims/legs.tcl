# The reference's pMOS legs on pg as one mirror, counted from a sizes file:
# the diode MP2 as the reference, then MP1, MP4, MP6, MP7, MPT1, MPT2 and
# A1's tail MPA as D1 to D7, every string as long as the legs' strings.

namespace eval prims {
    variable vref [file join [file dirname [file dirname [file normalize [info script]]]] vref]
}
source [file join $prims::vref netlist.tcl]

# {reference ratios series}: the diode's strings, each leg's strings over
# the diode's, in the order D1 to D7, and the length of a string
proc prims::leg_counts {sizes_path} {
    set sizes [vref::read_sizes $sizes_path]
    set leg [dict get $sizes leg]
    set diode {}
    set ratios {}
    foreach {device drain multiple} $vref::legs {
        if {$drain eq "pg"} {
            lappend diode $multiple
        }
    }
    if {[llength $diode] != 1} {
        error "vref/netlist.tcl names [llength $diode] legs on pg, not one diode"
    }
    set reference [expr {$leg * $diode}]
    foreach {device drain multiple} $vref::legs {
        if {$drain ne "pg"} {
            lappend ratios [expr {$multiple * $leg / double($reference)}]
        }
    }
    lappend ratios [expr {[dict get $sizes a1_tail] / double($reference)}]
    return [list $reference $ratios [dict get $sizes series leg]]
}

proc prims::legs {name sizes_path rows} {
    lassign [leg_counts $sizes_path] reference ratios series
    return [prim::mirror $name pmos $ratios -reference $reference -rows $rows -series $series]
}
