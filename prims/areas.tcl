# The area of every instance of prims/instances.tcl from its description,
# against signoff's area figures in a report of signoff run.
#   tclsh prims/areas.tcl REPORT.json
# Prints a PASS or FAIL line per instance; exit 0 when every instance lies
# within 2 % of signoff's figure, 1 otherwise, 2 on a report it cannot read.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim
package require json

proc areas_main {arguments} {
    global root
    if {[llength $arguments] != 1} {
        puts stderr "usage: areas.tcl REPORT.json"
        return 2
    }
    set path [lindex $arguments 0]
    if {[catch {
        set file [open $path]
        set text [read $file]
        close $file
        set report [json::json2dict $text]
        if {![dict exists $report figures]} {
            error "no figures"
        }
        set figures [dict get $report figures]
        dict size $figures
    } message]} {
        puts stderr "areas: $path: $message"
        return 2
    }
    source [file join $root prims instances.tcl]
    set areas [dict create]
    dict for {name command} $instances {
        dict set areas $name [prim::area [eval $command]]
    }
    lassign [prim::area_check $areas $figures 2] ok lines
    puts [join $lines \n]
    return [expr {$ok ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [areas_main $argv]
}
