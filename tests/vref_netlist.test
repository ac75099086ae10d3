package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] vref netlist.tcl]
set vref_root [file dirname [file dirname [file normalize [info script]]]]

proc vref_sizes {} {
    global vref_root
    vref::read_sizes [file join $vref_root vref sizes.tcl]
}

proc vref_text {} {
    vref::netlist_text [vref_sizes]
}

# unit fingers of a group: the sum of ng over its instances, NAME or
# NAME_i (one per stage of a string)
proc vref_fingers {text name} {
    set total 0
    foreach {line count} [regexp -all -line -inline "^X${name}(?:_\[0-9\]+)* .* ng=(\[0-9\]+)$" $text] {
        incr total $count
    }
    return $total
}

test vref-netlist-1 {the block has the ports VDD VSS VREF and only kit devices} -body {
    set text [vref_text]
    set models {}
    foreach line [split [string trim $text] \n] {
        if {[string match X* $line]} {
            lappend models [lindex [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*] end]
        } elseif {![string match "\\**" $line] && ![string match .* $line]} {
            lappend models "not an instance: $line"
        }
    }
    list [lindex [regexp -line -inline {^\.subckt .*$} $text] 0] [lsort -unique $models]
} -result {{.subckt vref VDD VSS VREF} {sg13_lv_nmos sg13_lv_pmos}}

test vref-netlist-2 {no m= and no ideal element; every MOS is N unit fingers, w = N um, l = 2 um, but the start-up pull-up stages, 0.15 um by 2 um} -body {
    set odd {}
    foreach form {folded units} {
        set stages 0
        foreach line [split [vref::netlist_text [vref_sizes] $form] \n] {
            if {[regexp {\mm=} $line] || [regexp {^[RCLVIEGFHB]} $line]} {
                lappend odd $line
            }
            if {[string match "XMSU_* sg13_lv_*" $line]} {
                if {[regexp { sg13_lv_pmos w=0.15u l=2u ng=1$} $line]} {
                    incr stages
                } else {
                    lappend odd $line
                }
            } elseif {[string match "X* sg13_lv_*" $line]
                && !([regexp { w=(\d+)u l=2u ng=(\d+)$} $line -> w ng] && $w == $ng)} {
                lappend odd $line
            }
        }
        if {$stages != [dict get [vref_sizes] startup_stack]} {
            lappend odd "$form: $stages pull-up stages"
        }
    }
    set odd
} -result {}

test vref-netlist-3 {group sizes follow sizes.tcl, strings counted in units, folded, joined and as units} -body {
    set sizes [vref_sizes]
    set series [dict get $sizes series]
    set found {}
    foreach form {folded joined units} {
        set text [vref::netlist_text $sizes $form]
        set legs [expr {[dict get $sizes leg] * [dict get $series leg]}]
        foreach {name expected} [list M4 [expr {[dict get $sizes m4] * [dict get $series m4]}] \
                                     M3 [dict get $sizes m3] MR1 [dict get $sizes mr1] \
                                     MN2 [dict get $sizes mn2] \
                                     MT1 [expr {2 * [dict get $sizes tail] * [dict get $series tail]}] \
                                     MP2 $legs MP4 [expr {3 * $legs}] MP7 $legs \
                                     MPA [expr {[dict get $sizes a1_tail] * [dict get $series leg]}] \
                                     MSP [expr {[dict get $sizes startup_pull] * [dict get $series startup_pull]}]] {
            if {$form eq "units"} {
                set count [llength [regexp -all -line -inline "^X${name}_\[0-9_\]+ .* ng=1$" $text]]
            } else {
                set count [vref_fingers $text $name]
            }
            lappend found [expr {$count == $expected}]
        }
    }
    lsort -unique $found
} -result 1

