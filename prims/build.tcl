# Runs inside magic -dnull: draws every instance of prims/instances.tcl into
# build/mag and writes its netlist into build/spice. PRIMS_INSTANCES and
# PRIMS_BUILD point elsewhere for tests. Every description is made before
# anything is written, so a bad instance leaves no files behind.

set root [file dirname [file dirname [file normalize [info script]]]]
set list_file [file join $root prims instances.tcl]
set out [file join $root build]
if {[info exists env(PRIMS_INSTANCES)]} {
    set list_file [file normalize $env(PRIMS_INSTANCES)]
}
if {[info exists env(PRIMS_BUILD)]} {
    set out [file normalize $env(PRIMS_BUILD)]
}

if {[catch {
    lappend auto_path [file join $root prim]
    package require prim
    source $list_file

    set descriptions {}
    dict for {name command} $instances {
        dict set descriptions $name [eval $command]
    }

    # leaves are found as ../../leaf, so the written paths stay relative
    file mkdir [file join $out mag] [file join $out spice] [file join $out gds_magic]
    cd [file join $out mag]
    set here [file split [pwd]]
    set there [file split [file join $root leaf]]
    set common 0
    while {$common < [llength $here] && [lindex $here $common] eq [lindex $there $common]} {
        incr common
    }
    set up [lrepeat [expr {[llength $here] - $common}] ..]
    addpath [file join {*}$up {*}[lrange $there $common end]]
    dict for {name desc} $descriptions {
        prim::draw $desc $name.mag
        ::magic::gds write [file join $out gds_magic $name.gds]
        prim::netlist $desc [file join $out spice $name.spice]
    }
} message]} {
    puts stderr "prims: $message"
    exit 1
}
exit 0
