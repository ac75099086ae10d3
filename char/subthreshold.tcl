# Subthreshold slope, I0 and the threshold of equation 1 (Ueno et al.,
# Section II) for the nMOS unit finger.
#   tclsh char/subthreshold.tcl        every corner, writes char/results/subthreshold.tcl
#   tclsh char/subthreshold.tcl tt     one corner, printed only

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval char {
    variable subthreshold_vds 0.6
    variable subthreshold_sweep {-0.1 0.6 0.001}
    variable subthreshold_vsbs {0 0.1 0.2 0.3}
    variable subthreshold_band {10e-9 200e-9}
    variable subthreshold_aspect 0.5

    # SI values of 2019
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # Greatest distance of ln I_D from its line over the band. On a bent
    # curve the line misses the ends by about a quarter of the relative
    # change of the local eta across the band, so 0.05 allows eta to drift
    # by 20 % from 10 to 200 nA (5 % in current, 1.8 mV in VGS at 27 C).
    variable subthreshold_fit_limit 0.05

    # currents of the local eta, each from a fit over a factor of 2 around it
    variable subthreshold_local_currents {10e-9 20e-9 50e-9 100e-9 200e-9}
}

proc char::subthreshold_vt {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * [kelvin $celsius] / $charge}]
}

proc char::subthreshold_deck {header} {
    variable subthreshold_vds
    variable subthreshold_sweep
    variable subthreshold_vsbs
    variable temperatures
    variable root
    lassign $subthreshold_sweep start stop step
    return [string map [list @HEADER@ $header @VDS@ $subthreshold_vds @START@ $start \
        @STOP@ $stop @STEP@ $step @TEMPS@ $temperatures @VSBS@ $subthreshold_vsbs] \
        [slurp [file join $root char subthreshold.sp]]]
}

# The points of a sweep whose current lies in the band, as {vgs ids}. The
# sweep must start below the band and end above it.
proc char::subthreshold_band {vgs ids} {
    variable subthreshold_band
    lassign $subthreshold_band low high
    if {!([lindex $ids 0] < $low && [lindex $ids end] > $high)} {
        error [format "the sweep runs from %.3g to %.3g A and misses the band %.3g to %.3g A" \
            [lindex $ids 0] [lindex $ids end] $low $high]
    }
    set band_vgs {}
    set band_ids {}
    foreach v $vgs i $ids {
        if {$i >= $low && $i <= $high} {
            lappend band_vgs $v
            lappend band_ids $i
        }
    }
    if {[llength $band_vgs] < 3} {
        error "only [llength $band_vgs] points of the sweep lie in the band"
    }
    return [list $band_vgs $band_ids]
}

# Line ln I_D = a + VGS / (eta VT) over the band of one sweep table.
# Returns eta, the band and fit_worst, the greatest distance of ln I_D from
# the line.
proc char::subthreshold_slope {path celsius} {
    set table [read_table $path]
    try {
        lassign [subthreshold_band [column $table vgs] [column $table id]] vgs ids
    } on error message {
        error "$path: $message"
    }
    set logs [lmap i $ids {expr {log($i)}}]
    lassign [fit_line $vgs $logs] slope intercept
    set worst 0.0
    foreach v $vgs y $logs {
        set worst [expr {max($worst, abs($y - $slope * $v - $intercept))}]
    }
    return [dict create eta [expr {1.0 / ($slope * [subthreshold_vt $celsius])}] \
        fit_worst $worst vgs $vgs ids $ids]
}

# eta from the points of one sweep between I/sqrt(2) and I sqrt(2)
proc char::subthreshold_local_eta {vgs ids current celsius} {
    set low [expr {$current / sqrt(2)}]
    set high [expr {$current * sqrt(2)}]
    if {!([lindex $ids 0] < $low && [lindex $ids end] > $high)} {
        error [format "the sweep does not reach past %.3g to %.3g A" $low $high]
    }
    set near_vgs {}
    set logs {}
    foreach v $vgs i $ids {
        if {$i >= $low && $i <= $high} {
            lappend near_vgs $v
            lappend logs [expr {log($i)}]
        }
    }
    if {[llength $near_vgs] < 3} {
        error [format "only %d points of the sweep lie around %.3g A" [llength $near_vgs] $current]
    }
    set slope [lindex [fit_line $near_vgs $logs] 0]
    return [expr {1.0 / ($slope * [subthreshold_vt $celsius])}]
}

