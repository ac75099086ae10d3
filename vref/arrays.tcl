# The reference's arrays as a list of instances for prims/build.tcl, from
# vref/sizes.tcl or the sizes file that VREF_SIZES names
source [file join [file dirname [file normalize [info script]]] floorplan.tcl]
set instances [vref::floorplan::instances [expr {[info exists env(VREF_SIZES)]
    ? [file normalize $env(VREF_SIZES)] : [file join $vref::floorplan::root vref sizes.tcl]}]]
