# Kit LVS stand-in: tclsh tests/kit_lvs/run.tcl [CONFIG ...]
# Exit 1 when a cell fails, 2 when the check itself cannot start.

source [file join [file dirname [file normalize [info script]]] kit_lvs.tcl]
cd $kit_lvs::root

set configs $argv
if {![llength $configs]} {
    set configs {signoff/prims.toml}
}
if {[catch {kit_lvs::check $configs signoff/pending build/kit_lvs} results]} {
    puts "FAIL  kit_lvs: $results"
    exit 2
}
set failed 0
foreach result $results {
    puts [kit_lvs::line $result]
    if {[lindex $result 1] eq "fail"} {
        incr failed
    }
}
exit [expr {$failed > 0}]
