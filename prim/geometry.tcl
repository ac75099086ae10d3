# Geometry checks read from a generated .mag alone.
#   tclsh prim/geometry.tcl ring FILE.mag
#   tclsh prim/geometry.tcl centroid FILE.mag
#   tclsh prim/geometry.tcl mirror FILE.mag
#   tclsh prim/geometry.tcl dummies FILE.mag
# Exit 0 on a pass, 1 on a miss, 2 on a file that is missing, unparsed or
# not of the kind the check judges.

foreach part {check_mag check_ring check_centroid check_dummies} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

proc prim::geometry::main {arguments} {
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni {ring centroid mirror dummies}} {
        puts stderr "usage: geometry.tcl ring|centroid|mirror|dummies FILE.mag"
        return 2
    }
    lassign $arguments check path
    if {[catch {$check $path} result]} {
        puts stderr "geometry $check: $result"
        return 2
    }
    lassign $result ok lines
    puts [join $lines \n]
    return [expr {$ok ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [prim::geometry::main $argv]
}
