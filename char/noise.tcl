# The sizing's 1/f prediction of VREF's 0.1 to 10 Hz noise against .noise of
# the whole schematic at tt, 27 C, in total and by device group
#   tclsh char/noise.tcl      writes char/results/noise.tcl

set noise_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $noise_root char spice.tcl]
source [file join $noise_root vref netlist.tcl]
source [file join $noise_root vref sizing.tcl]

namespace eval noise {
    variable root $::noise_root

    # prediction before the worst-case factor against the .noise total
    variable agreement 0.3

    # the integral of the spectrum against ngspice's own total
    variable integral_agreement 0.02
}

# The noise bench at tt, 27 C with the per-device summary and the spectrum
proc noise::deck {netlist} {
    variable root
    set text [join [lrange [split [char::slurp [file join $root benches noise.sp]] \n] 1 end] \n]
    foreach {from to} {
        "noise v(vref) vdd dec 20 0.1 10" "noise v(vref) vdd dec 20 0.1 10 1"
        "print vrms" "print vrms\nprint all\nsetplot noise1\nset wr_singlescale\nset wr_vecnames\nwrdata spectrum.txt onoise_spectrum"
    } {
        if {[string first $from $text] < 0} {
            error "the noise bench holds no \"$from\""
        }
        set text [string map [list $from $to] $text]
    }
    return [join [list "noise: the sizing's groups against .noise" ".lib cornerMOSlv.lib mos_tt" \
                      ".lib cornerCAP.lib cap_typ" ".include $netlist" ".param vdd=1.2" ".temp 27" $text] \n]
}

# The noise run on NETLIST (a file) in FOLDER: {log vrms integral}, the
# total that ngspice prints and the integral of its spectrum
proc noise::measure {netlist folder} {
    set log [char::run $folder noise [deck $netlist]]
    if {![regexp -line {^vrms = (\S+)$} $log -> total]} {
        error "the run printed no vrms"
    }
    set table [char::read_table [file join $folder spectrum.txt]]
    set integrated [integral [char::column $table frequency] [char::column $table onoise_spectrum]]
    return [list $log $total $integrated]
}

# sizing group of a netlist instance (xmp4_3 -> mp4), or other
proc noise::group {instance} {
    set name [regsub {_\d+$} [regsub {^x} $instance ""] ""]
    if {$name in {m1 m2 m3 m4 m5 m6 m7 mt1 mtr1 mt2 mtr2 mp1 mp2 mp4 mp6 mp7 mpt1 mpt2}} {
        return $name
    }
    return other
}

# 1/f output noise power (V^2) by group from "print all" in the noise2
# plot; an instance printed twice keeps its larger figure
proc noise::measured {log} {
    set found {}
    foreach {line instance type value} [regexp -all -inline -line \
            {^onoise_total_n\.xdut\.(\S+)\.nsg13_lv_(nmos|pmos)_flicker = (\S+)$} $log] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "the flicker noise of $instance reads \"$value\""
        }
        if {![dict exists $found $instance] || $value > [dict get $found $instance]} {
            dict set found $instance $value
        }
    }
    if {![dict size $found]} {
        error "the run printed no flicker noise of any device"
    }
    set groups {}
    dict for {instance value} $found {
        set key [group $instance]
        set sum [expr {[dict exists $groups $key] ? [dict get $groups $key] : 0.0}]
        dict set groups $key [expr {$sum + $value ** 2}]
    }
    return $groups
}

# Trapezoid integral of the squared spectrum (V/sqrt(Hz)) over frequency
proc noise::integral {frequencies spectrum} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $spectrum]} {
        error "the spectrum holds [llength $frequencies] frequencies and [llength $spectrum] values"
    }
    set total 0.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        if {$f1 <= $f0} {
            error "frequency $f1 does not rise"
        }
        set total [expr {$total + ($f1 - $f0) * ([lindex $spectrum [expr {$i - 1}]] ** 2 + [lindex $spectrum $i] ** 2) / 2}]
    }
    return [expr {sqrt($total)}]
}

