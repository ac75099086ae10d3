# Schematic netlist of the reference from vref/sizes.tcl
#   tclsh vref/netlist.tcl [SIZES] [OUT]   default vref/sizes.tcl, build/spice/vref.spice

namespace eval vref {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos
    variable unit "w=1u l=2u ng=1"

    # size keys the netlist needs, in fingers or units
    variable keys {
        m1 m2 mr1 m3 m3c m4 m5 m5c m6 m7 tail mc
        leg master a1_tail a1_input a1_load m8 m9
        startup_diodes startup_stack startup_sense startup_pull cc_w cc_l
    }

    # pMOS legs on pg: name, drain net, multiple of I_P
    variable legs {
        mp1 d1 1
        mp2 d2 1
        mp4 v4 3
        mp6 v6 1
        mp7 vc 1
        mpt1 vt1 1
        mpt2 vt2 1
    }

    # devices drawn as strings of units in series, raising their density
    variable strung {m1 m2 m4 m5 m6 m7 tail m9 a1_load}
}

# Sizes as a dict, checked for every key and a positive whole count
proc vref::read_sizes {path} {
    variable keys
    if {![file exists $path]} {
        error "no sizes file: $path"
    }
    set reader [interp create -safe]
    try {
        $reader invokehidden source $path
        if {![$reader eval {info exists sizes}]} {
            error "$path sets no sizes"
        }
        set sizes [$reader eval {set sizes}]
    } finally {
        interp delete $reader
    }
    if {[catch {dict size $sizes}]} {
        error "$path: sizes is not a dict"
    }
    foreach key $keys {
        if {![dict exists $sizes $key]} {
            error "$path: no size for $key"
        }
        set value [dict get $sizes $key]
        if {$key in {cc_w cc_l}} {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: $key is $value, not a positive length"
            }
        } elseif {![string is integer -strict $value] || $value < 1} {
            error "$path: $key is $value, not a positive count"
        }
    }
    variable strung
    if {![dict exists $sizes series]} {
        error "$path: no series lengths"
    }
    foreach key $strung {
        set value [expr {[dict exists $sizes series $key] ? [dict get $sizes series $key] : ""}]
        if {![string is integer -strict $value] || $value < 1} {
            error "$path: series length of $key is '$value', not a positive count"
        }
    }
    return $sizes
}

# COUNT strings of LENGTH units in series between DRAIN and SOURCE
proc vref::strings {name model count length drain gate source body} {
    if {$length == 1} {
        return [fingers $name $model $count $drain $gate $source $body]
    }
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines {*}[series ${name}_$i $model $length $drain $gate $source $body]
    }
    return $lines
}

# COUNT unit fingers in parallel, named NAME_1 .. NAME_COUNT
proc vref::fingers {name model count drain gate source body} {
    variable unit
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "X${name}_$i $drain $gate $source $body $model $unit"
    }
    return $lines
}

# COUNT units in series from TOP to BOTTOM with one gate
proc vref::series {name model count top gate bottom body} {
    variable unit
    set lines {}
    set upper $top
    for {set i 1} {$i <= $count} {incr i} {
        set lower [expr {$i == $count ? $bottom : "[string tolower $name]_$i"}]
        lappend lines "X${name}_$i $upper $gate $lower $body $model $unit"
        set upper $lower
    }
    return $lines
}

proc vref::netlist_text {sizes} {
    variable nmos
    variable pmos
    variable legs
    set n $nmos
    set p $pmos
    dict with sizes {}
    set chain [dict get $sizes series]

    set lines [list "* vref, written by vref/netlist.tcl from vref/sizes.tcl" \
                    ".subckt vref VDD VSS VREF"]

    # current source
    lappend lines "* current source"
    lappend lines {*}[strings M1 $n $m1 [dict get $chain m1] d1 d1 VSS VSS]
    lappend lines {*}[strings M2 $n $m2 [dict get $chain m2] d2 d1 r VSS]
    lappend lines {*}[series MR1 $n $mr1 r VREF VSS VSS]

    # pMOS legs and master
    lappend lines "* pMOS legs and master"
    foreach {name drain multiple} $legs {
        lappend lines {*}[fingers [string toupper $name] $p [expr {$multiple * $leg}] \
                              [string map {vref VREF} $drain] pg VDD VDD]
    }
    lappend lines {*}[fingers MPA $p $a1_tail a1t pg VDD VDD]
    lappend lines {*}[fingers MP0 $p $master pg pg VDD VDD]

    # line regulation
    lappend lines "* line regulation"
    lappend lines {*}[fingers MA1 $p $a1_input a1d VREF a1t VDD]
    lappend lines {*}[fingers MA2 $p $a1_input a1o d2 a1t VDD]
    lappend lines {*}[strings MA3 $n $a1_load [dict get $chain a1_load] a1d a1d VSS VSS]
    lappend lines {*}[strings MA4 $n $a1_load [dict get $chain a1_load] a1o a1d VSS VSS]
    lappend lines {*}[strings M9 $n $m9 [dict get $chain m9] n9 a1o VSS VSS]
    lappend lines {*}[fingers M8 $n $m8 pg VREF n9 VSS]
    lappend lines "XCC d2 a1o cap_cmim w=${cc_w}u l=${cc_l}u"

    # bias-voltage loop
    lappend lines "* bias-voltage loop"
    lappend lines {*}[strings M4 $n $m4 [dict get $chain m4] v4 v4 VSS VSS]
    lappend lines {*}[fingers M3 $n $m3 n3 v4 s1 VSS]
    lappend lines {*}[fingers M3C $n $m3c VDD vc n3 VSS]
    lappend lines {*}[strings M6 $n $m6 [dict get $chain m6] v6 v6 s1 VSS]
    lappend lines {*}[strings MT1 $n [expr {2 * $tail}] [dict get $chain tail] s1 vt1 VSS VSS]
    lappend lines {*}[strings MTR1 $n $tail [dict get $chain tail] vt1 vt1 VSS VSS]
    lappend lines {*}[strings M5 $n $m5 [dict get $chain m5] n5 v6 s2 VSS]
    lappend lines {*}[fingers M5C $n $m5c VDD vc n5 VSS]
    lappend lines {*}[strings M7 $n $m7 [dict get $chain m7] VREF VREF s2 VSS]
    lappend lines {*}[strings MT2 $n [expr {2 * $tail}] [dict get $chain tail] s2 vt2 VSS VSS]
    lappend lines {*}[strings MTR2 $n $tail [dict get $chain tail] vt2 vt2 VSS VSS]

    # cascode gate, a diode in M7's feed
    lappend lines {*}[fingers MC $n $mc vc vc VREF VSS]

    # start-up
    lappend lines "* start-up"
    set upper VDD
    for {set i 1} {$i <= $startup_diodes} {incr i} {
        lappend lines {*}[fingers MSD$i $p 1 u$i u$i $upper VDD]
        set upper u$i
    }
    lappend lines {*}[series MSU $p $startup_stack $upper VSS su VDD]
    lappend lines {*}[fingers MSN $n $startup_sense su VREF VSS VSS]
    lappend lines {*}[fingers MSP $n $startup_pull pg su VSS VSS]

    lappend lines ".ends vref"
    return "[join $lines \n]\n"
}

proc vref::write_netlist {sizes path} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file [netlist_text $sizes]
    close $file
}

proc vref::main {argv} {
    variable root
    set sizes_path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root vref sizes.tcl]}]
    set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build spice vref.spice]}]
    write_netlist [read_sizes $sizes_path] $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vref::main $argv} message]} {
        puts stderr "vref/netlist.tcl: $message"
        exit 1
    }
}
