package require tcltest
namespace import tcltest::*

# The top cell vref: placement and wiring (vref/top.tcl), its labels, and
# its refusals. Runs on the arrays and top cell that make build drew.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root vref top.tcl]
set sizes [file join $root vref sizes.tcl]
set built [file join $root build vref mag]
set scratch [makeDirectory top_scratch]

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

# a copy of the built arrays (and the top cell), as deep under the root as
# build/vref/mag, so that the leaves stay at ../../../leaf
proc copy_built {folder} {
    global built root
    set dir [file join $root build top_test_$folder mag]
    file delete -force [file dirname $dir]
    file mkdir $dir
    foreach path [glob [file join $built *.mag]] {
        file copy $path $dir
    }
    return $dir
}

set plan [vref::top::plan $sizes $built]

test top-1 {a bus and a label for every net of the arrays, one riser for every port} -body {
    set nets {}
    set ports 0
    foreach array [vref::floorplan::arrays $sizes] {
        dict for {port net} [dict get $array nets] {
            lappend nets $net
            incr ports
        }
    }
    set nets [lsort -unique $nets]
    list [expr {[lsort [dict keys [dict get $plan buses]]] eq $nets}] \
        [expr {[lsort [lmap label [dict get $plan labels] {lindex $label 0}]] eq $nets}] \
        [expr {[llength [dict get $plan risers]] == $ports}]
} -result {1 1 1}

test top-2 {risers keep their space from each other, and each via4 lies on its own bus} -body {
    set risers [lmap shape [dict get $plan paint] {
        if {[lindex $shape 0] ne "metal4"} continue
        lrange $shape 1 end
    }]
    set close 0
    for {set i 0} {$i < [llength $risers]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $risers]} {incr j} {
            if {[vref::top::distance [lindex $risers $i] [lindex $risers $j]] < $vref::top::space} {
                incr close
            }
        }
    }
    set off 0
    foreach riser [dict get $plan risers] {
        lassign [dict get $plan buses [dict get $riser net]] y x1 x2
        set x [dict get $riser x]
        if {$x < $x1 || $x + $vref::top::wire > $x2} {
            incr off
        }
        # the riser's metal4 spans its port and its bus
        set found 0
        foreach box $risers {
            lassign $box a b c d
            if {$a == $x && $b <= min($y, [dict get $riser y]) && $d >= max($y, [dict get $riser y]) + $vref::top::wire} {
                set found 1
            }
        }
        if {!$found} {
            incr off
        }
    }
    list $close $off
} -result {0 0}

test top-3 {buses keep one pitch each, inside the block} -body {
    set ys [lsort -integer [lmap {net bus} [dict get $plan buses] {lindex $bus 0}]]
    set steps [lsort -unique [lmap a [lrange $ys 0 end-1] b [lrange $ys 1 end] {expr {$b - $a}}]]
    lassign [dict get $plan box] - - bx by
    list $steps [expr {[lindex $ys 0] >= 0 && [lindex $ys end] + $vref::top::wire <= $by}]
} -result [list $vref::top::pitch 1]

test top-4 {the drawn top cell labels every net that a bench or study probes, and the ports} -body {
    set status [catch {exec tclsh [file join $root vref top.tcl] labels $built} out]
    set labelled [lmap line [regexp -all -inline -line {^PASS  label \S+$} $out] {lindex $line 2}]
    set listed {vref x pg a1o a1t a1d d1 r v4 s1 v6 s2 n3 n5 vc vt1 vt2 su vdd vss}
    list $status [lmap name $listed {if {$name in $labelled} continue; set name}]
} -result {0 {}}

test top-5 {a top cell without the pg label fails the label check, naming pg} -body {
    set dir [copy_built nolabel]
    set path [file join $dir vref.mag]
    set text [slurp $path]
    regsub -line {^rlabel metal5 \S+ \S+ \S+ \S+ \S+ pg$} $text {} text
    spill $path $text
    lassign [vref::top::label_check $path {vref pg x} {}] ok lines
    list $ok [lsearch -all -inline $lines FAIL*]
} -cleanup {
    file delete -force [file join $root build top_test_nolabel]
} -result {0 {{FAIL  label pg: probed by a bench or study, no label in the top cell}}}

test top-6 {a name that the loop-gain study inserts needs no label; any other does} -body {
    lassign [vref::top::label_check [file join $built vref.mag] {mg x} {mg}] ok1
    lassign [vref::top::label_check [file join $built vref.mag] {mg x} {}] ok2
    list $ok1 $ok2
} -result {1 0}

