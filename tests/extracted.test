package require tcltest
namespace import tcltest::*

# The checksum check of the studies on the extraction (char/extracted.tcl)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char extracted.tcl]
set scratch [makeDirectory extracted_scratch]
set netlist [file join $root build vref extracted vref.spice]
set committed [file join $root char extracted]

proc result_file {name text} {
    global scratch
    char::spill [file join $scratch $name.tcl] $text
}

test extracted-1 {the committed results ran on the netlist that make build writes} -body {
    lassign [extracted::check $committed $extracted::studies [extracted::checksum $netlist]] ok lines
    list $ok [llength [lsearch -all $lines PASS*]]
} -result [list 1 [llength $extracted::studies]]

test extracted-2 {a changed extraction fails, and the line names both checksums} -body {
    set changed [file join $scratch changed.spice]
    char::spill $changed "[char::slurp $netlist]* one line more\n"
    set new [extracted::checksum $changed]
    set old [extracted::checksum $netlist]
    lassign [extracted::check $committed {psrr} $new] ok lines
    list $ok [expr {$new ne $old}] [string match "FAIL  extracted psrr ran on $old, the netlist that signs off is $new*" [lindex $lines 0]]
} -result {0 1 1}

test extracted-3 {a missing, garbled or checksum-less result fails; one good result does not hide it} -body {
    set sum [string repeat a 64]
    result_file good "set good {\n    netlist_sha256 $sum\n    db_1k -50\n}\n"
    result_file garbled "set garbled \{\n    netlist_sha256 $sum\n"
    result_file nosum "set nosum {\n    db_1k -50\n}\n"
    result_file short "set short {\n    netlist_sha256 abc123\n}\n"
    result_file other "set elsewhere {\n    netlist_sha256 $sum\n}\n"
    set out {}
    foreach name {missing garbled nosum short other} {
        lassign [extracted::check $scratch [list good $name] $sum] ok lines
        lappend out $ok [llength [lsearch -all $lines PASS*]] [llength [lsearch -all $lines FAIL*]]
    }
    set out
} -result {0 1 1 0 1 1 0 1 1 0 1 1 0 1 1}

test extracted-4 {no netlist, or no study to check, is an error} -body {
    list [catch {extracted::checksum [file join $scratch none.spice]} e1] [string match "no netlist *" $e1] \
         [catch {extracted::check $committed {} [string repeat a 64]} e2] $e2
} -result {1 1 1 {no study to check}}

test extracted-5 {the check on the command line exits 0 on the committed results} -body {
    set status [catch {exec tclsh [file join $root char extracted.tcl] check 2>@1} out]
    list $status [regexp -all -line {^PASS  extracted } $out]
} -result [list 0 [llength $extracted::studies]]

test extracted-6 {an unknown study is refused} -body {
    list [catch {extracted::study nokit_study $netlist} e] $e
} -result {1 {unknown study "nokit_study"; the studies are psrr, noise, stability, crossings}}

test extracted-7 {a result on the right netlist that misses its limits fails, naming the miss} -body {
    set sum [string repeat b 64]
    result_file missed "set missed {\n    netlist_sha256 $sum\n    misses {{margin 59.9 deg at ss -20 1.32, under 60.0}}\n}\n"
    result_file met "set met {\n    netlist_sha256 $sum\n    misses {}\n}\n"
    lassign [extracted::check $scratch {met missed} $sum] ok lines
    list $ok $lines
} -result [list 0 [list "PASS  extracted met ran on the netlist that signs off ([string repeat b 64])" \
    "FAIL  extracted missed misses its limits: margin 59.9 deg at ss -20 1.32, under 60.0"]]

test extracted-8 {MN2 of the extraction gets its schematic name; none or two is an error} -body {
    set one "X57 pg a1o x VSS sg13_lv_nmos w=32u l=2u ng=32\nX58 a1o x a1t VDD sg13_lv_pmos w=4u l=2u\n"
    set two "${one}X59 pg a1o x VSS sg13_lv_nmos w=1u l=2u\n"
    list [lindex [split [extracted::named_mn2 $one] \n] 0] \
        [catch {extracted::named_mn2 "X58 a1o x a1t VDD sg13_lv_pmos w=4u l=2u\n"} e1] $e1 \
        [catch {extracted::named_mn2 $two}]
} -result {{XMN2 pg a1o x VSS sg13_lv_nmos w=32u l=2u ng=32} 1 {the extraction holds 0 devices with gate a1o between pg and x, not one} 1}

cleanupTests
