# Floorplan of the reference: its arrays from a sizes file, each drawn by a
# primitive and written with its netlist from one description.
#   tclsh vref/floorplan.tcl area [SIZES]     the area table, before drawing
#   tclsh vref/floorplan.tcl checks [FOLDER]  each array's geometry checks
#                                              on the drawn .mag files
# Exit 0 on a pass (the area table always passes: its last line says
# whether the total lies within the stretch row), 1 on a failed check, 2 on
# input it cannot read.

namespace eval vref::floorplan {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the stretch row of the specification (area of vref) and the share of
    # the arrays' area budgeted for the wiring between them
    variable stretch_um2 30000
    variable wiring_share 0.25

    # rows of the legs: 76 strings turn onto themselves in 2 or 4 rows
    variable legs_rows 4
}

lappend auto_path [file join $vref::floorplan::root prim]
package require prim
source [file join $vref::floorplan::root vref netlist.tcl]
source [file join $vref::floorplan::root prims legs.tcl]

# The rows of a pair of counts A and B: the first of CHOICES that gives a
# common centroid
proc vref::floorplan::pair_rows {name a b choices} {
    foreach rows $choices {
        if {![catch {prim::pair_rows $a $b $rows}]} {
            return $rows
        }
    }
    error "$name: $a:$b has no common centroid in [join $choices {, }] rows"
}

