# Gate-referred 1/f noise of the unit finger and of 4 and 16 units in parallel.
#   tclsh char/noise1f.tcl         both types, writes char/results/noise1f.tcl
#   tclsh char/noise1f.tcl pmos    one type, printed only

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval char::noise1f {
    namespace path ::char

    variable section mos_tt
    variable temperature 27
    variable sizes {1 4 16}

    # bias of one unit, gate driven and drain in saturation
    variable current 50e-9
    variable vds 0.6
    variable sweep_stop 0.6
    variable sweep_step 0.001

    # noise sweep, points a decade over the budget band
    variable points 10
    variable band {0.1 10}

    # ngspice band integral over the 1/f prediction
    variable ratio_limits {0.9 1.1}

    # (max - min) / mean of S_Vg W L over the sizes
    variable spread_limit 0.01

    # bias current a unit, relative to the target
    variable bias_tolerance 0.05
}

# drain source, current sense and instances of every size
proc char::noise1f::units {model sign sizes} {
    variable vds
    set w [dict get $::char::unit w]
    set l [dict get $::char::unit l]
    set lines {}
    foreach size $sizes {
        lappend lines "vd$size d$size 0 [expr {$sign * $vds}]" "h$size out$size 0 vd$size 1"
        for {set i 1} {$i <= $size} {incr i} {
            lappend lines "x${size}_$i d$size g 0 0 $model w=$w l=$l ng=1"
        }
    }
    return [join $lines \n]
}

proc char::noise1f::deck {type} {
    variable section
    variable temperature
    variable sizes
    variable current
    variable sweep_stop
    variable sweep_step
    variable points
    variable band

    if {![dict exists $::char::models $type]} {
        error "device type must be nmos or pmos, got \"$type\""
    }
    if {[lindex $sizes 0] != 1} {
        error "the first size must be the single unit, got \"$sizes\""
    }
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set model [dict get $::char::models $type]
    lassign $band start end
    return [string map [list @HEADER@ [header $section] @TEMP@ $temperature \
        @UNITS@ [units $model $sign $sizes] @SIGN@ $sign \
        @STOP@ [expr {$sign * $sweep_stop}] @STEP@ [expr {$sign * $sweep_step}] \
        @TARGET@ [expr {-$sign * $current}] @SIZES@ $sizes \
        @POINTS@ $points @START@ $start @END@ $end] \
        [slurp [file join $::char::root char noise1f.sp]]]
}

# Value of a spectrum at one frequency, interpolated on log-log axes, so a
# power law between two points comes out exactly.
proc char::noise1f::at_frequency {freqs values freq} {
    set count [llength $freqs]
    if {$count != [llength $values] || $count < 2} {
        error "a spectrum needs two or more points in pairs, got $count frequencies and [llength $values] values"
    }
    foreach value $values {
        if {$value <= 0} {
            error "noise density $value is not positive"
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        set f0 [lindex $freqs [expr {$i - 1}]]
        set f1 [lindex $freqs $i]
        if {$f0 <= 0 || $f1 <= $f0} {
            error "frequencies must be positive and rise, at point $i"
        }
        if {$freq == $f0} {
            return [lindex $values [expr {$i - 1}]]
        }
        if {$freq == $f1} {
            return [lindex $values $i]
        }
        if {$freq > $f0 && $freq < $f1} {
            set s0 [lindex $values [expr {$i - 1}]]
            set s1 [lindex $values $i]
            set exponent [expr {log($s1 / $s0) / log($f1 / $f0)}]
            return [expr {$s0 * ($freq / $f0) ** $exponent}]
        }
    }
    error "$freq Hz lies outside the spectrum, [lindex $freqs 0] to [lindex $freqs end] Hz"
}

# log-log slope of a spectrum, -1 for pure 1/f
proc char::noise1f::slope {freqs values} {
    foreach value [list {*}$freqs {*}$values] {
        if {$value <= 0} {
            error "a log-log fit needs positive numbers, got $value"
        }
    }
    set xs [lmap freq $freqs {expr {log10($freq)}}]
    set ys [lmap value $values {expr {log10($value)}}]
    return [lindex [fit_line $xs $ys] 0]
}

# (max - min) / mean
proc char::noise1f::spread {values} {
    if {![llength $values]} {
        error "no values to spread"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean <= 0} {
        error "the mean of \"$values\" is not positive"
    }
    return [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean}]
}

# the only row of a one-row table
proc char::noise1f::single {table name path} {
    set values [column $table $name]
    if {[llength $values] != 1} {
        error "$path: [llength $values] rows where one is expected"
    }
    return [lindex $values 0]
}

