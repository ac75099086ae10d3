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

# instances of a group: NAME_i (fingers) or NAME_i_j (strings)
proc vref_count {text name} {
    llength [regexp -all -line -inline "^X${name}_\[0-9_\]+ " $text]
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
} -result {{.subckt vref VDD VSS VREF} {cap_cmim sg13_lv_nmos sg13_lv_pmos}}

test vref-netlist-2 {no m= and no ideal element; every MOS is one unit finger} -body {
    set text [vref_text]
    set odd {}
    foreach line [split $text \n] {
        if {[regexp {\mm=} $line] || [regexp {^[RCLVIEGFHB]} $line]} {
            lappend odd $line
        }
        if {[string match "X* sg13_lv_*" $line] && ![string match "* w=1u l=2u ng=1" $line]} {
            lappend odd $line
        }
    }
    set odd
} -result {}

test vref-netlist-3 {group sizes follow sizes.tcl, strings counted in units} -body {
    set sizes [vref_sizes]
    set text [vref_text]
    set series [dict get $sizes series]
    list [expr {[vref_count $text M4] == [dict get $sizes m4] * [dict get $series m4]}] \
        [expr {[vref_count $text M3] == [dict get $sizes m3]}] \
        [expr {[vref_count $text MR1] == [dict get $sizes mr1]}] \
        [expr {[vref_count $text MT1] == 2 * [dict get $sizes tail] * [dict get $series tail]}] \
        [expr {[vref_count $text MP4] == 3 * [dict get $sizes leg]}] \
        [expr {[vref_count $text MP7] == [dict get $sizes leg]}]
} -result {1 1 1 1 1 1}

test vref-netlist-4 {a string is units in series with one gate} -body {
    set lines [vref::strings M4 sg13_lv_nmos 2 3 v4 v4 VSS VSS]
    lmap line $lines {lrange $line 0 4}
} -result {{XM4_1_1 v4 v4 m4_1_1 VSS} {XM4_1_2 m4_1_1 v4 m4_1_2 VSS} {XM4_1_3 m4_1_2 v4 VSS VSS} {XM4_2_1 v4 v4 m4_2_1 VSS} {XM4_2_2 m4_2_1 v4 m4_2_2 VSS} {XM4_2_3 m4_2_2 v4 VSS VSS}}

test vref-netlist-5 {A1 takes d2 on the side of its output and VREF on its mirror's} -body {
    set text [vref_text]
    list [lrange [regexp -line -inline {^XMA1_1 .*$} $text] 0 0] [lrange [regexp -line -inline {^XMA2_1 .*$} $text] 0 0]
} -result {{{XMA1_1 a1d VREF a1t VDD sg13_lv_pmos w=1u l=2u ng=1}} {{XMA2_1 a1o d2 a1t VDD sg13_lv_pmos w=1u l=2u ng=1}}}

test vref-netlist-6 {a missing size, a count that is not whole and a missing string length are refused} -body {
    global vref_root
    set sizes [vref_sizes]
    set results {}
    foreach change [list [dict remove $sizes m4] [dict replace $sizes m3 59.4] \
                        [dict replace $sizes series [dict remove [dict get $sizes series] m6]]] {
        set path [makeFile "set sizes {$change}" vref_bad_sizes.tcl]
        catch {vref::read_sizes $path} message
        lappend results [string map [list $path PATH] $message]
    }
    set results
} -result {{PATH: no size for m4} {PATH: m3 is 59.4, not a positive count} {PATH: series length of m6 is '', not a positive count}}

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

# A1's polarity: with the inputs as drawn the operating point holds d2 at
# VREF; with them swapped the same nodesets end with A1's output at the
# rail, because the loop through M9, MP0 and the legs is then positive.
proc vref_polarity {name text} {
    global vref_root
    set folder [makeDirectory vref_polarity_$name]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set file [open [file join $folder vref.spice] w]
    puts -nonewline $file $text
    close $file
    set file [open [file join $vref_root benches dc.sp]]
    set bench [read $file]
    close $file
    set nodesets [join [regexp -all -inline -line {^\.nodeset .*$} $bench] \n]
    set deck [join [list "polarity $name" ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" \
                        ".include vref.spice" ".param vdd=1.2" "vdd vdd 0 1.2" "xdut vdd 0 vref vref" \
                        [string map {\{vdd-0.2\} 1.0} $nodesets] ".control" "set num_threads=1" "op" \
                        "print v(vref) v(xdut.d2) v(xdut.a1o)" ".endc" ".end"] \n]
    set file [open [file join $folder polarity.sp] w]
    puts $file $deck
    close $file
    set log [exec sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b polarity.sp 2>&1"]
    set found {}
    foreach name {v(vref) v(xdut.d2) v(xdut.a1o)} {
        if {![regexp -line "^[string map {( \\( ) \\) . \\.} $name] = (\\S+)" $log -> value]} {
            error "no $name in the polarity run"
        }
        lappend found $value
    }
    return $found
}

test vref-netlist-9 {A1 as drawn holds d2 at VREF; swapped, its output rails} -body {
    set text [vref_text]
    set swapped [regsub -all -line {^(XMA1_\d+ a1d) VREF } $text {\1 SWAP }]
    set swapped [regsub -all -line {^(XMA2_\d+ a1o) d2 } $swapped {\1 VREF }]
    set swapped [regsub -all -line {^(XMA1_\d+ a1d) SWAP } $swapped {\1 d2 }]
    lassign [vref_polarity drawn $text] vref d2 output
    lassign [vref_polarity swapped $swapped] swapped_vref swapped_d2 swapped_output
    list [expr {abs($d2 - $vref) < 0.01}] [expr {$output > 0.1 && $output < 0.6}] \
        [expr {$swapped_output > 1.1}] [expr {abs($swapped_d2 - $swapped_vref) > 0.1}]
} -result {1 1 1 1}

cleanupTests
