# Deep-triode conductance of the unit finger for the MOS resistor of
# equation 2 (Ueno et al., Section II), with a series run of units.
#   tclsh char/triode.tcl            every corner, writes char/results/triode.tcl
#   tclsh char/triode.tcl tt         one corner, printed only

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval char {
    variable triode_band {0.40 0.60 0.005}

    # The conductance is the central difference of two units at +1 mV and
    # -1 mV. The difference cancels the even terms in VDS, so it reads the
    # small-signal value at VDS = 0 to well under 0.1 %.
    variable triode_vds 0.001

    # aspect ratio of the unit, K = W/L
    variable triode_aspect 0.5

    # Worst residual of g against its line, relative to the mean g of the
    # band. An error of 3 % in g is 3 % in I_P, about 1.1 mV of VREF at room
    # temperature.
    variable triode_fit_limit 0.03

    variable triode_units 8
    variable triode_series_limit 0.01
    variable triode_probe_vgs 0.48
    variable triode_probe_temperature 27
}

proc char::triode_deck {header} {
    variable triode_band
    variable triode_vds
    variable temperatures
    variable triode_units
    variable triode_probe_vgs
    variable triode_probe_temperature
    variable root

    set chain {}
    for {set i $triode_units} {$i >= 1} {incr i -1} {
        set low [expr {$i == 1 ? 0 : "s[expr {$i - 1}]"}]
        lappend chain "x$i s$i g $low 0 sg13_lv_nmos w=1u l=2u ng=1"
    }
    lassign $triode_band start stop step
    return [string map [list @HEADER@ $header @START@ $start @STOP@ $stop @STEP@ $step \
        @VDS@ $triode_vds @TEMPS@ $temperatures @PROBE@ $triode_probe_vgs \
        @PROBE_TEMP@ $triode_probe_temperature @UNITS@ $triode_units @CHAIN@ [join $chain \n]] \
        [slurp [file join $root char triode.sp]]]
}

# Line g = beta_R (VGS - VTH) through one sweep table. Returns beta_r,
# vth (the x-intercept), r2 and fit_worst, the greatest residual relative to
# the mean conductance.
proc char::triode_line {path} {
    set table [read_table $path]
    set vgs [column $table vgs]
    set gds [column $table gds]
    if {[llength $vgs] < 3} {
        error "$path: a triode line needs three or more points"
    }
    foreach x $vgs g $gds {
        if {$g <= 0} {
            error "$path: conductance $g at VGS $x"
        }
    }
    lassign [fit_line $vgs $gds] slope intercept

    set mean [expr {[tcl::mathop::+ {*}$gds] / double([llength $gds])}]
    set total 0.0
    set residual 0.0
    set worst 0.0
    foreach x $vgs g $gds {
        set error [expr {$g - ($slope * $x + $intercept)}]
        set total [expr {$total + ($g - $mean) ** 2}]
        set residual [expr {$residual + $error ** 2}]
        set worst [expr {max($worst, abs($error))}]
    }
    return [dict create beta_r $slope vth [expr {-$intercept / $slope}] \
        r2 [expr {1 - $residual / $total}] fit_worst [expr {$worst / $mean}]]
}

# exponent m of beta(T) proportional to T^-m
proc char::triode_exponent {kelvins betas} {
    foreach beta $betas {
        if {!($beta > 0)} {
            error "beta must be positive for a power law, got $beta"
        }
    }
    lassign [fit_line [lmap t $kelvins {expr {log($t)}}] [lmap beta $betas {expr {log($beta)}}]] slope
    return [expr {-$slope}]
}

# r_unit, r_series and their ratio to the series count from series.txt
proc char::triode_series_ratio {path units} {
    set table [read_table $path]
    set r_unit [column $table r_unit]
    set r_series [column $table r_series]
    if {[llength $r_unit] != 1} {
        error "$path: one row expected, found [llength $r_unit]"
    }
    if {!($r_unit > 0 && $r_series > 0)} {
        error "$path: resistances $r_unit and $r_series, both must be positive"
    }
    return [list $r_unit $r_series [expr {$r_series / ($units * $r_unit)}]]
}