# VTH = VGS - eta VT ln(I_D / (K I0)) at every point of the band, with
# I0 = beta (eta - 1) VT^2. Returns {i0 thresholds}.
proc char::eq1_threshold {vgs ids eta beta celsius} {
    variable subthreshold_aspect
    set vt [subthreshold_vt $celsius]
    set i0 [expr {$beta * ($eta - 1) * $vt ** 2}]
    if {!($i0 > 0)} {
        return [list $i0 {}]
    }
    set thresholds [lmap v $vgs i $ids {
        expr {$v - $eta * $vt * log($i / ($subthreshold_aspect * $i0))}
    }]
    return [list $i0 $thresholds]
}

# One variable of a generated results file, read in a safe interpreter.
proc char::subthreshold_results {path name} {
    if {![file exists $path]} {
        error "$path is missing; run tclsh char/[file rootname [file tail $path]].tcl first"
    }
    set interp [interp create -safe]
    try {
        $interp eval [slurp $path]
        return [$interp eval [list set $name]]
    } on error message {
        error "$path: $message"
    } finally {
        interp delete $interp
    }
}

# One deck per corner. BETAS are beta of the triode fit per temperature.
# Returns the figures of the corner, unrounded, with eta and fit_worst as
# dicts by VSB (keys vsb_0, vsb_0.1, ...) of lists by temperature.
proc char::subthreshold {header folder betas} {
    variable temperatures
    variable subthreshold_vsbs

    if {[llength $betas] != [llength $temperatures]} {
        error "[llength $betas] values of beta for [llength $temperatures] temperatures"
    }
    foreach t $temperatures {
        foreach vsb $subthreshold_vsbs {
            file delete [file join $folder sweep_${t}_$vsb.txt]
        }
    }
    run $folder subthreshold [subthreshold_deck $header]

    variable subthreshold_local_currents
    set found [dict create eta {} fit_worst {} eta_local {} i0 {} vth_eq1 {} vth_eq1_spread {}]
    set locals [dict create]
    foreach vsb $subthreshold_vsbs {
        set etas {}
        set worsts {}
        foreach t $temperatures beta $betas {
            set slope [subthreshold_slope [file join $folder sweep_${t}_$vsb.txt] $t]
            lappend etas [dict get $slope eta]
            lappend worsts [dict get $slope fit_worst]
            if {$vsb != 0} {
                continue
            }

            # local eta along the sweep
            set table [read_table [file join $folder sweep_${t}_$vsb.txt]]
            foreach current $subthreshold_local_currents {
                dict lappend locals [expr {round($current * 1e9)}]nA \
                    [subthreshold_local_eta [column $table vgs] [column $table id] $current $t]
            }

            # equation 1 at VSB = 0
            lassign [eq1_threshold [dict get $slope vgs] [dict get $slope ids] \
                [dict get $slope eta] $beta $t] i0 thresholds
            dict lappend found i0 $i0
            if {[llength $thresholds]} {
                dict lappend found vth_eq1 [expr {[tcl::mathop::+ {*}$thresholds] / [llength $thresholds]}]
                dict lappend found vth_eq1_spread \
                    [expr {[tcl::mathfunc::max {*}$thresholds] - [tcl::mathfunc::min {*}$thresholds]}]
            }
        }
        dict set found eta vsb_$vsb $etas
        dict set found fit_worst vsb_$vsb $worsts
    }
    dict set found eta_local $locals

    # threshold of equation 1 against kelvin
    if {[llength [dict get $found vth_eq1]] == [llength $temperatures]} {
        lassign [fit_line [lmap t $temperatures {kelvin $t}] [dict get $found vth_eq1]] slope intercept
        dict set found vth0_eq1 $intercept
        dict set found kappa_eq1 [expr {-$slope}]
    }
    return $found
}

# Refusals of one corner. Returns the list of reasons.
proc char::subthreshold_misses {corner found} {
    variable temperatures
    variable subthreshold_fit_limit

    set misses {}
    dict for {key etas} [dict get $found eta] {
        set vsb [string range $key 4 end]
        foreach t $temperatures eta $etas worst [dict get $found fit_worst $key] {
            if {!($eta > 1)} {
                lappend misses [format "%s %s C, VSB %s V: eta %.4g, not above 1" $corner $t $vsb $eta]
            }
            if {!($worst <= $subthreshold_fit_limit)} {
                lappend misses [format "%s %s C, VSB %s V: ln I_D lies %.4f off its line, limit %.4f" \
                    $corner $t $vsb $worst $subthreshold_fit_limit]
            }
        }
    }
    foreach t $temperatures i0 [dict get $found i0] {
        if {!($i0 > 0)} {
            lappend misses [format "%s %s C: I0 %.4g A, not positive" $corner $t $i0]
        }
    }
    return $misses
}

