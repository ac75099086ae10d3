# Monte Carlo mismatch of unit pairs: sigma of VGS_A - VGS_B at equal
# subthreshold currents for 1, 4 and 16 units a side, and the Pelgrom A_VT.
#   tclsh char/mismatch.tcl         both types, writes char/results/mismatch.tcl
#   tclsh char/mismatch.tcl nmos    one type, printed only

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval char {
    variable mismatch_section mos_tt_mismatch
    variable mismatch_sizes {1 4 16}
    variable mismatch_samples 200
    variable mismatch_unit_current 50e-9
    variable mismatch_temperature 27

    # One seed per deck, in the order of the sizes. A shared seed would
    # repeat the draws in every deck and correlate the sizes, while the
    # ratio band takes them as independent.
    variable mismatch_seeds {nmos {1 2 3} pmos {4 5 6}}

    # parameter names of the kit's mismatch file
    variable mismatch_kit_models {nmos sg13g2_lv_nmos pmos sg13g2_lv_pmos}

    # Slope factor for the small current-factor term of the hand value only.
    # That term is under 1 % of sigma, so a typical value will do.
    variable mismatch_slope_factor 1.3

    # half-width of the pass bands, in standard errors of the sampled figure
    variable mismatch_band_errors 3
}

# One deck of SAMPLES pairs, each side UNITS diode-connected unit fingers in
# parallel fed by UNITS times the unit current. Every instance draws its own
# mismatch when the deck is parsed, so a single .op solves all pairs.
proc char::mismatch_deck {type units seed} {
    variable models
    variable unit
    variable root
    variable mismatch_section
    variable mismatch_samples
    variable mismatch_unit_current
    variable mismatch_temperature

    if {![dict exists $models $type]} {
        error "device type must be nmos or pmos, got \"$type\""
    }
    if {![string is integer -strict $units] || $units < 1} {
        error "units must be a positive integer, got \"$units\""
    }
    set geometry [format "w=%g l=%g ng=1" [dict get $unit w] [dict get $unit l]]
    set fingers {}
    for {set i 1} {$i <= $units} {incr i} {
        lappend fingers "x$i d d 0 0 [dict get $models $type] $geometry"
    }

    # nMOS sides are fed into the drain, pMOS sides drained below ground
    set current [format %g [expr {$units * $mismatch_unit_current}]]
    set pairs {}
    set nodes {}
    for {set pair 1} {$pair <= $mismatch_samples} {incr pair} {
        foreach half {a b} {
            set node $half$pair
            if {$type eq "nmos"} {
                lappend pairs "i$node 0 $node $current"
            } else {
                lappend pairs "i$node $node 0 $current"
            }
            lappend pairs "x$node $node side"
            lappend nodes v($node)
        }
    }

    return [string map [list @HEADER@ [header $mismatch_section] @SEED@ $seed \
        @TEMP@ $mismatch_temperature @UNITS@ [join $fingers \n] \
        @PAIRS@ [join $pairs \n] @NODES@ [join $nodes]] \
        [slurp [file join $root char mismatch.sp]]]
}

# VGS_A - VGS_B of every pair from the operating-point table, as magnitudes
# so that both types read alike. A side that is not conducting with a
# plausible VGS means a broken deck, never a sample.
proc char::mismatch_dvgs {path type samples} {
    set table [read_table $path]
    if {[llength [lindex $table 1]] != 1} {
        error "$path: [llength [lindex $table 1]] rows where one operating point is written"
    }
    if {[llength [lindex $table 0]] != 2 * $samples + 1} {
        error "$path: [llength [lindex $table 0]] columns for $samples pairs"
    }
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set differences {}
    for {set pair 1} {$pair <= $samples} {incr pair} {
        set vgs {}
        foreach half {a b} {
            set value [expr {$sign * [column $table v($half$pair)]}]
            if {$value <= 0 || $value >= 1.2} {
                error "$path: VGS of side $half$pair is [format %.4g $value] V"
            }
            lappend vgs $value
        }
        lappend differences [expr {[lindex $vgs 0] - [lindex $vgs 1]}]
    }
    return $differences
}

