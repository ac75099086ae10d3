# Runs inside magic -dnull: draws the top cell vref from the arrays in
# build/vref/mag (or VREF_BUILD/mag) at vref/sizes.tcl (or VREF_SIZES), as
# vref/top.tcl plans it, and writes build/vref/gds_magic/vref.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build vref]
if {[info exists env(VREF_BUILD)]} {
    set out [file normalize $env(VREF_BUILD)]
}
set sizes [file join $root vref sizes.tcl]
if {[info exists env(VREF_SIZES)]} {
    set sizes [file normalize $env(VREF_SIZES)]
}

if {[catch {
    lappend auto_path [file join $root prim]
    package require prim
    source [file join $root vref top.tcl]
    set folder [file join $out mag]
    set plan [vref::top::plan $sizes $folder]

    cd $folder
    set top [file join $folder vref.mag]
    file delete -force $top
    ::magic::load vref -force
    foreach place [dict get $plan places] {
        lassign $place cell x y
        ::magic::getcell $cell 0 child 0 0 parent [expr {$x / 1000.0}]um [expr {$y / 1000.0}]um
    }
    foreach shape [dict get $plan paint] {
        lassign $shape layer x1 y1 x2 y2
        ::magic::box [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
        ::magic::paint $layer
    }
    foreach shape [dict get $plan labels] {
        lassign $shape net layer x1 y1 x2 y2
        ::magic::box [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
        ::magic::label $net c $layer
        set index [lsearch -exact $vref::top::ports $net]
        if {$index >= 0} {
            ::magic::port make [expr {$index + 1}]
        }
    }
    ::magic::select clear
    ::magic::save vref
    file mkdir [file join $out gds_magic]
    ::magic::gds write [file join $out gds_magic vref.gds]
} message]} {
    puts stderr "vref/draw_top.tcl: $message"
    exit 1
}
exit 0