test vref-netlist-4 {strings are stages in series with one gate: joined, one instance a stage; folded and as units, each string with middle nodes of its own} -body {
    list [lmap line [vref::strings joined M4 sg13_lv_nmos 2 3 v4 v4 VSS VSS] {lrange $line 0 4}] \
        [lmap line [vref::strings folded M4 sg13_lv_nmos 2 3 v4 v4 VSS VSS] {lrange $line 0 4}] \
        [lmap line [vref::strings units M4 sg13_lv_nmos 2 3 v4 v4 VSS VSS] {lrange $line 0 4}] \
        [lindex [vref::strings folded M4 sg13_lv_nmos 2 3 v4 v4 VSS VSS] 0 end]
} -result {{{XM4_1 v4 v4 m4_1 VSS} {XM4_2 m4_1 v4 m4_2 VSS} {XM4_3 m4_2 v4 VSS VSS}} {{XM4_1_1 v4 v4 m4_1_1 VSS} {XM4_1_2 m4_1_1 v4 m4_1_2 VSS} {XM4_1_3 m4_1_2 v4 VSS VSS} {XM4_2_1 v4 v4 m4_2_1 VSS} {XM4_2_2 m4_2_1 v4 m4_2_2 VSS} {XM4_2_3 m4_2_2 v4 VSS VSS}} {{XM4_1_1 v4 v4 m4_1_1 VSS} {XM4_1_2 m4_1_1 v4 m4_1_2 VSS} {XM4_1_3 m4_1_2 v4 VSS VSS} {XM4_2_1 v4 v4 m4_2_1 VSS} {XM4_2_2 m4_2_1 v4 m4_2_2 VSS} {XM4_2_3 m4_2_2 v4 VSS VSS}} ng=1}

test vref-netlist-5 {A1 takes x on the side of its output and VREF on its mirror's, both on tail a1t} -body {
    set text [vref_text]
    set found {}
    foreach name {MA1 MA2} {
        # the first string, from its drain to its source
        set stages [regexp -all -line -inline "^X${name}_1(?:_\\d+)? \\S+ \\S+ \\S+" $text]
        lappend found [lrange [lindex $stages 0] 1 2] [lindex $stages end 3]
    }
    set found
} -result {{a1d VREF} a1t {a1o x} a1t}

test vref-netlist-10 {M2 drains into MN2, MN2 into the diode MP2 that sets pg; no master, M8, M9 or CC} -body {
    set text [vref_text]
    set mp2 [regexp -all -line -inline {^XMP2_\d+_\d+ \S+ \S+ \S+} $text]
    list [lrange [lindex [regexp -line -inline {^XM2_1_1 .*$} $text] 0] 1 3] \
        [lrange [lindex [regexp -line -inline {^XMN2 .*$} $text] 0] 1 4] \
        [lindex $mp2 0] [lrange [lindex [regexp -line -inline {^XMP2_\d+_\d+ \S+ \S+ VDD VDD } $text] 0] 2 4] \
        [regexp -line {^XMP0|^XM8|^XM9|cap_cmim} $text]
} -result {{x d1 m2_1_1} {pg a1o x VSS} {XMP2_1_1 pg pg mp2_1_1} {pg VDD VDD} 0}

test vref-netlist-11 {a form other than folded, joined or units is refused} -body {
    vref::netlist_text [vref_sizes] flat
} -returnCodes error -result {netlist form is 'flat', not folded, joined or units}

test vref-netlist-6 {a missing size, a count that is not whole and a missing string length are refused} -body {
    global vref_root
    set sizes [vref_sizes]
    set results {}
    foreach change [list [dict remove $sizes m4] [dict replace $sizes m3 59.4] \
                        [dict replace $sizes series [dict remove [dict get $sizes series] leg]]] {
        set path [makeFile "set sizes {$change}" vref_bad_sizes.tcl]
        catch {vref::read_sizes $path} message
        lappend results [string map [list $path PATH] $message]
    }
    set results
} -result {{PATH: no size for m4} {PATH: m3 is 59.4, not a positive count} {PATH: series length of leg is '', not a positive count}}

test vref-netlist-7 {a missing or garbled sizes file is refused} -body {
    set path [makeFile "set sizes \{m1 2" vref_truncated_sizes.tcl]
    list [catch {vref::read_sizes [file join [temporaryDirectory] none.tcl]} one] \
        [catch {vref::read_sizes $path} two] [string match {*missing close-brace*} $two]
} -result {1 1 1}

