# Schematic netlist of the reference from vref/sizes.tcl
#   tclsh vref/netlist.tcl [SIZES] [OUT] [FORM]
#   defaults vref/sizes.tcl, build/spice/vref.spice, folded (or joined, units)
# folded: as drawn, the parallel fingers of a device one instance, every
# string apart with middle nodes of its own; the netlist that signs off.
# joined: the middle nodes of parallel strings joined as well, each stage
# one instance, for the schematic studies and the sizing, which run it
# about four times faster. units: every unit finger an instance.

namespace eval vref {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos

    # size keys the netlist needs, in fingers or strings of units
    variable keys {
        m1 m2 mr1 m3 m3c m4 m5 m5c m6 m7 tail mc mn2
        leg a1_tail a1_input a1_load
        startup_diodes startup_stack startup_sense startup_pull
    }

    # pMOS on pg: name, drain net, multiple of I_P. MP2 is the diode that
    # sets pg, the others are its legs.
    variable legs {
        mp1 d1 1
        mp2 pg 1
        mp4 v4 3
        mp6 v6 1
        mp7 vc 1
        mpt1 vt1 1
        mpt2 vt2 1
    }

    # devices drawn as strings of units in series, raising their density
    variable strung {m1 m2 m4 m5 m6 m7 tail leg a1_input a1_load startup_sense startup_pull}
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
        if {![string is integer -strict $value] || $value < 1} {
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

# One device of COUNT parallel unit fingers. Folded or joined, it is one
# kit instance of COUNT fingers; as units, COUNT instances NAME_1 ..
# NAME_COUNT.
proc vref::fingers {form name model count drain gate source body} {
    if {$form in {folded joined}} {
        return [list "X$name $drain $gate $source $body $model w=${count}u l=2u ng=$count"]
    }
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "X${name}_$i $drain $gate $source $body $model w=1u l=2u ng=1"
    }
    return $lines
}

# COUNT strings of LENGTH units in series between DRAIN and SOURCE, one
# gate. The layout draws every string as a cell with its middle nodes of
# its own (vref/floorplan.tcl), so folded and as units string j is
# NAME_j_1 .. NAME_j_LENGTH, from the drain, with middle nodes apart.
# Joined, each stage is one instance of COUNT fingers (NAME_1 at the drain).
proc vref::strings {form name model count length drain gate source body} {
    if {$length == 1} {
        return [fingers $form $name $model $count $drain $gate $source $body]
    }
    if {$form eq "joined"} {
        return [stages $name $model $count $length $drain $gate $source $body]
    }
    set lines {}
    for {set j 1} {$j <= $count} {incr j} {
        lappend lines {*}[stages ${name}_$j $model 1 $length $drain $gate $source $body]
    }
    return $lines
}

# LENGTH stages of WIDTH fingers in series from TOP to BOTTOM
proc vref::stages {name model width length top gate bottom body} {
    set lines {}
    set upper $top
    for {set i 1} {$i <= $length} {incr i} {
        set lower [expr {$i == $length ? $bottom : "[string tolower $name]_$i"}]
        lappend lines "X${name}_$i $upper $gate $lower $body $model w=${width}u l=2u ng=$width"
        set upper $lower
    }
    return $lines
}

proc vref::netlist_text {sizes {form folded}} {
    variable nmos
    variable pmos
    variable legs
    if {$form ni {folded joined units}} {
        error "netlist form is '$form', not folded, joined or units"
    }
    set n $nmos
    set p $pmos
    dict with sizes {}
    set chain [dict get $sizes series]
    set f $form

    set lines [list "* vref, written by vref/netlist.tcl from vref/sizes.tcl ($form)" \
                    ".subckt vref VDD VSS VREF"]

    # current source: M2 into the cascode MN2 and the diode MP2
    lappend lines "* current source"
    lappend lines {*}[strings $f M1 $n $m1 [dict get $chain m1] d1 d1 VSS VSS]
    lappend lines {*}[strings $f M2 $n $m2 [dict get $chain m2] x d1 r VSS]
    lappend lines {*}[stages MR1 $n 1 $mr1 r VREF VSS VSS]
    lappend lines {*}[fingers $f MN2 $n $mn2 pg a1o x VSS]

    # pMOS diode and legs on pg
    lappend lines "* pMOS diode and legs"
    foreach {name drain multiple} $legs {
        lappend lines {*}[strings $f [string toupper $name] $p [expr {$multiple * $leg}] \
                              [dict get $chain leg] $drain pg VDD VDD]
    }
    lappend lines {*}[strings $f MPA $p $a1_tail [dict get $chain leg] a1t pg VDD VDD]

    # line regulation: A1 holds x at VREF through MN2's gate
    lappend lines "* line regulation"
    lappend lines {*}[strings $f MA1 $p $a1_input [dict get $chain a1_input] a1d VREF a1t VDD]
    lappend lines {*}[strings $f MA2 $p $a1_input [dict get $chain a1_input] a1o x a1t VDD]
    lappend lines {*}[strings $f MA3 $n $a1_load [dict get $chain a1_load] a1d a1d VSS VSS]
    lappend lines {*}[strings $f MA4 $n $a1_load [dict get $chain a1_load] a1o a1d VSS VSS]

    # bias-voltage loop
    lappend lines "* bias-voltage loop"
    lappend lines {*}[strings $f M4 $n $m4 [dict get $chain m4] v4 v4 VSS VSS]
    lappend lines {*}[fingers $f M3 $n $m3 n3 v4 s1 VSS]
    lappend lines {*}[fingers $f M3C $n $m3c VDD vc n3 VSS]
    lappend lines {*}[strings $f M6 $n $m6 [dict get $chain m6] v6 v6 s1 VSS]
    lappend lines {*}[strings $f MT1 $n [expr {2 * $tail}] [dict get $chain tail] s1 vt1 VSS VSS]
    lappend lines {*}[strings $f MTR1 $n $tail [dict get $chain tail] vt1 vt1 VSS VSS]
    lappend lines {*}[strings $f M5 $n $m5 [dict get $chain m5] n5 v6 s2 VSS]
    lappend lines {*}[fingers $f M5C $n $m5c VDD vc n5 VSS]
    lappend lines {*}[strings $f M7 $n $m7 [dict get $chain m7] VREF VREF s2 VSS]
    lappend lines {*}[strings $f MT2 $n [expr {2 * $tail}] [dict get $chain tail] s2 vt2 VSS VSS]
    lappend lines {*}[strings $f MTR2 $n $tail [dict get $chain tail] vt2 vt2 VSS VSS]

    # cascode gate, a diode in M7's feed
    lappend lines {*}[fingers $f MC $n $mc vc vc VREF VSS]

    # start-up
    lappend lines "* start-up"
    set upper VDD
    for {set i 1} {$i <= $startup_diodes} {incr i} {
        lappend lines {*}[fingers $f MSD$i $p 1 u$i u$i $upper VDD]
        set upper u$i
    }
    # The pull-up stack is narrow: at 1 um wide, its gates at VSS drew more
    # tunnelling current than the stack delivered at ff, 80 C
    set stack [stages MSU $p 1 $startup_stack $upper VSS su VDD]
    lappend lines {*}[lmap line $stack {string map {" w=1u l=2u ng=1" " w=0.15u l=2u ng=1"} $line}]
    lappend lines {*}[strings $f MSN $n $startup_sense [dict get $chain startup_sense] su d1 VSS VSS]
    lappend lines {*}[strings $f MSP $n $startup_pull [dict get $chain startup_pull] pg su VSS VSS]

    lappend lines ".ends vref"
    return "[join $lines \n]\n"
}

proc vref::write_netlist {sizes path {form folded}} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file [netlist_text $sizes $form]
    close $file
}

proc vref::main {argv} {
    variable root
    lassign $argv sizes_path out form
    if {$sizes_path eq ""} {
        set sizes_path [file join $root vref sizes.tcl]
    }
    if {$out eq ""} {
        set out [file join $root build spice vref.spice]
    }
    if {$form eq ""} {
        set form folded
    }
    write_netlist [read_sizes $sizes_path] $out $form
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vref::main $argv} message]} {
        puts stderr "vref/netlist.tcl: $message"
        exit 1
    }
}
