package require tcltest
namespace import tcltest::*

# Stand-in for signoff's lvs on ring_odd, which holds no device: Magic's
# flat extraction must give the one port VSS, on the substrate, and nothing else.

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc extract_flat {cell} {
    global root magicrc
    set dir [makeDirectory extract_$cell]
    set script [makeFile [join [list \
        "addpath [file join $root leaf]" \
        "load [file join $root build mag $cell.mag]" \
        "select top cell" \
        "flatten ${cell}_flat" \
        "load ${cell}_flat" \
        "extract path $dir" \
        "extract all" \
        "exit 0"] \n] extract_$cell.tcl $dir]
    exec env PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $magicrc $script < /dev/null >& [file join $dir magic.txt]
    set file [open [file join $dir ${cell}_flat.ext]]
    set records [split [read $file] \n]
    close $file
    return $records
}

test extract-1 {ring_odd extracts to one VSS net with no device} -body {
    set records [extract_flat ring_odd]
    list [lsearch -all -inline -regexp $records {^port }] \
        [lindex [lsearch -inline -regexp $records {^substrate }] 1] \
        [llength [lsearch -all -regexp $records {^(node|device|fet) }]]
} -match glob -result {{{port "VSS" 1 *}} VSS 0}

cleanupTests