# The sizing's worst-case factor 1 + 3 sqrt(sigma / (W L N_t)) of a group
proc noise::factor {type units svg} {
    set area [expr {$sizing::area_unit * $units}]
    set cox [expr {3.9 * 8.8541878e-12 / [dict get $sizing::tox $type] * 1e-12}]
    set traps [expr {$svg * $cox ** 2 / 1.602176634e-19 ** 2}]
    return [expr {1 + 3 * sqrt($sizing::trap_sigma / ($area * $traps))}]
}

# {misses results}: PREDICTED (group -> power with the factor), FACTORS
# (group -> factor), MEASURED (group -> power), TOTAL (.noise, V rms) and
# INTEGRATED (the spectrum's integral)
proc noise::compare {predicted factors measured total integrated} {
    variable agreement
    variable integral_agreement
    set with 0.0
    set without 0.0
    set groups {}
    dict for {group power} $predicted {
        set bare [expr {$power / [dict get $factors $group]}]
        set with [expr {$with + $power}]
        set without [expr {$without + $bare}]
        set found [expr {[dict exists $measured $group] ? [dict get $measured $group] : 0.0}]
        dict set groups $group [list predicted [format %.4g [expr {sqrt($bare)}]] \
                                    factor [format %.4g [dict get $factors $group]] noise [format %.4g [expr {sqrt($found)}]]]
    }
    set other [expr {[dict exists $measured other] ? [dict get $measured other] : 0.0}]
    set misses {}
    if {!($total > 0)} {
        error ".noise gives a total of $total V"
    }
    set ratio [expr {sqrt($without) / $total}]
    if {!(abs($ratio - 1) <= $agreement)} {
        lappend misses [format "the prediction before the worst-case factor is %.3g of the .noise total, outside 1 +- %g" $ratio $agreement]
    }
    set integral_ratio [expr {$integrated / $total}]
    if {!(abs($integral_ratio - 1) <= $integral_agreement)} {
        lappend misses [format "the spectrum's integral is %.4g of ngspice's total, outside 1 +- %g" $integral_ratio $integral_agreement]
    }
    return [list $misses [dict create \
        predicted [format %.4g [expr {sqrt($without)}]] predicted_with_factor [format %.4g [expr {sqrt($with)}]] \
        noise_total [format %.4g $total] integral [format %.4g $integrated] ratio [format %.4g $ratio] \
        other [format %.4g [expr {sqrt($other)}]] groups $groups]]
}

proc noise::main {} {
    variable root
    set sizes_path [file join $root vref sizes.tcl]
    set sizes [vref::read_sizes $sizes_path]
    source $sizes_path
    set shares [dict get $checks noise_shares_tt_27]
    source [file join $root char results noise1f.tcl]
    set svg [dict create nmos [dict get $noise1f nmos svg_wl_mean_v2um2_per_hz] \
                 pmos [dict get $noise1f pmos svg_wl_mean_v2um2_per_hz]]
    set units [sizing::group_units $sizes]
    set predicted {}
    set factors {}
    dict for {group rms} $shares {
        set type [expr {[string match mp* $group] ? "pmos" : "nmos"}]
        dict set predicted $group [expr {$rms ** 2}]
        dict set factors $group [factor $type [dict get $units $group] [dict get $svg $type]]
    }

    set folder [char::folder noise]
    file mkdir $folder
    set netlist [char::spill [file join $folder vref.spice] [vref::netlist_text $sizes joined]]
    lassign [measure $netlist $folder] log total integrated
    lassign [compare $predicted $factors [measured $log] $total $integrated] misses results
    puts [format "noise: predicted %.2f uV before the worst-case factor (%.2f uV with it), .noise %.2f uV, ratio %.3f; integral %.2f uV" \
              [expr {1e6 * [dict get $results predicted]}] [expr {1e6 * [dict get $results predicted_with_factor]}] \
              [expr {1e6 * $total}] [dict get $results ratio] [expr {1e6 * $integrated}]]
    dict for {group figures} [dict get $results groups] {
        puts [format "noise: %-5s predicted %.2f uV, .noise %.2f uV" $group \
                  [expr {1e6 * [dict get $figures predicted]}] [expr {1e6 * [dict get $figures noise]}]]
    }
    dict set results misses $misses
    char::write_sections noise char/noise.tcl "make char" $results groups
    foreach miss $misses {
        puts "noise miss: $miss"
    }
    return [expr {[llength $misses] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main} status]} {
        puts "noise: cannot judge: $status"
        exit 2
    }
    exit $status
}