# One deck per corner. Returns the figures of the corner, unrounded.
proc char::triode {header folder} {
    variable temperatures
    variable triode_aspect
    variable triode_units

    foreach name [list {*}[lmap t $temperatures {string cat sweep_$t}] pair series] {
        file delete [file join $folder $name.txt]
    }
    run $folder triode [triode_deck $header]

    set kelvins {}
    set found {}
    foreach t $temperatures {
        lappend kelvins [kelvin $t]
        set line [triode_line [file join $folder sweep_$t.txt]]
        dict for {key value} $line {
            dict lappend found $key $value
        }
    }
    set beta [lmap beta_r [dict get $found beta_r] {expr {$beta_r / $triode_aspect}}]
    dict set found beta $beta
    if {[tcl::mathfunc::min {*}$beta] > 0} {
        dict set found m [triode_exponent $kelvins $beta]
    }
    lassign [fit_line $kelvins [dict get $found vth]] slope intercept
    dict set found vth0 $intercept
    dict set found kappa [expr {-$slope}]

    set pair [column [read_table [file join $folder pair.txt]] r_pair]
    if {[llength $pair] != 1} {
        error "$folder/pair.txt: one row expected, found [llength $pair]"
    }
    dict set found r_pair_048 [lindex $pair 0]
    lassign [triode_series_ratio [file join $folder series.txt] $triode_units] r_unit r_series ratio
    dict set found r_unit_048 $r_unit
    dict set found r_series_048 $r_series
    dict set found series_ratio $ratio
    return $found
}

# Refusals of one corner. Returns the list of reasons.
proc char::triode_misses {corner found} {
    variable temperatures
    variable triode_fit_limit
    variable triode_series_limit

    set misses {}
    foreach t $temperatures beta_r [dict get $found beta_r] worst [dict get $found fit_worst] {
        if {!($beta_r > 0)} {
            lappend misses [format "%s %s C: beta_R %.4g A/V2, not positive" $corner $t $beta_r]
        } elseif {!($worst <= $triode_fit_limit)} {
            lappend misses [format "%s %s C: g lies up to %.2f %% of its mean off the line, limit %.2f %%" \
                $corner $t [expr {100 * $worst}] [expr {100 * $triode_fit_limit}]]
        }
    }
    set ratio [dict get $found series_ratio]
    if {!(abs($ratio - 1) <= $triode_series_limit)} {
        lappend misses [format "%s: series run reads %.4f of the units' sum, limit %.1f %%" \
            $corner $ratio [expr {100 * $triode_series_limit}]]
    }
    return $misses
}

proc char::triode_main {arguments} {
    variable corners
    variable triode_units
    variable triode_probe_vgs
    variable triode_probe_temperature

    lassign [choose $arguments [list $corners] "triode.tcl ?CORNER?"] picked write
    set chosen [lindex $picked 0]

    set results {}
    set misses {}
    foreach corner $chosen {
        set found [triode [header mos_$corner] [folder triode $corner]]
        lappend misses {*}[triode_misses $corner $found]
        if {[dict exists $found m]} {
            puts [format "nmos %s: beta_R %s uA/V2, m %.3f, VTH0 %.4f V, kappa %.4f mV/K, worst residual %.2f %%" \
                $corner [join [lmap b [dict get $found beta_r] {format %.1f [expr {1e6 * $b}]}] /] \
                [dict get $found m] [dict get $found vth0] [expr {1e3 * [dict get $found kappa]}] \
                [expr {100 * [tcl::mathfunc::max {*}[dict get $found fit_worst]]}]]
        }
        puts [format "nmos %s: unit at VGS %.2f V, %d C: %.6g Ohm (small signal), %.6g Ohm (+-1 mV); %d units %.6g Ohm, ratio %.5f" \
            $corner $triode_probe_vgs $triode_probe_temperature [dict get $found r_unit_048] [dict get $found r_pair_048] \
            $triode_units [dict get $found r_series_048] [dict get $found series_ratio]]
        foreach key {beta_r beta m vth vth0 kappa fit_worst r_unit_048 series_ratio} {
            if {[dict exists $found $key]} {
                dict set results nmos $corner $key [lmap number [dict get $found $key] {format %.6g $number}]
            }
        }
    }
    return [conclude triode $misses $write $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::triode_main $argv} code]} {
        puts stderr "triode: $code"
        exit 2
    }
    exit $code
}
