package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prim geometry.tcl]
set cases [file join $root tests cases]
set built [file join $root build mag]
set scratch [makeDirectory geometry_scratch]

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spill {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# the ring check as the command line runs it: exit code and output
proc ring_cli {path} {
    global root
    set status [catch {exec tclsh [file join $root prim geometry.tcl] ring $path 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# drop the use block of one instance
proc without_use {text instance} {
    regsub "use \[a-z_]+ +$instance\[^\n]*\n(\[^u<]\[^\n]*\n)*" $text "" text
    return $text
}

# move one instance by dx dy file units
proc moved {text instance dx dy} {
    set lines [split $text \n]
    set at [lsearch -regexp $lines "^use \[a-z0-9_]+ +$instance\\M"]
    set index [lsearch -start $at $lines "transform *"]
    lassign [lrange [lindex $lines $index] 1 end] a b c d e f
    lset lines $index "transform $a $b [expr {$c + $dx}] $d $e [expr {$f + $dy}]"
    return [join $lines \n]
}

test ring-closed-1 {every generated instance has closed rings} -body {
    source [file join $root prims instances.tcl]
    set files [lmap name [dict keys $instances] {file join $built $name.mag}]
    set missed {}
    foreach path $files {
        lassign [ring_cli $path] code output
        if {$code != 0} {
            lappend missed [file tail $path] $output
        }
    }
    list [expr {[llength $files] >= 4}] $missed
} -result {1 {}}

test ring-closed-2 {the odd-sized ring encloses the box worked out by hand} -body {
    # 7.3 um over 1.2 um segments is 6.08, so 7 segments or 8.4 um;
    # 4.1 um is 3.42 segments, so 4 or 4.8 um; the corner stays at 0 0
    lassign [prim::geometry::ring [file join $built ring_odd.mag]] ok lines
    list $ok $lines
} -result {1 {{ring ptap closed, 26 pieces, inner box 0.000 0.000 8.400 4.800 um}}}

test ring-order-1 {boxes read the same whichever corner comes first} -body {
    set plain [prim::geometry::ring [file join $cases ring_plain.mag]]
    set mirrored [prim::geometry::ring [file join $cases ring_mirrored.mag]]
    list [lindex $plain 0] [lindex $mirrored 0] \
        [string equal [lindex $plain 1] [lindex $mirrored 1]] [lindex $plain 1]
} -result {1 1 1 {{ring ptap closed, 10 pieces, inner box 0.000 0.000 2.400 1.200 um}}}

test ring-order-2 {a rect with its larger corner first} -body {
    list [prim::geometry::nm_box {120 60 0 0} 10.0 x 1] [prim::geometry::nm_box {0 0 120 60} 10.0 x 1]
} -result {{0 0 1200 600} {0 0 1200 600}}

test ring-open-1 {one segment removed fails} -body {
    set path [spill [file join $scratch no_segment.mag] \
        [without_use [slurp [file join $built ring_odd.mag]] ptap_seg_5]]
    lassign [ring_cli $path] code output
    list $code [string match "ring open: *" $output]
} -result {1 1}

test ring-open-2 {a gap of one grid step fails} -body {
    # a top segment moved 0.2 um along the ring leaves a 0.2 um gap
    set text [slurp [file join $built ring_odd.mag]]
    set path [spill [file join $scratch gap.mag] [moved $text ptap_seg_5 20 0]]
    lassign [ring_cli $path] code output
    list $code [string match "ring open: *" $output]
} -result {1 1}

test ring-open-3 {a corner removed from the hand-written ring fails} -body {
    set path [spill [file join $scratch no_corner.mag] \
        [without_use [slurp [file join $cases ring_plain.mag]] upper_right]]
    lindex [ring_cli $path] 0
} -result 1

test ring-open-4 {a device leaf outside the ring fails} -body {
    set text [slurp [file join $cases ring_plain.mag]]
    set text [string map [list "<< end >>" "use nmos_unit  outside_0\ntimestamp 0\ntransform 1 0 400 0 1 0\nbox 0 0 200 200\n<< end >>"] $text]
    set path [spill [file join $scratch outside.mag] $text]
    lassign [ring_cli $path] code output
    list $code [string match "*outside_0 lies outside the ptap ring*" $output]
} -result {1 1}

test ring-open-7 {a unit inside a string cell outside the ring fails} -body {
    foreach path [glob -directory $built *_string*.mag] {
        file copy -force $path $scratch
    }
    set path [spill [file join $scratch strings_outside.mag] [moved [slurp [file join $built pair_96to3_centre_nmos.mag]] nmos_string4_0 0 -2000]]
    lassign [ring_cli $path] code output
    list $code [lsort -unique [regexp -all -inline {nmos_string4_0/\S+ lies outside} $output]]
} -result {1 {{nmos_string4_0/nmos_cont_0 lies outside} {nmos_string4_0/nmos_cont_1 lies outside} {nmos_string4_0/nmos_unit_0 lies outside} {nmos_string4_0/nmos_unit_1 lies outside} {nmos_string4_0/nmos_unit_2 lies outside} {nmos_string4_0/nmos_unit_3 lies outside}}}

test ring-open-5 {a file with no ring fails} -body {
    set path [spill [file join $scratch empty.mag] "magic\ntech ihp-sg13g2\n<< end >>\n"]
    lindex [ring_cli $path] 0
} -result 1

test ring-open-6 {ring pieces of no area fail} -body {
    set path [spill [file join $scratch flat.mag] \
        "magic\ntech ihp-sg13g2\nuse ptap_seg  flat_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 120 0\n<< end >>\n"]
    ring_cli $path
} -match glob -result {1 {ring open: * the pieces have no area*}}

test ring-file-1 {a missing file fails} -body {
    ring_cli [file join $scratch nothing_here.mag]
} -match glob -result {2 {*no such file*}}

test ring-file-2 {a truncated file fails} -body {
    set text [slurp [file join $built ring_odd.mag]]
    set path [spill [file join $scratch truncated.mag] [string range $text 0 [expr {[string length $text] / 2}]]]
    lindex [ring_cli $path] 0
} -result 2

test ring-file-3 {an unparsed line fails} -body {
    set text [string map {"transform 1 0 -60 0 1 -60" "transform 1 0 -60 0 1 x60"} \
        [slurp [file join $cases ring_plain.mag]]]
    set path [spill [file join $scratch garbled.mag] $text]
    ring_cli $path
} -match glob -result {2 {*is not a whole number*}}

test ring-file-4 {a use without its box fails} -body {
    set text [string map {"transform 1 0 0 0 1 120\nbox 0 0 120 60\n" "transform 1 0 0 0 1 120\n"} \
        [slurp [file join $cases ring_plain.mag]]]
    set path [spill [file join $scratch no_box.mag] $text]
    ring_cli $path
} -match glob -result {2 {*has no box*}}

test ring-file-5 {a file that is not Magic's fails} -body {
    set path [spill [file join $scratch other.mag] "rect 0 0 1 1\n"]
    lindex [ring_cli $path] 0
} -result 2

cleanupTests