test top-7 {the label check refuses a missing or garbled top cell and an empty list} -body {
    set garbled [spill [file join $scratch garbled.mag] "magic\ntech ihp-sg13g2\nrect 1 2 3\n"]
    list [catch {vref::top::label_check [file join $scratch none.mag] {x} {}} e1] \
         [string match "no such file*" $e1] \
         [catch {vref::top::label_check $garbled {x} {}} e2] \
         [catch {vref::top::label_check [file join $built vref.mag] {} {}} e3] $e3
} -result {1 1 1 1 {no probed net to look for}}

test top-8 {probed nets come from v(xdut.NAME) in lower case; a missing file fails} -body {
    set path [spill [file join $scratch probes.sp] \
        ".nodeset v(xdut.PG)=0.8 v(xdut.x)=0.45\n.meas tran a find v(xdut.a1o) at=1u\nlet z = v(vref)\n"]
    list [vref::top::probed_nets [list $path]] \
        [catch {vref::top::probed_nets [list $path [file join $scratch none.sp]]} e] $e
} -result [list {a1o pg x} 1 "cannot read [file join $scratch none.sp]"]

test top-9 {the plan refuses a missing array cell} -body {
    set dir [copy_built missing]
    file delete [file join $dir vref_m4.mag]
    list [catch {vref::top::plan $sizes $dir} e] [string match "array cell vref_m4 is missing*" $e]
} -cleanup {
    file delete -force [file join $root build top_test_missing]
} -result {1 1}

test top-10 {the plan refuses arrays drawn from other sizes} -body {
    set text [slurp $sizes]
    regsub -line {^(    m4) 8$} $text {\1 2} text
    set other [spill [file join $scratch sizes_m4.tcl] $text]
    list [catch {vref::top::plan $other $built} e] [string match "*vref_m4 is * and the sizes file gives *drawn from other sizes*" $e]
} -result {1 1}

test top-11 {the plan refuses an array with a port more or a port less than the floorplan wires} -body {
    set dir [copy_built ports]
    set path [file join $dir vref_startup.mag]
    set text [slurp $path]
    spill $path [string map {" 0 pg\n" " 0 pq\n"} $text]
    set more [list [catch {vref::top::plan $sizes $dir} e] [string match "*vref_startup has a port pq*" $e]]
    spill $path [regsub -line {^rlabel metal2 \S+ \S+ \S+ \S+ \S+ pg\nport \d+ \S+$} $text {}]
    list {*}$more [catch {vref::top::plan $sizes $dir} e] [string match "*vref_startup has no port pg*" $e]
} -cleanup {
    file delete -force [file join $root build top_test_ports]
} -result {1 1 1 1}

test top-12 {a track's span joins the rects of its row that touch the label, and only those} -body {
    set rects {{0 0 1000 400} {1000 0 3000 100} {1000 300 3000 400} {5000 0 6000 400} {0 800 9000 1200}}
    list [vref::top::track_span $rects {0 0 400 400}] \
         [vref::top::track_span $rects {5000 0 5400 400}] \
         [vref::top::track_span $rects {0 500 400 700}]
} -result {{0 3000} {5000 6000} {}}

test top-13 {distance and clearance: both orders, just inside and just past the gap} -body {
    set a {0 0 400 400}
    set b {800 0 1200 400}
    list [vref::top::distance $a $b] [vref::top::distance $b $a] \
         [vref::top::clear $a [list $b] 400] [vref::top::clear $a [list $b] 401] \
         [vref::top::distance {0 0 300 400} {600 800 900 900}]
} -result {400.0 400.0 1 0 500.0}

test top-14 {every nMOS of the extraction sits on VSS and every pMOS on VDD} -body {
    # Magic's own extraction, not the project's merged one
    set status [catch {exec sh -c "cd '$root' && signoff extract signoff/vref.toml vref -D extraction=" 2>@1} out]
    set bodies [dict create]
    foreach line [split [slurp [file join $root build extracted vref.spice]] \n] {
        if {[regexp {^X\S+ \S+ \S+ \S+ (\S+) (sg13_lv_[np]mos) } $line -> body model]} {
            dict lappend bodies $model $body
        }
    }
    list $status [lsort -unique [dict get $bodies sg13_lv_nmos]] [lsort -unique [dict get $bodies sg13_lv_pmos]]
} -result {0 VSS VDD}

cleanupTests
