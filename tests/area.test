package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim
set scratch [makeDirectory area_scratch]

proc spill {name text} {
    global scratch
    set path [file join $scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# the report reader as the command line runs it: exit code and output
proc areas_cli {args} {
    global root
    set status [catch {exec tclsh [file join $root prims areas.tcl] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# the area function

# stack_16_nmos by hand: dummy, contact at 3.2 um, 16 units of 2.4 um,
# dummy, so the leaves span 0 to 45.2 um; tracks A and B below the row down
# to -1.2 um, G above to 2.4 um. With 0.6 and 1.0 um of clearance the ring
# box starts at -0.6, -2.2 um and rounds 46.4 by 5.6 um up to 39 by 5
# segments of 1.2 um; the p-tap adds 0.6 um all round: 48.0 by 7.2 um.
test area-1 {the long-L stack's area as worked by hand} -body {
    prim::area [prim::stack stack_test nmos 16]
} -result 345.6

# The legs at the counts of the committed sizes, by hand: 152 slots of
# 2.4 um and 18 breaks of 0.8 um put the right dummy's edge at 386.0 um; the
# tracks run from -6.8 um (D7) to 12.0 um (the top row's S). With 0.6 and
# 1.0 um of clearance the n-well ring rounds 387.2 by 20.8 um up to 323 by
# 18 segments of 1.2 um from -0.6, -7.8 um, 0.8 um wide; the p-tap ring
# around it, 0.4 um out, comes to 325 by 20 segments, 0.6 um wide.
test area-10 {the leg array's area as worked by hand} -body {
    set desc [prim::mirror legs pmos {1 3 1 1 1 1 0.5} -reference 8 -rows 4 -series 8]
    list [format %.2f [prim::area $desc]] [format %.2f [expr {391.2 * 25.2}]]
} -result {9858.24 9858.24}

test area-2 {an array with one more track is the larger, whichever is measured first} -body {
    # shared sources: S, DA and DB under the row; separate: SA, SB, DA, DB.
    # In two rows, one gate G is one track between the rows, GA and GB three.
    set three [prim::pair p3 nmos 2 2 -sources shared]
    set four [prim::pair p4 nmos 2 2 -sources separate]
    set first [list [prim::area $three] [prim::area $four]]
    set second [lreverse [list [prim::area $four] [prim::area $three]]]
    list [expr {[lindex $first 1] > [lindex $first 0]}] [expr {$first eq $second}] \
        [expr {[prim::area [prim::pair p5 nmos 4 4 -rows 2 -gates shared]]
               < [prim::area [prim::pair p6 nmos 4 4 -rows 2]]}]
} -result {1 1 1}

test area-3 {a missing or garbled description is refused} -body {
    set desc [prim::stack stack_test nmos 4]
    set out {}
    foreach bad [list "" "name" [dict remove $desc places] [dict remove $desc paint] \
                     [dict replace $desc places {{nmos_unit 0 x 0}}] \
                     [dict replace $desc places {{nmos_unit 0 0}}] \
                     [dict replace $desc paint {{metal1 0 0 40}}] \
                     [dict replace $desc paint {{metal1 0 0 40 4.5}}] \
                     [dict replace $desc places {{no_leaf 0 0 0}}] \
                     [dict replace $desc places {} paint {}]] {
        lappend out [catch {prim::area $bad} message]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

test area-4 {the refusals name what is wrong} -body {
    set desc [prim::stack stack_test nmos 4]
    list [catch {prim::area [dict remove $desc places]} one] $one \
        [catch {prim::area [dict replace $desc places {{nmos_unit 0 x 0}}]} two] $two \
        [catch {prim::area [dict replace $desc places {} paint {}]} three] $three
} -result {1 {layout description has no places} 1 {stack_test: placement "nmos_unit 0 x 0" is not {leaf x y orient}} 1 {stack_test places no leaf}}

# against signoff's figures

test area-5 {just inside 2 % passes, just past fails, above and below} -body {
    lassign [prim::area_check {a 101.9 b 98.1} {a.area_um2 100 b.area_um2 100} 2] ok inside
    lassign [prim::area_check {a 102.1} {a.area_um2 100} 2] high past_high
    lassign [prim::area_check {b 97.9} {b.area_um2 100} 2] low past_low
    list $ok $high $low [lindex $past_high 0] [lindex $past_low 0]
} -result {1 0 0 {FAIL  area a 102.10 um2, signoff 100 um2, +2.10 % (limit 2 %)} {FAIL  area b 97.90 um2, signoff 100 um2, -2.10 % (limit 2 %)}}

test area-6 {the largest difference is named whichever cell comes first} -body {
    lassign [prim::area_check {a 101 b 98.5} {a.area_um2 100 b.area_um2 100} 2] - one
    lassign [prim::area_check {b 98.5 a 101} {a.area_um2 100 b.area_um2 100} 2] - two
    lassign [prim::area_check {a 98.5 b 101} {a.area_um2 100 b.area_um2 100} 2] - three
    list [lindex $one end] [lindex $two end] [lindex $three end]
} -result {{largest difference -1.50 % (b)} {largest difference -1.50 % (b)} {largest difference -1.50 % (a)}}

test area-7 {a missing, garbled or zero figure fails, and so does nothing to compare} -body {
    set out {}
    foreach figures {{} {a.area_um2 x} {a.area_um2 0} {a.area_um2 -5} {a.area_um2 {}} {b.area_um2 100}} {
        lassign [prim::area_check {a 100} $figures 2] ok lines
        lappend out $ok [lindex $lines 0]
    }
    lappend out {*}[prim::area_check {} {a.area_um2 100} 2]
} -result {0 {FAIL  area a: signoff gave no a.area_um2} 0 {FAIL  area a: signoff's a.area_um2 is "x", not a positive area} 0 {FAIL  area a: signoff's a.area_um2 is "0", not a positive area} 0 {FAIL  area a: signoff's a.area_um2 is "-5", not a positive area} 0 {FAIL  area a: signoff's a.area_um2 is "", not a positive area} 0 {FAIL  area a: signoff gave no a.area_um2} 0 {{FAIL  area: no cell compared}}}

test area-8 {the command line fails on a missing, unparsed or figureless report} -body {
    list [areas_cli [file join $scratch none.json]] \
        [areas_cli [spill garbled.json "\{\"figures\": \{"]] \
        [areas_cli [spill bare.json "{\"verdict\": \"OPEN\"}"]] \
        [lindex [areas_cli] 0]
} -match glob -result {{2 {areas: *none.json: couldn't open*}} {2 {areas: *garbled.json: *}} {2 {areas: *bare.json: no figures}} 2}

test area-11 {the command line fails on an instance list it cannot read, and reads another list} -body {
    set report [spill arrays.json "{\"figures\": {\"vref_m4.area_um2\": 518.4}}"]
    list [areas_cli $report [file join $scratch none.tcl]] \
        [regexp -line {^(PASS|FAIL)  area vref_m4 } [lindex [areas_cli $report [file join $root vref arrays.tcl]] 1]]
} -match glob -result {{2 {areas: *none.tcl: couldn't read file*}} 1}

test area-9 {the command line fails on a report that lacks one instance's figure} -body {
    lassign [areas_cli [spill partial.json "{\"figures\": {\"stack_16_nmos.area_um2\": 345.6}}"]] code output
    list $code [regexp -line {^PASS  area stack_16_nmos 345.60 um2} $output] \
        [regexp -line {^FAIL  area stack_64_nmos: signoff gave no stack_64_nmos.area_um2$} $output]
} -result {1 1 1}

cleanupTests
