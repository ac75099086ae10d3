package require tcltest
namespace import tcltest::*

# The project's extraction (vref/merge.tcl): Magic's netlist with parallel
# fingers merged, against Magic's own.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root vref merge.tcl]
source [file join $root char spice.tcl]
set magic_path [file join $root build extracted vref.spice]
set merged_path [file join $root build vref extracted vref.spice]

proc cell {args} {
    return "* test extraction\n.subckt vref VDD VSS VREF\n[join $args \n]\n.ends vref\n"
}

# devices of a netlist's X lines as {model nets w(SI) fingers params}
proc devices {text} {
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+ \S+ \S+ \S+) (\S+) (.*)$} $line -> nets model rest]} {
            continue
        }
        set params [dict create]
        foreach word $rest {
            lassign [split $word =] key val
            dict set params $key $val
        }
        set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
        lappend out [list $model $nets [vref::merge::value [dict get $params w]] $fingers $params]
    }
    return $out
}

test merge-1 {numbers with and without a scale, and a word that is no number} -body {
    list {*}[lmap word {30f 0.55u 2meg 1e-6 3} {format %.4g [vref::merge::value $word]}] \
        [catch {vref::merge::value 1x} e] $e
} -result {3e-14 5.5e-07 2e+06 1e-06 3 1 {"1x" is not a number}}

test merge-2 {two fingers on the same nets, one turned, become one instance of ng 2 with summed w and areas} -body {
    lassign [vref::merge::netlist [cell \
        "X1 a g b VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=2u" \
        "X2 b g a VSS sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=1u l=2u" \
        "C1 a VSS 1f"]] text counts
    list [lsearch -all -inline -regexp [split $text \n] {^[XC]}] $counts
} -result {{{X1 a g b VSS sg13_lv_nmos ad=8p pd=10u as=8p ps=10u w=2u l=2u ng=2} {C1 a VSS 1f}} {2 1 1}}

test merge-3 {fingers of another gate, body, length or width stay apart, in either order} -body {
    set lines {
        "X1 a g b VSS sg13_lv_nmos w=1u l=2u"
        "X2 a h b VSS sg13_lv_nmos w=1u l=2u"
        "X3 a g b VDD sg13_lv_nmos w=1u l=2u"
        "X4 a g b VSS sg13_lv_nmos w=1u l=4u"
        "X5 a g b VSS sg13_lv_nmos w=2u l=2u"
        "X6 a g b VSS sg13_lv_pmos w=1u l=2u"
    }
    lassign [vref::merge::netlist [cell {*}$lines]] - forward
    lassign [vref::merge::netlist [cell {*}[lreverse $lines]]] - backward
    list $forward $backward
} -result {{6 6 0} {6 6 0}}

test merge-4 {a garbled or missing extraction is refused} -body {
    set cases [list \
        [cell "X1 a g b sg13_lv_nmos w=1u l=2u"] \
        [cell "X1 a g b VSS sg13_lv_nmos w=1u l=2u junk"] \
        [cell "X1 a g b VSS sg13_lv_nmos l=2u"] \
        [cell "X1 a g b VSS sg13_lv_nmos w=1x l=2u"] \
        [cell "X1 a g b VSS sg13_lv_nmos w=2u l=2u ng=2"] \
        [cell "X1 a g b VSS sg13_lv_nmos w=1u l=2u" "C1 a VSS"] \
        [cell "X1 a g b VSS sg13_lv_nmos w=1u l=2u" ".include other.spice"] \
        "X1 a g b VSS sg13_lv_nmos w=1u l=2u\n" \
        ".subckt vref VDD VSS VREF\nX1 a g b VSS sg13_lv_nmos w=1u l=2u\n" \
        [cell "C1 a VSS 1f"] \
        ""]
    set refused [lmap text $cases {catch {vref::merge::netlist $text}}]
    lappend refused [catch {exec tclsh [file join $root vref merge.tcl] [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice]}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# the built netlists: Magic's as signoff extract writes it without the
# project's extraction, and the merged one of make build
exec sh -c "cd '$root' && signoff extract signoff/vref.toml vref -D extraction=" 2>@1
set magic_text [char::slurp $magic_path]
set merged_text [char::slurp $merged_path]

test merge-5 {the merged extraction holds Magic's fingers and widths, model by model and on every set of nets} -body {
    set sums [dict create]
    foreach {kind text} [list magic $magic_text merged $merged_text] {
        foreach dev [devices $text] {
            lassign $dev model nets w fingers
            lassign $nets d g s b
            set key [list $model [lsort [list $d $s]] $g $b]
            dict set sums $kind $model fingers [expr {[dict exists $sums $kind $model fingers] ? [dict get $sums $kind $model fingers] + $fingers : $fingers}]
            dict set sums $kind $model w [expr {[dict exists $sums $kind $model w] ? [dict get $sums $kind $model w] + $w : $w}]
            dict set sums $kind nets $key [expr {[dict exists $sums $kind nets $key] ? [dict get $sums $kind nets $key] + $w : $w}]
        }
    }
    set out {}
    foreach model {sg13_lv_nmos sg13_lv_pmos} {
        lappend out [expr {[dict get $sums magic $model fingers] == [dict get $sums merged $model fingers]}] \
                    [expr {abs([dict get $sums magic $model w] - [dict get $sums merged $model w]) < 1e-12}]
    }
    set differ 0
    dict for {key w} [dict get $sums magic nets] {
        if {![dict exists $sums merged nets $key] || abs([dict get $sums merged nets $key] - $w) > 1e-12} {
            incr differ
        }
    }
    lappend out $differ [expr {[dict size [dict get $sums magic nets]] == [dict size [dict get $sums merged nets]]}] \
        [expr {[llength [devices $merged_text]] < [llength [devices $magic_text]]}]
} -result {1 1 1 1 0 1 1}

test merge-6 {every capacitor of Magic's extraction is kept, with its value} -body {
    set magic [lsort [regexp -all -inline -line {^C.*$} $magic_text]]
    set merged [lsort [regexp -all -inline -line {^C.*$} $merged_text]]
    list [expr {[llength $magic] > 1000}] [expr {$magic eq $merged}]
} -result {1 1}

# VREF and the supply current at tt, 27 C, the nodesets of the dc bench
proc op_of {name path} {
    global root
    set nodesets [regexp -all -inline -line {^\.nodeset .*$} [char::slurp [file join $root benches dc.sp]]]
    set deck [join [list "op $name" ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" \
                        ".include $path" ".param vdd=1.2" ".temp 27" "vdd vdd 0 {vdd}" "xdut vdd 0 vref vref" \
                        "xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1" {*}$nodesets \
                        ".control" "set num_threads=1" "op" "print v(vref) abs(i(vdd))" ".endc" ".end"] \n]
    set log [char::run [file join [temporaryDirectory] merge_op_$name] op $deck]
    if {![regexp -line {^v\(vref\) = (\S+)} $log -> vref] || ![regexp -line {^abs\(i\(vdd\)\) = (\S+)} $log -> supply]} {
        error "the $name run printed no VREF or supply current"
    }
    list $vref $supply
}

test merge-7 {one operating point of both netlists at tt, 27 C: VREF within 0.1 mV, supply within 0.1 %} -body {
    lassign [op_of magic $magic_path] vref supply
    lassign [op_of merged $merged_path] other_vref other_supply
    list [expr {abs($vref - $other_vref) <= 1e-4}] [expr {abs($supply / $other_supply - 1) <= 1e-3}] \
        [expr {$vref > 0.3 && $supply > 1e-7}]
} -result {1 1 1}

cleanupTests