# The arrays of the reference from a sizes file, in floorplan order. Each is
# a dict: name, command (makes its description), check (centroid, mirror or
# none; dummies and ring run on every array), nets (port -> net of the
# reference), devices (device of the reference -> units) and parts (device
# of the description -> device of the reference; * for all of them).
proc vref::floorplan::arrays {sizes_path} {
    variable legs_rows
    set sizes [vref::read_sizes $sizes_path]
    set series [dict get $sizes series]
    dict with sizes {}
    set out {}

    # pMOS legs on pg: the diode MP2 on G, the legs on D1 to D7
    set leg_length [dict get $series leg]
    set nets [dict create G pg S VDD VDD VDD VSS VSS]
    set devices [dict create]
    set parts [dict create]
    set k 0
    foreach {device drain multiple} $vref::legs {
        set device [string toupper $device]
        if {$drain eq "pg"} {
            dict set parts R $device
        } else {
            dict set nets D[incr k] $drain
            dict set parts M$k $device
        }
        dict set devices $device [expr {$multiple * $leg * $leg_length}]
    }
    dict set nets D[incr k] a1t
    dict set parts M$k MPA
    dict set devices MPA [expr {$a1_tail * $leg_length}]
    lappend out [dict create name vref_legs check mirror nets $nets devices $devices parts $parts \
        command [list prims::legs vref_legs $sizes_path $legs_rows]]

    # current source: M1 and M2 on one gate, sources apart
    set rows [pair_rows vref_source $m1 $m2 {3 2 1}]
    lappend out [dict create name vref_source check centroid parts {A M1 B M2} \
        nets {DA d1 DB x G d1 SA VSS SB r VSS VSS} \
        devices [dict create M1 [expr {$m1 * [dict get $series m1]}] M2 [expr {$m2 * [dict get $series m2]}]] \
        command [list prim::pair vref_source nmos $m1 $m2 -rows $rows -gates shared -sources separate \
                     -series [list [dict get $series m1] [dict get $series m2]]]]

    # MR1: a long-L stack from VSS to r, its gate on VREF
    lappend out [dict create name vref_mr1 check none nets {A VSS B r G VREF VSS VSS} parts {* MR1} \
        devices [dict create MR1 $mr1] command [list prim::stack vref_mr1 nmos $mr1]]

    # the pair on s1: M3 in single units, M6 in strings at the centre
    set rows [pair_rows vref_s1 $m3 $m6 {3 1}]
    lappend out [dict create name vref_s1 check centroid parts {A M3 B M6} \
        nets {DA n3 GA v4 DB v6 GB v6 S s1 VSS VSS} \
        devices [dict create M3 $m3 M6 [expr {$m6 * [dict get $series m6]}]] \
        command [list prim::pair vref_s1 nmos $m3 $m6 -rows $rows -series [list 1 [dict get $series m6]]]]

    # the pair on s2: M5 and M7
    set rows [pair_rows vref_s2 $m5 $m7 {1 2 3}]
    lappend out [dict create name vref_s2 check centroid parts {A M5 B M7} \
        nets {DA n5 GA v6 DB VREF GB VREF S s2 VSS VSS} \
        devices [dict create M5 [expr {$m5 * [dict get $series m5]}] M7 [expr {$m7 * [dict get $series m7]}]] \
        command [list prim::pair vref_s2 nmos $m5 $m7 -rows $rows \
                     -series [list [dict get $series m5] [dict get $series m7]]]]

    # M4, the diode whose threshold VREF reports
    set rows [expr {$m4 % 2 ? 1 : 2}]
    lappend out [dict create name vref_m4 check none nets {v4 v4 GND VSS VSS VSS} parts {M4 M4} \
        devices [dict create M4 [expr {$m4 * [dict get $series m4]}]] \
        command [list prim::group vref_m4 nmos [list [list M4 v4 v4 GND $m4 [dict get $series m4]]] -rows $rows]]

    # the tail mirrors, each sink against its diode
    foreach k {1 2} source {s1 s2} {
        lappend out [dict create name vref_tail$k check mirror parts [list R MTR$k M1 MT$k] \
            nets [list G vt$k D1 $source S VSS VSS VSS] \
            devices [dict create MTR$k [expr {$tail * [dict get $series tail]}] \
                                 MT$k [expr {2 * $tail * [dict get $series tail]}]] \
            command [list prim::mirror vref_tail$k nmos 2 -reference $tail -rows 2 -series [dict get $series tail]]]
    }

    # the cascodes on vc
    set cascodes [list [list M3C PWR vc n3 $m3c 1] [list M5C PWR vc n5 $m5c 1] [list MC vc vc VREF $mc 1]]
    set rows [expr {($m3c + $m5c + $mc) % 2 ? 1 : 2}]
    lappend out [dict create name vref_cascodes check none nets {PWR VDD VREF VREF n3 n3 n5 n5 vc vc VSS VSS} \
        parts {M3C M3C M5C M5C MC MC} \
        devices [dict create M3C $m3c M5C $m5c MC $mc] \
        command [list prim::group vref_cascodes nmos $cascodes -rows $rows]]

    # A1's load and MN2
    set a1_loads [list [list MA3 a1d a1d GND $a1_load [dict get $series a1_load]] \
                       [list MA4 a1o a1d GND $a1_load [dict get $series a1_load]] \
                       [list MN2 pg a1o x $mn2 1]]
    set slots [expr {2 * $a1_load * [dict get $series a1_load] + $mn2}]
    lappend out [dict create name vref_a1_load check none parts {MA3 MA3 MA4 MA4 MN2 MN2} \
        nets {GND VSS a1d a1d a1o a1o pg pg x x VSS VSS} \
        devices [dict create MA3 [expr {$a1_load * [dict get $series a1_load]}] \
                             MA4 [expr {$a1_load * [dict get $series a1_load]}] MN2 $mn2] \
        command [list prim::group vref_a1_load nmos $a1_loads -rows [expr {$slots % 2 ? 1 : 2}]]]

    # A1's inputs and the start-up diodes
    set inputs [list [list MA1 a1d VREF a1t $a1_input [dict get $series a1_input]] \
                     [list MA2 a1o x a1t $a1_input [dict get $series a1_input]]]
    set upper PWR
    set diodes [dict create]
    for {set i 1} {$i <= $startup_diodes} {incr i} {
        lappend inputs [list MSD$i u$i u$i $upper 1 1]
        dict set diodes MSD$i 1
        set upper u$i
    }
    set nets [dict create PWR VDD VREF VREF a1d a1d a1o a1o a1t a1t x x VDD VDD VSS VSS]
    for {set i 1} {$i <= $startup_diodes} {incr i} {
        dict set nets u$i u$i
    }
    set parts [dict create MA1 MA1 MA2 MA2]
    dict for {diode -} $diodes {
        dict set parts $diode $diode
    }
    lappend out [dict create name vref_a1_input check none nets $nets parts $parts \
        devices [dict merge [dict create MA1 [expr {$a1_input * [dict get $series a1_input]}] \
                                         MA2 [expr {$a1_input * [dict get $series a1_input]}]] $diodes] \
        command [list prim::group vref_a1_input pmos $inputs]]

    # the start-up pull-up, narrow units from the last diode to su
    lappend out [dict create name vref_msu check none parts {* MSU} \
        nets [list A u$startup_diodes B su G VSS VDD VDD VSS VSS] \
        devices [dict create MSU $startup_stack] \
        command [list prim::stack vref_msu pmos_narrow $startup_stack]]

    # the start-up sense and pull-down
    set startup [list [list MSN su d1 GND $startup_sense [dict get $series startup_sense]] \
                      [list MSP pg su GND $startup_pull [dict get $series startup_pull]]]
    lappend out [dict create name vref_startup check none nets {GND VSS d1 d1 pg pg su su VSS VSS} \
        parts {MSN MSN MSP MSP} \
        devices [dict create MSN [expr {$startup_sense * [dict get $series startup_sense]}] \
                             MSP [expr {$startup_pull * [dict get $series startup_pull]}]] \
        command [list prim::group vref_startup nmos $startup]]
    return $out
}

