package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root vref floorplan.tcl]
source [file join $root prim geometry.tcl]
set sizes [file join $root vref sizes.tcl]
set built [file join $root build vref mag]
set scratch [makeDirectory floorplan_scratch]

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

# a copy of the committed sizes with some keys set
proc sizes_with {name changes} {
    global sizes
    set text [slurp $sizes]
    foreach {key value} $changes {
        if {![regsub -line "^(    $key) \\S+\$" $text "\\1 $value" text]} {
            error "no size $key"
        }
    }
    return [spill $name $text]
}

# the array of that name
proc array_named {path name} {
    foreach array [vref::floorplan::arrays $path] {
        if {[dict get $array name] eq $name} {
            return $array
        }
    }
    error "no array $name"
}

# every device of the folded netlist in one array, and the units that
# each array's description draws of it
proc accounted {path} {
    set arrays [vref::floorplan::arrays $path]
    set text [vref::netlist_text [vref::read_sizes $path] folded]
    lassign [vref::floorplan::accounting $arrays [vref::floorplan::netlist_units $text]] ok lines
    set drawn {}
    foreach array $arrays {
        set units [vref::floorplan::drawn_units $array [eval [dict get $array command]]]
        if {[lsort -stride 2 $units] ne [lsort -stride 2 [dict get $array devices]]} {
            lappend drawn "[dict get $array name] draws $units"
        }
    }
    list $ok $lines $drawn
}

# the committed sizes and the m4_quarter fault's

test floorplan-1 {every device of the netlist is in exactly one array, drawn with its units} -body {
    accounted $sizes
} -result {1 {} {}}

test floorplan-2 {at a quarter of M4 as well} -body {
    accounted [sizes_with quarter.tcl {m4 2}]
} -result {1 {} {}}

test floorplan-3 {M4 at a quarter gives an M4 array of a quarter of the units} -body {
    set whole [dict get [array_named $sizes vref_m4] devices M4]
    set quarter [dict get [array_named [sizes_with quarter.tcl {m4 2}] vref_m4] devices M4]
    set desc [eval [dict get [array_named [file join $scratch quarter.tcl] vref_m4] command]]
    list $whole $quarter [llength [lsearch -all -index 1 [dict get $desc devices] nmos_string4]]
} -result {32 8 2}

test floorplan-4 {a sizes file with a missing, zero or non-integer count is refused} -body {
    set text [slurp $sizes]
    regsub -line {^    m5 \d+$} $text "" text
    set out {}
    foreach path [list [spill missing.tcl $text] [sizes_with zero.tcl {mr1 0}] [sizes_with half.tcl {m6 2.5}] \
                      [file join $scratch none.tcl]] {
        lappend out [catch {vref::floorplan::arrays $path} message] [regsub {^.*/} $message ""]
    }
    set out
} -result {1 {missing.tcl: no size for m5} 1 {zero.tcl: mr1 is 0, not a positive count} 1 {half.tcl: m6 is 2.5, not a positive count} 1 none.tcl}

test floorplan-5 {the command line refuses a sizes file it cannot read} -body {
    set status [catch {exec tclsh [file join $root vref floorplan.tcl] area [file join $scratch none.tcl] 2>@1} output options]
    list [lindex [dict get $options -errorcode] 2] [string match "vref/floorplan.tcl: no sizes file:*" $output]
} -result {2 1}

# the accounting itself

test floorplan-6 {a device in no array, in two, with other units, or missing from the netlist fails} -body {
    set arrays [list [dict create name a devices {M1 4 M2 8}] [dict create name b devices {M3 2 M2 8}]]
    lassign [vref::floorplan::accounting $arrays {M1 4 M2 8 M3 3 M9 1}] ok lines
    lassign [vref::floorplan::accounting [lrange $arrays 0 0] {M1 4}] ok2 lines2
    list $ok $lines $ok2 $lines2
} -result {0 {{M2 is in 2 arrays: a, b} {M3 has 3 units in the netlist and 2 in b} {M9 (1 units) is in no array}} 0 {{M2 of a is no device of the netlist}}}

