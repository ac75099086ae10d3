# VTH0 and kappa of the unit finger by maximum-gm extrapolation over five
# temperatures, with a constant-current threshold as the second method.
#   tclsh char/vth0.tcl            every type and corner, writes char/results/vth0.tcl
#   tclsh char/vth0.tcl tt nmos    one corner and type, printed only

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval char {
    variable vds 0.05
    variable sweep_step 0.001

    # constant-current criterion, 100 nA times W/L
    variable cc_per_square 100e-9

    # VTH0(ss) - VTH0(ff), in V, that a deck at the right corners gives,
    # and how far the two methods' spans may differ
    variable span_limits {0.060 0.110}
    variable span_agreement 0.010
}

# Maximum-gm point of one transfer curve at low VDS: VTH is the gate
# voltage where the tangent there meets zero current, less VDS/2.
proc char::max_gm_vth {vgs ids vds} {
    set count [llength $vgs]
    if {$count != [llength $ids] || $count < 3} {
        error "a gm pick needs three or more points in pairs"
    }
    set best -1
    for {set i 1} {$i < $count - 1} {incr i} {
        set step [expr {[lindex $vgs [expr {$i + 1}]] - [lindex $vgs [expr {$i - 1}]]}]
        if {$step <= 0} {
            error "gate voltages must rise, at point $i"
        }
        set gm [expr {([lindex $ids [expr {$i + 1}]] - [lindex $ids [expr {$i - 1}]]) / $step}]
        if {$best < 0 || $gm > $best_gm} {
            set best $i
            set best_gm $gm
        }
    }
    if {$best_gm <= 0} {
        error "the current never rises with the gate"
    }
    if {$best == 1 || $best == $count - 2} {
        error "the greatest gm lies at the end of the sweep, so the sweep misses its peak"
    }
    set vth [expr {[lindex $vgs $best] - [lindex $ids $best] / $best_gm - $vds / 2.0}]
    return [list $vth $best_gm [lindex $vgs $best]]
}

# gate voltage where the current first reaches the criterion, between
# sweep points on a log scale
proc char::cc_vth {vgs ids current} {
    set count [llength $vgs]
    for {set i 1} {$i < $count} {incr i} {
        set low [lindex $ids [expr {$i - 1}]]
        set high [lindex $ids $i]
        if {$low > 0 && $low < $current && $high >= $current} {
            set v0 [lindex $vgs [expr {$i - 1}]]
            set v1 [lindex $vgs $i]
            return [expr {$v0 + ($v1 - $v0) * log($current / $low) / log($high / $low)}]
        }
    }
    error "the current never crosses [format %.3g $current] A"
}

# One sweep per temperature under a deck header. Returns a dict with vth0
# and kappa of both methods and the thresholds per temperature (all
# magnitudes, in V and V/K).
proc char::vth0 {header type folder} {
    variable models
    variable temperatures
    variable vds
    variable sweep_step
    variable cc_per_square
    variable unit
    variable root

    if {![dict exists $models $type]} {
        error "device type must be nmos or pmos, got \"$type\""
    }
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set deck [string map [list @HEADER@ $header @MODEL@ [dict get $models $type] @SIGN@ $sign \
        @STOP@ [expr {$sign * 1.2}] @STEP@ [expr {$sign * $sweep_step}] @TEMPS@ $temperatures] \
        [slurp [file join $root char vth0.sp]]]
    foreach t $temperatures {
        file delete [file join $folder sweep_$t.txt]
    }
    run $folder vth0 $deck

    set current [expr {$cc_per_square * [dict get $unit w] / [dict get $unit l]}]
    set kelvins {}
    set gm_vths {}
    set cc_vths {}
    foreach t $temperatures {
        set table [read_table [file join $folder sweep_$t.txt]]
        set vgs [column $table vgs]
        set ids [column $table id]
        lappend kelvins [kelvin $t]
        lappend gm_vths [lindex [max_gm_vth $vgs $ids $vds] 0]
        lappend cc_vths [cc_vth $vgs $ids $current]
    }
    lassign [fit_line $kelvins $gm_vths] slope intercept
    lassign [fit_line $kelvins $cc_vths] cc_slope cc_intercept
    return [dict create vth0 $intercept kappa [expr {-$slope}] \
        cc_vth0 $cc_intercept cc_kappa [expr {-$cc_slope}] \
        vth $gm_vths cc_vth $cc_vths]
}

# Refusals of a set of corners: VTH must fall with temperature, and the
# ss-ff span of VTH0 must lie in its band. Returns the list of reasons.
proc char::vth0_misses {type by_corner} {
    variable span_limits
    variable span_agreement
    set misses {}
    foreach corner [dict keys $by_corner] {
        foreach method {kappa cc_kappa} {
            set kappa [dict get $by_corner $corner $method]
            if {$kappa <= 0} {
                lappend misses "$type $corner: $method [format %.4g $kappa] V/K, VTH does not fall with temperature"
            }
        }
    }
    if {[dict exists $by_corner ss] && [dict exists $by_corner ff]} {
        lassign $span_limits low high
        set span [expr {[dict get $by_corner ss vth0] - [dict get $by_corner ff vth0]}]
        if {$span < $low || $span > $high} {
            lappend misses [format "%s: VTH0(ss) - VTH0(ff) is %.1f mV, outside %.0f to %.0f mV" \
                $type [expr {$span * 1e3}] [expr {$low * 1e3}] [expr {$high * 1e3}]]
        }
        set cc_span [expr {[dict get $by_corner ss cc_vth0] - [dict get $by_corner ff cc_vth0]}]
        if {abs($span - $cc_span) > $span_agreement} {
            lappend misses [format "%s: the spans of the two methods differ by %.1f mV (max gm %.1f, constant current %.1f), more than %.0f mV" \
                $type [expr {abs($span - $cc_span) * 1e3}] [expr {$span * 1e3}] [expr {$cc_span * 1e3}] \
                [expr {$span_agreement * 1e3}]]
        }
    }
    return $misses
}

proc char::vth0_main {arguments} {
    variable corners
    lassign [choose $arguments [list $corners {nmos pmos}] "vth0.tcl ?CORNER TYPE?"] picked write
    lassign $picked chosen types

    set results {}
    set misses {}
    foreach type $types {
        set by_corner {}
        foreach corner $chosen {
            set found [vth0 [header mos_$corner] $type [folder vth0 $type $corner]]
            dict set by_corner $corner $found
            puts [format "%s %s: VTH0 %.4f V, kappa %.4f mV/K (max gm); %.4f V, %.4f mV/K (constant current)" \
                $type $corner [dict get $found vth0] [expr {1e3 * [dict get $found kappa]}] \
                [dict get $found cc_vth0] [expr {1e3 * [dict get $found cc_kappa]}]]
        }
        lappend misses {*}[vth0_misses $type $by_corner]
        dict set results $type [dict map {corner found} $by_corner {
            dict map {key value} $found {
                lmap number $value {format %.6g $number}
            }
        }]
    }
    return [conclude vth0 $misses $write $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::vth0_main $argv} code]} {
        puts stderr "vth0: $code"
        exit 2
    }
    exit $code
}
