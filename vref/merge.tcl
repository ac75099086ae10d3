# The project's extraction of the reference: Magic's netlist (signoff
# extract) with the parallel fingers of each device merged into one kit
# instance of w = N fingers and ng = N, as the schematic writes them, and
# every capacitor kept as Magic gives it. Fingers merge when they share
# gate, body, model, l, w and every other parameter, and join the same two
# nets as source and drain (in either order).
#   tclsh vref/merge.tcl IN OUT
# Exit 0 when written, 2 on input it cannot read.

namespace eval vref::merge {
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    # parameters summed over the merged fingers
    variable summed {w ad as pd ps}
}

# a SPICE number with its scale suffix, in SI
proc vref::merge::value {word} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $word -> number suffix]} {
        error "\"$word\" is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# one device line as a dict: name nets {d g s b} model params (ordered
# key value pairs, lower case keys)
proc vref::merge::device {line number} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 7} {
        error "line $number: a device needs four nets, a model and parameters: \"$line\""
    }
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key val]} {
            error "line $number: \"$word\" is no parameter"
        }
        lappend params [string tolower $key] $val
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "line $number: device [lindex $words 0] has no $key"
        }
        value [dict get $params $key]
    }
    if {[dict exists $params ng] || [dict exists $params m]} {
        error "line $number: device [lindex $words 0] is already more than one finger"
    }
    return [dict create name [lindex $words 0] nets [lrange $words 1 4] model [lindex $words 5] \
                params $params line $number]
}

# Merged text of an extracted netlist, and counts {devices merged
# capacitors}
proc vref::merge::netlist {text} {
    variable summed
    set head {}
    set tail {}
    set caps {}
    set groups [dict create]
    set order {}
    set inside 0
    set ended 0
    set number 0
    set count 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            if {!$inside} {
                lappend head $line
            }
            continue
        }
        switch -regexp -- [string tolower $trimmed] {
            {^\.subckt\s} {
                if {$inside || $ended} {
                    error "line $number: a second subcircuit; the extraction is one flat cell"
                }
                set inside 1
                lappend head $line
            }
            {^\.ends} {
                if {!$inside} {
                    error "line $number: .ends outside a subcircuit"
                }
                set inside 0
                set ended 1
                lappend tail $line
            }
            {^x} {
                if {!$inside} {
                    error "line $number: a device outside the subcircuit"
                }
                set dev [device $trimmed $number]
                incr count
                lassign [dict get $dev nets] d g s b
                set params [dict get $dev params]
                # the key: the pair of source and drain in sorted order
                set flip [expr {[string compare $d $s] > 0}]
                set other [dict remove $params {*}$summed]
                set key [list [dict get $dev model] [lsort [list $d $s]] $g $b \
                             [value [dict get $params w]] [lsort -stride 2 $other]]
                if {$flip} {
                    # drain-side parameters follow the sorted order
                    foreach {a c} {ad as pd ps} {
                        if {[dict exists $params $a] && [dict exists $params $c]} {
                            set t [dict get $params $a]
                            dict set params $a [dict get $params $c]
                            dict set params $c $t
                        }
                    }
                    dict set dev nets [list $s $g $d $b]
                    dict set dev params $params
                }
                if {![dict exists $groups $key]} {
                    lappend order $key
                }
                dict lappend groups $key $dev
            }
            {^c} {
                if {!$inside} {
                    error "line $number: a capacitor outside the subcircuit"
                }
                set words [regexp -all -inline {\S+} $trimmed]
                if {[llength $words] != 4} {
                    error "line $number: a capacitor needs two nets and a value: \"$trimmed\""
                }
                value [lindex $words 3]
                lappend caps $trimmed
            }
            default {
                error "line $number: unparsed line \"$trimmed\""
            }
        }
    }
    if {!$ended} {
        error "the extraction has no complete subcircuit"
    }
    if {!$count} {
        error "the extraction holds no device"
    }

    set body {}
    foreach key $order {
        set devs [dict get $groups $key]
        set first [lindex $devs 0]
        set params [dict get $first params]
        set n [llength $devs]
        if {$n > 1} {
            foreach p $summed {
                if {![dict exists $params $p]} {
                    continue
                }
                set sum 0.0
                foreach dev $devs {
                    set sum [expr {$sum + [value [dict get $dev params $p]]}]
                }
                dict set params $p [expr {$p in {ad as} ? [format %.6gp [expr {$sum * 1e12}]] \
                                                        : [format %.6gu [expr {$sum * 1e6}]]}]
            }
            dict set params ng $n
        }
        set words [list [dict get $first name] {*}[dict get $first nets] [dict get $first model]]
        dict for {p v} $params {
            lappend words $p=$v
        }
        lappend body [join $words]
    }
    set out [concat $head $body $caps $tail]
    return [list "[join $out \n]\n" [list $count [llength $order] [llength $caps]]]
}

proc vref::merge::main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge.tcl IN OUT"
        return 2
    }
    lassign $argv in out
    if {[catch {open $in} file]} {
        error "cannot read $in"
    }
    set text [read $file]
    close $file
    lassign [netlist $text] merged counts
    lassign $counts devices instances caps
    set file [open $out w]
    puts -nonewline $file $merged
    close $file
    puts "merged $devices devices of Magic's extraction into $instances instances, $caps capacitors kept"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vref::merge::main $argv} code]} {
        puts stderr "vref/merge.tcl: $code"
        exit 2
    }
    exit $code
}