proc char::subthreshold_main {arguments} {
    variable corners
    variable root
    variable subthreshold_fit_limit

    lassign [choose $arguments [list $corners] "subthreshold.tcl ?CORNER?"] picked write
    set chosen [lindex $picked 0]
    set triode [subthreshold_results [file join $root char results triode.tcl] triode]
    set vth0 [subthreshold_results [file join $root char results vth0.tcl] vth0]

    set results {}
    set misses {}
    foreach corner $chosen {
        if {![dict exists $triode nmos $corner beta] || ![dict exists $vth0 nmos $corner vth0]} {
            error "no nmos $corner figures in char/results/triode.tcl or char/results/vth0.tcl"
        }
        set found [subthreshold [header mos_$corner] [folder subthreshold $corner] \
            [dict get $triode nmos $corner beta]]
        set corner_misses [subthreshold_misses $corner $found]
        lappend misses {*}$corner_misses

        puts [format "nmos %s: eta %s (VSB 0, -20 to 80 C), %s (VSB 0 to 0.3 V, 30 C)" $corner \
            [join [lmap eta [dict get $found eta vsb_0] {format %.3f $eta}] /] \
            [join [lmap etas [dict values [dict get $found eta]] {format %.3f [lindex $etas 2]}] /]]
        puts [format "nmos %s: I0 %s nA, worst distance of ln I_D from its line %.4f" $corner \
            [join [lmap i0 [dict get $found i0] {format %.1f [expr {1e9 * $i0}]}] /] \
            [tcl::mathfunc::max {*}[concat {*}[dict values [dict get $found fit_worst]]]]]
        if {![dict exists $found vth0_eq1]} {
            continue
        }
        set maxgm [dict get $vth0 nmos $corner vth0]
        set difference [expr {[dict get $found vth0_eq1] - $maxgm}]
        puts [format "nmos %s: VTH of equation 1 %s V, spread up to %.2f mV; VTH0 %.4f V, kappa %.4f mV/K, %+.1f mV from max gm (%.4f V)" \
            $corner [join [lmap v [dict get $found vth_eq1] {format %.4f $v}] /] \
            [expr {1e3 * [tcl::mathfunc::max {*}[dict get $found vth_eq1_spread]]}] \
            [dict get $found vth0_eq1] [expr {1e3 * [dict get $found kappa_eq1]}] \
            [expr {1e3 * $difference}] $maxgm]
        puts [format "nmos %s: local eta at VSB 0, 30 C, at %s nA: %s" $corner \
            [join [lmap current [dict keys [dict get $found eta_local]] {string trimright $current nA}] /] \
            [join [lmap etas [dict values [dict get $found eta_local]] {format %.3f [lindex $etas 2]}] /]]
        if {[llength [lsearch -all -inline -not $corner_misses "*off its line*"]]} {
            continue
        }

        # a band that bends past the fit limit is still written, with its
        # fit_worst, and the script still exits 1
        set rounded {}
        foreach key {eta fit_worst eta_local} {
            dict for {vsb values} [dict get $found $key] {
                dict set rounded $key $vsb [lmap value $values {format %.6g $value}]
            }
        }
        foreach key {i0 vth_eq1 vth_eq1_spread vth0_eq1 kappa_eq1} {
            dict set rounded $key [lmap value [dict get $found $key] {format %.6g $value}]
        }
        dict set rounded fit_limit [format %.6g $subthreshold_fit_limit]
        dict set rounded vth0_maxgm [format %.6g $maxgm]
        dict set rounded vth0_difference [format %.6g $difference]
        dict set results nmos $corner $rounded
    }
    foreach miss $misses {
        puts "subthreshold miss: $miss"
    }
    set written [expr {[dict exists $results nmos] ? [dict size [dict get $results nmos]] : 0}]
    if {$write && $written == [llength $chosen]} {
        write_results subthreshold char/subthreshold.tcl $results
    }
    return [expr {[llength $misses] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::subthreshold_main $argv} code]} {
        puts stderr "subthreshold: $code"
        exit 2
    }
    exit $code
}
