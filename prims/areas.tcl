# The area of every instance of prims/instances.tcl (or of another list,
# such as vref/arrays.tcl) from its description, against signoff's area
# figures in a report of signoff run.
#   tclsh prims/areas.tcl REPORT.json [INSTANCES]
# Prints a PASS or FAIL line per instance; exit 0 when every instance lies
# within 2 % of signoff's figure, 1 otherwise, 2 on a report it cannot read.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim
package require json

proc areas_main {arguments} {
    global root
    if {[llength $arguments] ni {1 2}} {
        puts stderr "usage: areas.tcl REPORT.json \[INSTANCES\]"
        return 2
    }
    lassign $arguments path list_file
    if {$list_file eq ""} {
        set list_file [file join $root prims instances.tcl]
    }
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
    if {[catch {source $list_file} message]} {
        puts stderr "areas: $list_file: $message"
        return 2
    }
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