# Units of each device of the reference in an array's description: every
# kit device that is not a dummy, and every string of a string cell, named
# back through the array's parts. A device with no part is an error.
proc vref::floorplan::drawn_units {array desc} {
    set parts [dict get $array parts]
    set out [dict create]
    foreach device [dict get $desc devices] {
        lassign $device name model terminals
        if {[dict exists $desc cells $model]} {
            # a string cell: its strings, named DEVICE_J in the instance name
            if {![regexp {_strings?_?([0-9_]+)$} $model -> lengths]} {
                error "[dict get $array name]: cell $model gives no string lengths"
            }
            set lengths [split $lengths _]
            set tokens [split $name _]
            if {[llength $tokens] != 2 * [llength $lengths]} {
                error "[dict get $array name]: instance $name does not name the [llength $lengths] strings of $model"
            }
            foreach {part j} $tokens length $lengths {
                dict incr out [part_device $array $part] $length
            }
            continue
        }
        # a dummy has every terminal on the rail
        if {[llength [lsort -unique $terminals]] == 1 && [lindex $terminals 0] in {VSS VDD}} {
            continue
        }
        if {[regexp {^(.*[0-9])_[0-9]+$} $name -> part] && [dict exists $parts $part]} {
        } elseif {[regexp {^(.*[^0-9])[0-9]+$} $name -> part] && [dict exists $parts $part]} {
        } else {
            set part $name
        }
        dict incr out [part_device $array $part]
    }
    return $out
}

proc vref::floorplan::part_device {array part} {
    set parts [dict get $array parts]
    if {[dict exists $parts $part]} {
        return [dict get $parts $part]
    }
    if {[dict exists $parts *]} {
        return [dict get $parts *]
    }
    error "[dict get $array name]: device $part of the layout is no device of the reference"
}

# Units of each device in a netlist of the reference: the fingers (ng) of
# every kit instance, the device named by the instance up to its first _
proc vref::floorplan::netlist_units {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        if {![regexp {^X([^_ ]+)\S* .* ng=([0-9]+)$} $line -> device fingers]} {
            error "netlist line \"$line\" names no device and fingers"
        }
        dict incr out $device $fingers
    }
    return $out
}

# Every device of the netlist in exactly one array with the units of the
# netlist, and no array device that the netlist lacks. ARRAYS as arrays
# gives them, NETLIST units as netlist_units gives them. Returns {ok LINES}.
proc vref::floorplan::accounting {arrays netlist} {
    set owner [dict create]
    set lines {}
    foreach array $arrays {
        dict for {device units} [dict get $array devices] {
            dict lappend owner $device [list [dict get $array name] $units]
        }
    }
    dict for {device units} $netlist {
        if {![dict exists $owner $device]} {
            lappend lines "$device ($units units) is in no array"
            continue
        }
        set holders [dict get $owner $device]
        if {[llength $holders] > 1} {
            lappend lines "$device is in [llength $holders] arrays: [join [lmap holder $holders {lindex $holder 0}] {, }]"
            continue
        }
        lassign [lindex $holders 0] name drawn
        if {$drawn != $units} {
            lappend lines "$device has $units units in the netlist and $drawn in $name"
        }
    }
    dict for {device holders} $owner {
        if {![dict exists $netlist $device]} {
            lappend lines "$device of [lindex $holders 0 0] is no device of the netlist"
        }
    }
    if {![dict size $netlist]} {
        lappend lines "the netlist holds no device"
    }
    return [list [expr {![llength $lines]}] $lines]
}