test vref-netlist-8 {the dc bench loads VREF with 1 to 1.3 pF of gate at every corner} -body {
    global vref_root
    set file [open [file join $vref_root benches dc.sp]]
    set load [lindex [regexp -line -inline {^xload .*$} [read $file]] 0]
    close $file
    set folder [makeDirectory vref_load]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set found {}
    foreach {corner vref} {tt 0.465 ss 0.511 ff 0.419} {
        set deck [join [list "load" ".lib cornerMOSlv.lib mos_$corner" $load "vg vref 0 dc $vref ac 1" \
                            ".control" "set num_threads=1" "ac lin 1 1k 1k" \
                            "print abs(imag(i(vg)))/(2*pi*1k)" ".endc" ".end"] \n]
        set path [file join $folder load_$corner.sp]
        set file [open $path w]
        puts $file $deck
        close $file
        set log [exec sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b load_$corner.sp 2>&1"]
        regexp {= (\S+)} [lindex [regexp -line -inline {^abs.*$} $log] 0] -> farad
        lappend found [expr {$farad >= 1e-12 && $farad <= 1.3e-12}]
    }
    set found
} -result {1 1 1}

# A1's polarity. An operating point does not show it, because .op finds
# the equilibrium with x at VREF whichever way round the inputs are. The
# pulse of vref/kick.tcl does: as drawn x settles; with the inputs swapped
# the loop through MN2 is positive and x runs away.
source [file join $vref_root vref kick.tcl]

proc vref_pulse {name text} {
    set path [makeFile $text vref_$name.spice]
    lassign [kick::pulse $path [file join [temporaryDirectory] vref_pulse_$name]] operating trace
    set x [lindex [kick::judge $operating $trace] 0]
    list [lindex $x 3] [expr {[lindex [dict get $trace x] end] - [dict get $operating x]}]
}

test vref-netlist-9 {A1 as drawn settles after the pulse; with its inputs swapped, x runs away} -body {
    set text [vref_text]
    set swapped [regsub -all -line {^(XMA1(?:_\d+)? \S+) VREF } $text {\1 SWAP }]
    set swapped [regsub -all -line {^(XMA2(?:_\d+)? \S+) x } $swapped {\1 VREF }]
    set swapped [regsub -all -line {^(XMA1(?:_\d+)? \S+) SWAP } $swapped {\1 x }]
    lassign [vref_pulse drawn $text] drawn drawn_end
    lassign [vref_pulse swapped $swapped] swapped swapped_end
    list $drawn [expr {abs($drawn_end) < 0.0005}] $swapped [expr {abs($swapped_end) > 0.05}]
} -result {1 1 0 1}

# VREF and the supply current of NAME's netlist TEXT at tt, 27 C, with the
# dc bench's load and nodesets
proc vref_op {name text} {
    global vref_root
    set path [makeFile $text vref_op_$name.spice]
    set nodesets [regexp -all -inline -line {^\.nodeset .*$} [char::slurp [file join $vref_root benches dc.sp]]]
    set deck [join [list "fold $name" ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" \
                        ".include $path" ".param vdd=1.2" ".temp 27" "vdd vdd 0 {vdd}" "xdut vdd 0 vref vref" \
                        "xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1" {*}$nodesets \
                        ".control" "set num_threads=1" "op" "print v(vref) abs(i(vdd))" ".endc" ".end"] \n]
    set log [char::run [file join [temporaryDirectory] vref_op_$name] op $deck]
    if {![regexp -line {^v\(vref\) = (\S+)} $log -> vref] || ![regexp -line {^abs\(i\(vdd\)\) = (\S+)} $log -> supply]} {
        error "the $name run printed no VREF or supply current"
    }
    list $vref $supply
}

test vref-netlist-12 {the operating point at tt, 27 C of the folded netlist against units and joined: VREF within 0.1 mV, supply within 0.1 %} -body {
    set sizes [vref_sizes]
    lassign [vref_op folded [vref::netlist_text $sizes folded]] vref supply
    set out {}
    foreach form {units joined} {
        lassign [vref_op $form [vref::netlist_text $sizes $form]] other_vref other_supply
        lappend out [expr {abs($vref - $other_vref) <= 1e-4}] [expr {abs($supply / $other_supply - 1) <= 1e-3}]
    }
    set out
} -result {1 1 1 1}

cleanupTests
