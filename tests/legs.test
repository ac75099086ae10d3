package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim
source [file join $root prim geometry.tcl]
source [file join $root prims legs.tcl]
set built [file join $root build mag]
set sizes [file join $root vref sizes.tcl]
set scratch [makeDirectory legs_scratch]

# an edited copy of a built layout sits beside build/mag, so that its uses
# find the leaves as ../../leaf
set beside [file join $root build legs_mag]
file mkdir $beside

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spill {name text} {
    global scratch
    set path [file join $scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# strings of each drain net in a description's top circuit
proc strings_by_drain {desc} {
    set counts [dict create]
    foreach device [dict get $desc devices] {
        lassign $device name model terminals
        if {[string match *_string* $model]} {
            dict incr counts [lindex $terminals 0]
        }
    }
    return $counts
}

# the strings each port should hold, from a sizes file and the legs of
# vref/netlist.tcl: G the diode on pg, then D1, D2, ... in order, MPA last
proc wanted_strings {path} {
    set sizes [vref::read_sizes $path]
    set leg [dict get $sizes leg]
    set out [dict create]
    set k 0
    foreach {device drain multiple} $vref::legs {
        if {$drain eq "pg"} {
            dict set out G [expr {$multiple * $leg}]
        } else {
            dict set out D[incr k] [expr {$multiple * $leg}]
        }
    }
    dict set out D[incr k] [dict get $sizes a1_tail]
    return $out
}

# a copy of the committed sizes with some keys set
proc sizes_with {name changes} {
    global sizes
    set text [slurp $sizes]
    foreach {key value} $changes {
        regsub -line "^(    $key) \\d+\$" $text "\\1 $value" text
    }
    return [spill $name $text]
}

test legs-1 {each output's string count comes from the sizes file} -body {
    set desc [prims::legs legs_test $sizes 4]
    set got [strings_by_drain $desc]
    set want [wanted_strings $sizes]
    list [expr {[lsort -stride 2 $got] eq [lsort -stride 2 $want]}] [dict size $got] \
        [lsort -unique [lmap device [dict get $desc devices] {
            if {![string match *_string* [lindex $device 1]]} continue
            lindex $device 1
        }]] [llength [dict get $desc cells pmos_string[dict get [vref::read_sizes $sizes] series leg] devices]]
} -result {1 8 pmos_string8 8}

test legs-2 {a sizes file with other legs and another tail gives other counts} -body {
    set path [sizes_with other.tcl {leg 4 a1_tail 8}]
    set got [strings_by_drain [prims::legs legs_test $path 4]]
    list [expr {[lsort -stride 2 $got] eq [lsort -stride 2 [wanted_strings $path]]}] \
        [dict get $got D2] [dict get $got D7]
} -result {1 12 8}

test legs-3 {a sizes file with a missing or zero count is refused} -body {
    set zero [sizes_with zero.tcl {a1_tail 0}]
    set text [slurp $sizes]
    regsub -line {^    leg \d+$} $text "" text
    set missing [spill missing.tcl $text]
    list [catch {prims::legs legs_test $zero 4} one] $one [catch {prims::legs legs_test $missing 4} two] $two
} -match glob -result {1 {*zero.tcl: a1_tail is 0, not a positive count} 1 {*missing.tcl: no size for leg}}

test legs-4 {the built legs keep the diode in the middle string of every row} -body {
    set desc [prims::legs legs_test $sizes 4]
    set rows {}
    foreach device [dict get $desc devices] {
        lassign $device name model terminals
        if {[string match *_string* $model]} {
            lappend rows [lindex $terminals 0]
        }
    }
    set width [expr {[llength $rows] / 4}]
    lmap r {0 1 2 3} {lindex $rows [expr {$r * $width + ($width - 1) / 2}]}
} -result {G G G G}

test legs-5 {the built legs pass the mirror form and the dummy check} -body {
    set path [file join $built legs_pg_pmos.mag]
    lassign [prim::geometry::mirror $path] mirror lines
    lassign [prim::geometry::dummies $path] dummies rows
    list $mirror [lsearch -all -inline $lines "D* offset *"] $dummies [llength $rows]
} -result {1 {{D1 offset 0.0 0.0 nm} {D2 offset 0.0 0.0 nm} {D3 offset 0.0 0.0 nm} {D4 offset 0.0 0.0 nm} {D5 offset 0.0 0.0 nm} {D6 offset 0.0 0.0 nm} {D7 offset 0.0 0.0 nm}} 1 4}

test legs-6 {one output with one string too few fails the mirror form} -body {
    # the first string of D3 left out of the built layout
    set desc [prims::legs legs_test $sizes 4]
    set k 0
    foreach device [dict get $desc devices] {
        lassign $device name model terminals
        if {![string match *_string* $model]} continue
        if {[lindex $terminals 0] eq "D3"} break
        incr k
    }
    file copy -force [file join $built pmos_string8.mag] $beside
    set text [slurp [file join $built legs_pg_pmos.mag]]
    set use "use pmos_string8  pmos_string8_$k"
    set start [string first $use\n $text]
    set end [string first "\nuse " $text $start]
    set path [file join $beside short.mag]
    set file [open $path w]
    puts -nonewline $file [string replace $text $start $end]
    close $file
    lassign [prim::geometry::mirror $path] ok lines
    list $start $ok [lsearch -inline $lines "D3 centroid *"] \
        [lsort -unique [regexp -all -inline {in [xy], D\d+} [join $lines \n]]]
} -match glob -result {[0-9]* 0 {D3 centroid * um, 56 devices} {{in x, D3} {in y, D3}}}

cleanupTests