# name -> command of every array, as prims/build.tcl reads a list
proc vref::floorplan::instances {sizes_path} {
    set instances [dict create]
    foreach array [arrays $sizes_path] {
        dict set instances [dict get $array name] [dict get $array command]
    }
    return $instances
}

# The verdict on a total against the stretch row: within or over, and by
# how much
proc vref::floorplan::verdict {total stretch} {
    foreach value [list $total $stretch] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "area \"$value\" is not a positive number"
        }
    }
    if {$total <= $stretch} {
        return [format "within the stretch row of %.0f um2 by %.1f um2" $stretch [expr {$stretch - $total}]]
    }
    return [format "over the stretch row of %.0f um2 by %.1f um2 (%.1f %%)" $stretch \
                [expr {$total - $stretch}] [expr {100.0 * ($total - $stretch) / $stretch}]]
}

# The table of areas (array -> um2) with the wiring allowance and the
# verdict. Returns {within LINES}.
proc vref::floorplan::area_table {areas} {
    variable stretch_um2
    variable wiring_share
    if {![dict size $areas]} {
        error "no array to add up"
    }
    set lines [list [format "%-16s %10s" array "area (um2)"]]
    set sum 0.0
    dict for {name area} $areas {
        lappend lines [format "%-16s %10.1f" $name $area]
        set sum [expr {$sum + $area}]
    }
    set allowance [expr {$wiring_share * $sum}]
    set total [expr {$sum + $allowance}]
    lappend lines [format "%-16s %10.1f" arrays $sum] \
        [format "%-16s %10.1f" "wiring [expr {round(100 * $wiring_share)}] %" $allowance] \
        [format "%-16s %10.1f" total $total] \
        "total [verdict $total $stretch_um2]"
    return [list [expr {$total <= $stretch_um2}] $lines]
}

# every array's area from its description, before anything is drawn
proc vref::floorplan::areas {sizes_path} {
    set areas [dict create]
    foreach array [arrays $sizes_path] {
        dict set areas [dict get $array name] [prim::area [eval [dict get $array command]]]
    }
    return $areas
}

# The geometry checks of one array on its drawn .mag: dummies and ring
# always, and the centroid form it names. Returns {ok LINES}; a check that
# cannot run is a failed check with its reason.
proc vref::floorplan::check_array {array folder} {
    set name [dict get $array name]
    set path [file join $folder $name.mag]
    set checks {dummies ring}
    switch -- [dict get $array check] {
        centroid - mirror {lappend checks [dict get $array check]}
        none {}
        default {error "$name names the check \"[dict get $array check]\""}
    }
    set ok 1
    set lines {}
    foreach check $checks {
        if {[catch {prim::geometry::$check $path} result]} {
            lappend lines "FAIL  $check $name: cannot run: $result"
            set ok 0
            continue
        }
        lassign $result passed found
        if {$passed} {
            lappend lines "PASS  $check $name"
        } else {
            lappend lines "FAIL  $check $name: [join [lsearch -all -inline -regexp $found {miss|missing|open|outside}] {; }]"
            set ok 0
        }
    }
    return [list $ok $lines]
}

proc vref::floorplan::main {argv} {
    variable root
    lassign $argv command path
    switch -- $command {
        area {
            if {$path eq ""} {
                set path [file join $root vref sizes.tcl]
            }
            lassign [area_table [areas $path]] within lines
            puts [join $lines \n]
            return 0
        }
        checks {
            if {$path eq ""} {
                set path [file join $root build vref mag]
            }
            source [file join $root prim geometry.tcl]
            set ok 1
            foreach array [arrays [file join $root vref sizes.tcl]] {
                lassign [check_array $array $path] passed lines
                puts [join $lines \n]
                set ok [expr {$ok && $passed}]
            }
            return [expr {$ok ? 0 : 1}]
        }
        default {
            puts stderr "usage: floorplan.tcl area \[SIZES\] | checks \[FOLDER\]"
            return 2
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vref::floorplan::main $argv} code]} {
        puts stderr "vref/floorplan.tcl: $code"
        exit 2
    }
    exit $code
}