test floorplan-7 {an empty or unparsed netlist fails} -body {
    list [vref::floorplan::accounting [list [dict create name a devices {M1 4}]] {}] \
        [catch {vref::floorplan::netlist_units "XM1 a b c d sg13_lv_nmos w=1u l=2u"} message] $message
} -result {{0 {{M1 of a is no device of the netlist} {the netlist holds no device}}} 1 {netlist line "XM1 a b c d sg13_lv_nmos w=1u l=2u" names no device and fingers}}

test floorplan-8 {a device of the layout that no part names is refused} -body {
    set array [array_named $sizes vref_s2]
    dict set array parts {A M5}
    list [catch {vref::floorplan::drawn_units $array [eval [dict get $array command]]} message] $message
} -result {1 {vref_s2: device B of the layout is no device of the reference}}

# the area table

test floorplan-9 {the verdict just inside and just past the stretch row} -body {
    list [vref::floorplan::verdict 29999.9 30000] [vref::floorplan::verdict 30000.1 30000] \
        [vref::floorplan::verdict 30000 30000]
} -result {{within the stretch row of 30000 um2 by 0.1 um2} {over the stretch row of 30000 um2 by 0.1 um2 (0.0 %)} {within the stretch row of 30000 um2 by 0.0 um2}}

test floorplan-10 {the table adds a quarter for wiring: arrays of 23,999.9 um2 are within, of 24,000.1 over} -body {
    lassign [vref::floorplan::area_table {a 20000 b 3999.9}] in in_lines
    lassign [vref::floorplan::area_table {b 4000.1 a 20000}] out out_lines
    list $in [lrange $in_lines end-3 end] $out [lindex $out_lines end]
} -result {1 {{arrays              23999.9} {wiring 25 %          6000.0} {total               29999.9} {total within the stretch row of 30000 um2 by 0.1 um2}} 0 {total over the stretch row of 30000 um2 by 0.1 um2 (0.0 %)}}

test floorplan-11 {an empty table or a garbled area is refused} -body {
    list [catch {vref::floorplan::area_table {}} one] $one [catch {vref::floorplan::area_table {a x}} two] \
        [catch {vref::floorplan::verdict -5 30000} three] $three
} -result {1 {no array to add up} 1 1 {area "-5" is not a positive number}}

# the geometry checks of each array

test floorplan-12 {every array names a check of its kind, the pairs and mirrors a centroid form} -body {
    lmap array [vref::floorplan::arrays $sizes] {list [dict get $array name] [dict get $array check]}
} -result {{vref_legs mirror} {vref_source centroid} {vref_mr1 none} {vref_s1 centroid} {vref_s2 centroid} {vref_m4 none} {vref_tail1 mirror} {vref_tail2 mirror} {vref_cascodes none} {vref_a1_load none} {vref_a1_input none} {vref_msu none} {vref_startup none}}

test floorplan-13 {a check that cannot run on an array fails, and names the array} -body {
    lassign [vref::floorplan::check_array [array_named $sizes vref_s2] $scratch] ok lines
    list $ok [lmap line $lines {string range $line 0 [string first : $line]}]
} -result {0 {{FAIL  dummies vref_s2:} {FAIL  ring vref_s2:} {FAIL  centroid vref_s2:}}}

test floorplan-14 {a drawn array with a dummy removed fails its dummy check} -body {
    # a copy beside build/vref/mag finds its leaves and string cells there
    set text [slurp [file join $built vref_m4.mag]]
    regsub "use nmos_dummy +nmos_dummy_0\[^\n]*\n(\[^u<]\[^\n]*\n)*" $text "" text
    set path [file join $built vref_m4.mag]
    set folder [file join $root build vref dummy_check]
    file mkdir $folder
    set file [open [file join $folder vref_m4.mag] w]
    puts -nonewline $file $text
    close $file
    foreach cell [glob -directory $built nmos_string*.mag] {
        file copy -force $cell $folder
    }
    lassign [vref::floorplan::check_array [array_named $sizes vref_m4] $folder] ok lines
    list $ok [lindex $lines 0]
} -match glob -result {0 {FAIL  dummies vref_m4: dummy missing: row 1 *}}

test floorplan-15 {an array whose check is unknown is refused} -body {
    set array [array_named $sizes vref_m4]
    dict set array check pair
    list [catch {vref::floorplan::check_array $array $built} message] $message
} -result {1 {vref_m4 names the check "pair"}}

cleanupTests