proc char::mismatch_mean {values} {
    if {![llength $values]} {
        error "a mean needs one or more values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# sample standard deviation, n - 1 in the denominator
proc char::mismatch_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs two or more values, got $count"
    }
    set mean [mismatch_mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Least-squares fit of sigma = A / sqrt(area) through the origin, the
# Pelgrom form. Returns A in the units of sigma times the length unit of
# the areas.
proc char::mismatch_pelgrom {areas sigmas} {
    set count [llength $areas]
    if {$count != [llength $sigmas] || $count < 2} {
        error "a Pelgrom fit needs two or more points in pairs, got $count areas and [llength $sigmas] sigmas"
    }
    set sxy 0.0
    set sxx 0.0
    foreach area $areas sigma $sigmas {
        if {$area <= 0} {
            error "areas must be positive, got $area"
        }
        set x [expr {1.0 / sqrt($area)}]
        set sxy [expr {$sxy + $x * $sigma}]
        set sxx [expr {$sxx + $x * $x}]
    }
    return [expr {$sxy / $sxx}]
}

# Band of sigma(smallest) / sigma(largest). The standard error of a sample
# sigma is sigma / sqrt(2 (n - 1)), so the ratio of two independent ones
# has a relative error of 1 / sqrt(n - 1).
proc char::mismatch_ratio_band {small large samples} {
    variable mismatch_band_errors
    if {$samples < 2} {
        error "a sample sigma needs two or more samples, got $samples"
    }
    set expected [expr {sqrt(double($large) / $small)}]
    set error [expr {$expected / sqrt($samples - 1)}]
    return [list [expr {$expected - $mismatch_band_errors * $error}] \
        [expr {$expected + $mismatch_band_errors * $error}] $expected $error]
}

# Relative half-width of the A_VT band: the origin fit weighs each sigma by
# x = 1 / sqrt(area), and each sigma carries its own sampling error.
proc char::mismatch_pelgrom_band {areas samples} {
    variable mismatch_band_errors
    if {$samples < 2} {
        error "a sample sigma needs two or more samples, got $samples"
    }
    set sum2 0.0
    set sum4 0.0
    foreach area $areas {
        set sum2 [expr {$sum2 + 1.0 / $area}]
        set sum4 [expr {$sum4 + 1.0 / $area ** 2}]
    }
    return [expr {$mismatch_band_errors * sqrt($sum4) / $sum2 / sqrt(2.0 * ($samples - 1))}]
}

# delvto, factuo, dw and dl sigmas of one device from the kit's mismatch
# parameter file
proc char::mismatch_kit_sigmas {path model} {
    if {![file exists $path]} {
        error "no mismatch parameter file: $path"
    }
    set text [slurp $path]
    set sigmas {}
    foreach name {delvto factuo dw dl} {
        set pattern "(?in)^\\s*\\.param\\s+${model}_${name}_mm\\s*=\\s*(\\S+)\\s*$"
        set found [regexp -all -inline $pattern $text]
        if {[llength $found] != 2} {
            error "$path: [expr {[llength $found] / 2}] lines set ${model}_${name}_mm"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: ${model}_${name}_mm is \"$value\""
        }
        dict set sigmas $name $value
    }
    return $sigmas
}

# Hand value of sigma(VGS_A - VGS_B) for UNITS units a side, in V. One
# finger of area W L (um^2) has sigma(delvto) = delvto / sqrt(W L); the
# current factor (factuo, dw / W, dl / L) adds n UT times its sigma. A
# side averages UNITS fingers and a pair holds two sides.
proc char::mismatch_hand {sigmas units} {
    variable unit
    variable mismatch_slope_factor
    variable mismatch_temperature
    set width [dict get $unit w]
    set length [dict get $unit l]
    set area [expr {$width * $length * 1e12}]
    set thermal [expr {1.380649e-23 * [kelvin $mismatch_temperature] / 1.602176634e-19}]
    set threshold [expr {[dict get $sigmas delvto] / sqrt($area)}]
    set factor [expr {sqrt(([dict get $sigmas factuo] ** 2) / $area
        + ([dict get $sigmas dw] / $width) ** 2 + ([dict get $sigmas dl] / $length) ** 2)}]
    set finger [expr {hypot($threshold, $mismatch_slope_factor * $thermal * $factor)}]
    return [expr {$finger * sqrt(2.0 / $units)}]
}

# Refusals of one type's figures: the 1 : 16 ratio outside its band, or
# A_VT outside its band around the hand value
proc char::mismatch_misses {type figures} {
    set misses {}
    lassign [dict get $figures ratio_band] low high
    set ratio [dict get $figures ratio]
    if {$ratio < $low || $ratio > $high} {
        lappend misses [format "%s: sigma ratio %.3f, outside %.3f to %.3f" $type $ratio $low $high]
    }
    lassign [dict get $figures a_vt_band_mv_um] low high
    set a_vt [dict get $figures a_vt_mv_um]
    if {$a_vt < $low || $a_vt > $high} {
        lappend misses [format "%s: A_VT %.3f mV um, outside %.3f to %.3f mV um of the hand value" \
            $type $a_vt $low $high]
    }
    return $misses
}

# All sizes of one type. Returns the figures dict (V, mV um, A).
proc char::mismatch {type} {
    variable unit
    variable mismatch_sizes
    variable mismatch_samples
    variable mismatch_seeds
    variable mismatch_unit_current
    variable mismatch_temperature
    variable mismatch_kit_models

    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    set sigmas [mismatch_kit_sigmas $kit [dict get $mismatch_kit_models $type]]
    set unit_area [expr {[dict get $unit w] * [dict get $unit l] * 1e12}]

    set areas {}
    set sigma_dvgs {}
    set mean_dvgs {}
    set hand_dvgs {}
    foreach units $mismatch_sizes seed [dict get $mismatch_seeds $type] {
        set folder [folder mismatch $type u$units]
        file delete [file join $folder pairs.txt]
        run $folder mismatch [mismatch_deck $type $units $seed]
        set differences [mismatch_dvgs [file join $folder pairs.txt] $type $mismatch_samples]
        lappend areas [expr {$units * $unit_area}]
        lappend sigma_dvgs [mismatch_sigma $differences]
        lappend mean_dvgs [mismatch_mean $differences]
        lappend hand_dvgs [mismatch_hand $sigmas $units]
    }

    set smallest [lindex $sigma_dvgs 0]
    set largest [lindex $sigma_dvgs end]
    if {$largest <= 0} {
        error "$type: sigma of the largest pair is zero, so mismatch is off"
    }
    set ratio_band [mismatch_ratio_band [lindex $mismatch_sizes 0] [lindex $mismatch_sizes end] \
        $mismatch_samples]
    set a_vt [expr {1e3 * [mismatch_pelgrom $areas $sigma_dvgs]}]
    set hand_a_vt [expr {1e3 * [lindex $hand_dvgs 0] * sqrt([lindex $areas 0])}]
    set half_width [mismatch_pelgrom_band $areas $mismatch_samples]
    set offset [lindex [fit_line [lmap area $areas {expr {1.0 / sqrt($area)}}] $sigma_dvgs] 1]

    return [dict create samples $mismatch_samples seed [dict get $mismatch_seeds $type] \
        temperature $mismatch_temperature current [expr {$mismatch_unit_current}] \
        units $mismatch_sizes area_um2 $areas \
        sigma_dvgs $sigma_dvgs mean_dvgs $mean_dvgs hand_sigma_dvgs $hand_dvgs \
        a_vt_defined_on pair_difference a_vt_mv_um $a_vt hand_a_vt_mv_um $hand_a_vt \
        a_vt_band_mv_um [list [expr {$hand_a_vt * (1 - $half_width)}] [expr {$hand_a_vt * (1 + $half_width)}]] \
        fit_offset_mv [expr {1e3 * $offset}] \
        ratio [expr {$smallest / $largest}] ratio_band [lrange $ratio_band 0 1]]
}

proc char::mismatch_main {arguments} {
    lassign [choose $arguments {{nmos pmos}} "mismatch.tcl ?TYPE?"] picked write
    set types [lindex $picked 0]

    set results {}
    set misses {}
    foreach type $types {
        set figures [mismatch $type]
        foreach units [dict get $figures units] sigma [dict get $figures sigma_dvgs] \
                hand [dict get $figures hand_sigma_dvgs] mean [dict get $figures mean_dvgs] {
            puts [format "%s %2d-unit sides: sigma(dVGS) %.3f mV, mean %+.3f mV, hand %.3f mV (%+.1f %%)" \
                $type $units [expr {1e3 * $sigma}] [expr {1e3 * $mean}] [expr {1e3 * $hand}] \
                [expr {100 * ($sigma / $hand - 1)}]]
        }
        lassign [dict get $figures a_vt_band_mv_um] low high
        puts [format "%s: A_VT %.3f mV um on the pair difference, hand %.3f mV um, band %.3f to %.3f" \
            $type [dict get $figures a_vt_mv_um] [dict get $figures hand_a_vt_mv_um] $low $high]
        lassign [dict get $figures ratio_band] low high
        puts [format "%s: sigma 1 unit / 16 units %.3f, band %.3f to %.3f" \
            $type [dict get $figures ratio] $low $high]
        lappend misses {*}[mismatch_misses $type $figures]
        dict set results $type [dict map {key value} $figures {
            lmap number $value {
                expr {[string is double -strict $number] ? [format %.6g $number] : $number}
            }
        }]
    }
    return [conclude mismatch $misses $write $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::mismatch_main $argv} code]} {
        puts stderr "mismatch: $code"
        exit 2
    }
    exit $code
}
