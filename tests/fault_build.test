package require tcltest
namespace import tcltest::*

# Each fault of signoff/vref.toml applied to a scratch copy of the project
# and built with the fault's own build command, as signoff builds it: the
# copy's layout must match its own schematic (signoff extract), so that a
# fault is caught by the circuit and never by a stale layout. A copy
# patched in the netlist alone must not match, and make build, whose
# extraction step matches first, stops on it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests kit_lvs kit_lvs.tcl]
source [file join $root vref netlist.tcl]

# the faults of a configuration as name -> {patch build}
proc faults {config} {
    set out [dict create]
    foreach table [kit_lvs::read_toml $config] {
        lassign $table kind key pairs
        if {$kind eq "array" && $key eq "fault"} {
            dict set out [dict get $pairs name] [list [dict get $pairs patch] [dict get $pairs build]]
        }
    }
    return $out
}

# A copy of the project's files (tracked and new, not ignored) under
# build/, the patch applied, the build run and the top cell extracted.
# Returns {build_status extract_status log}.
proc build_copy {name patch build} {
    global root
    set dir [file join $root build fault_build $name]
    file delete -force $dir
    file mkdir $dir
    foreach path [split [exec git -C $root ls-files -co --exclude-standard] \n] {
        if {![file exists [file join $root $path]]} {
            continue
        }
        file mkdir [file join $dir [file dirname $path]]
        file copy [file join $root $path] [file join $dir $path]
    }
    exec patch -s -p1 -d $dir -i [file join $root $patch]
    set built [catch {exec sh -c "cd '$dir' && $build" 2>@1} log]
    set matched [catch {exec sh -c "cd '$dir' && signoff extract signoff/vref.toml vref" 2>@1} said]
    return [list $built $matched "$log\n$said"]
}

set faults [faults [file join $root signoff vref.toml]]

test fault-build-1 {signoff/vref.toml names both faults, each built with make -B build} -body {
    lsort [dict keys $faults]
} -result {m4_quarter startup_removed}

foreach name [lsort [dict keys $faults]] {
    lassign [dict get $faults $name] patch build
    test fault-build-$name "the $name copy builds and its layout matches its schematic" -body {
        lassign [build_copy $name $patch $build] built matched log
        if {$built || $matched} {
            puts $log
        }
        list $build $built $matched
    } -result [list {make -B build} 0 0]
}

test fault-build-m4 {the m4_quarter copy's extraction holds M4 at a quarter: units on gate v4} -body {
    # M3 and M4 share the gate v4; the sizes count M4 in strings
    set copy [file join $root build fault_build m4_quarter]
    set sizes [vref::read_sizes [file join $copy vref sizes.tcl]]
    set want [expr {[dict get $sizes m3] + [dict get $sizes m4] * [dict get $sizes series m4]}]
    # units of the project's extraction: fingers (ng) of each instance
    set count 0
    foreach line [split [kit_lvs::slurp [file join $copy build vref extracted vref.spice]] \n] {
        if {[regexp {^X\S+ \S+ v4 \S+ \S+ sg13_lv_nmos } $line]} {
            incr count [expr {[regexp { ng=(\d+)} $line -> ng] ? $ng : 1}]
        }
    }
    list [dict get $sizes m4] [expr {$count == $want}]
} -result {2 1}

test fault-build-netlist-only {a copy with the pull-down taken out of the netlist alone stops the build and does not match} -body {
    lassign [build_copy netlist_only tests/cases/startup_netlist_only.patch {make -B build}] built matched log
    list $built $matched [regexp {the layout does not match the schematic: sg13_lv_nmos: \d+ in the layout, \d+ in the schematic} $log]
} -result {1 1 1}

file delete -force [file join $root build fault_build]
cleanupTests