# Figures from the wrdata files of one run. S_Vg W L is in V^2 um^2/Hz;
# the band integral and its 1/f prediction are for the single unit.
proc char::noise1f::collect {folder sizes} {
    variable band
    set area [expr {[dict get $::char::unit w] * [dict get $::char::unit l] * 1e12}]
    lassign $band start end

    set found [dict create vgs {} bias_a {} svg_1hz_v2_per_hz {} svg_wl_v2um2_per_hz {}]
    foreach size $sizes {
        set path [file join $folder bias_$size.txt]
        set table [read_table $path]
        set vgate [single $table vgate $path]
        dict lappend found bias_a $size [expr {[single $table current $path] / $size}]

        set path [file join $folder spectrum_$size.txt]
        set table [read_table $path]
        set freqs [column $table frequency]
        set values [column $table inoise_spectrum]
        if {abs([lindex $freqs 0] / $start - 1) > 1e-6 || abs([lindex $freqs end] / $end - 1) > 1e-6} {
            error "$path: the spectrum runs from [lindex $freqs 0] to [lindex $freqs end] Hz, not over the band $start to $end Hz"
        }
        set svg [at_frequency $freqs $values 1.0]
        dict lappend found svg_1hz_v2_per_hz $size $svg
        dict lappend found svg_wl_v2um2_per_hz $size [expr {$svg * $size * $area}]

        set path [file join $folder total_$size.txt]
        set total [single [read_table $path] inoise_total $path]
        if {$total <= 0} {
            error "$path: band integral $total is not positive"
        }
        if {$size == [lindex $sizes 0]} {
            set unit_svg $svg
            set unit_total $total
            set unit_slope [slope $freqs $values]
        }
    }

    set coefficients [dict values [dict get $found svg_wl_v2um2_per_hz]]
    set predicted [expr {$unit_svg * log(double($end) / $start)}]
    dict set found vgs $vgate
    dict set found svg_wl_mean_v2um2_per_hz [expr {[tcl::mathop::+ {*}$coefficients] / double([llength $coefficients])}]
    dict set found svg_wl_spread [spread $coefficients]
    dict set found band_v2 $unit_total
    dict set found band_vrms [expr {sqrt($unit_total)}]
    dict set found predicted_v2 $predicted
    dict set found ratio [expr {$unit_total / $predicted}]
    dict set found slope $unit_slope
    return $found
}

proc char::noise1f::measure {type folder} {
    variable sizes
    foreach size $sizes {
        foreach name {bias spectrum total} {
            file delete [file join $folder ${name}_$size.txt]
        }
    }
    run $folder noise1f [deck $type]
    return [collect $folder $sizes]
}

# Refusals of one type's figures, as a list of reasons
proc char::noise1f::misses {type found} {
    variable ratio_limits
    variable spread_limit
    variable current
    variable bias_tolerance

    set misses {}
    lassign $ratio_limits low high
    set ratio [dict get $found ratio]
    if {$ratio < $low || $ratio > $high} {
        lappend misses [format "%s: band integral over S_Vg(1 Hz) ln 100 is %.4f, outside %.2f to %.2f" \
            $type $ratio $low $high]
    }
    set spread [dict get $found svg_wl_spread]
    if {$spread > $spread_limit} {
        lappend misses [format "%s: S_Vg W L spreads %.3f %% over the sizes, more than %.3g %%" \
            $type [expr {100 * $spread}] [expr {100 * $spread_limit}]]
    }
    dict for {size bias} [dict get $found bias_a] {
        if {abs($bias / $current - 1) > $bias_tolerance} {
            lappend misses [format "%s, %d in parallel: %.2f nA a unit, more than %.3g %% from %.3g nA" \
                $type $size [expr {1e9 * $bias}] [expr {100 * $bias_tolerance}] [expr {1e9 * $current}]]
        }
    }
    return $misses
}

proc char::noise1f::report {type found} {
    variable temperature
    variable vds
    set svg [dict get $found svg_1hz_v2_per_hz]
    set coefficients [dict get $found svg_wl_v2um2_per_hz]
    puts [format "%s: bias %s nA a unit at VGS %.4f V, VDS %.2f V, %g C" $type \
        [join [lmap bias [dict values [dict get $found bias_a]] {format %.3f [expr {1e9 * $bias}]}] /] \
        [dict get $found vgs] $vds $temperature]
    puts [format "%s: S_Vg(1 Hz) %s V^2/Hz for %s units" $type \
        [join [lmap value [dict values $svg] {format %.4g $value}] /] [join [dict keys $svg] /]]
    puts [format "%s: S_Vg W L %s V^2 um^2/Hz, mean %.4g, spread %.2g" $type \
        [join [lmap value [dict values $coefficients] {format %.5g $value}] /] \
        [dict get $found svg_wl_mean_v2um2_per_hz] [dict get $found svg_wl_spread]]
    puts [format "%s: 0.1 to 10 Hz, one unit: %.3f uVrms (%.4g V^2) by ngspice, %.4g V^2 by S_Vg(1 Hz) ln 100, ratio %.4f" \
        $type [expr {1e6 * [dict get $found band_vrms]}] [dict get $found band_v2] \
        [dict get $found predicted_v2] [dict get $found ratio]]
    puts [format "%s: log-log slope %.4f from 0.1 to 10 Hz" $type [dict get $found slope]]
}

proc char::noise1f::main {arguments} {
    variable section
    variable temperature
    variable vds
    lassign [choose $arguments {{nmos pmos}} "noise1f.tcl ?TYPE?"] picked write
    set types [lindex $picked 0]

    set results {}
    set misses {}
    foreach type $types {
        set found [measure $type [folder noise1f $type]]
        report $type $found
        lappend misses {*}[misses $type $found]
        set numbers [dict map {key value} $found {
            lmap item $value {format %.6g $item}
        }]
        dict set results $type [dict merge \
            [dict create model [dict get $::char::models $type] section $section \
                temperature $temperature vds $vds] $numbers]
    }
    return [conclude noise1f $misses $write $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::noise1f::main $argv} code]} {
        puts stderr "noise1f: $code"
        exit 2
    }
    exit $code
}
