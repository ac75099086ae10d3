# Sizing of the reference from the measured device data (make sizes)
#   tclsh vref/sizing.tcl [OUT]    default vref/sizes.tcl; nothing is written on a refusal

source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable k_q 8.617333e-5
    variable corners {tt ss ff}
    variable temperatures {-20 27 80}
    variable supplies {1.08 1.2 1.32}
    variable char_temperatures {-20 5 30 55 80}

    # chosen current, tt at 27 C
    variable current 50e-9

    # Fixed sizes, from the noise and mismatch budgets and the density of
    # the diodes. m3, m5 and mr1 are solved below, and so are the legs'
    # string length (64 units per I_P), MN2 and the start-up pull-down's
    # stack. Counts are fingers, or strings where series gives a length.
    # A1's load mirror is a string of 2, not 8: the pole of a string of 8
    # sat near the loop's unity-gain frequency and cost about 12 degrees
    # of margin (char/stability.tcl, choice of the load).
    variable fixed {
        m1 3 m2 12 m3c 16 m4 8 m5c 16 m6 3 m7 3 tail 2 mc 8 mn2 16
        leg 64 a1_tail 32 a1_input 2 a1_load 1
        startup_diodes 1 startup_stack 48 startup_sense 6 startup_pull 1
        series {m1 4 m2 4 m4 4 m5 4 m6 4 m7 4 tail 16 leg 1 a1_input 2 a1_load 2 startup_sense 4 startup_pull 1}
    }
    variable leg_units 64
    variable leg_lengths {1 2 4 8}
    variable mn2_counts {16 32 64 128 256 512}
    variable pull_lengths {1 2 4 8 16 32 64}

    # A choice of legs or MN2 keeps this much over the headroom bound at
    # its worst point, so that a few mV moved elsewhere do not undo it
    variable choice_margin 0.015

    # branch currents as multiples of I_P
    variable multiples {m1 1 m2 1 m3 1 m4 3 m5 1 m6 1 m7 1}

    # Weak-inversion bound per unit finger. The band eta of char/results
    # (10 to 200 nA) fits the local eta within 8 % up to 100 nA (1.47
    # against 1.36 at tt); at 200 nA it is 1.68.
    variable finger_bound 100e-9

    # limits of the sizing
    variable headroom_margin 0.05
    variable line_limit 0.5
    variable sigma_limit 0.012
    variable noise_limit 40e-6
    variable current_limit 0.9e-6
    variable pulldown_limit 0.005

    # the pull-down's stack is chosen in a device run to leak at most two
    # thirds of its limit, taken at the designed I_P
    variable pulldown_design 0.667

    # Brederlow's worst-case factor: sigma of the trap number in the order
    # of one, trap density from S_Vg W L = q^2 N / Cox^2 with the kit's
    # oxide thickness (toxo 2.2404 nm nMOS, 1.9704 nm pMOS)
    variable trap_sigma 1.0
    variable tox {nmos 2.2404e-9 pmos 1.9704e-9}

    variable area_unit 2.0
    variable char_files {vth0 subthreshold triode mismatch noise1f}
}

# char/results as one dict; a missing, truncated or garbled file is an error
proc sizing::read_char {folder} {
    variable char_files
    set data [dict create]
    foreach name $char_files {
        set path [file join $folder $name.tcl]
        if {![file exists $path]} {
            error "no characterisation results: $path"
        }
        set reader [interp create -safe]
        try {
            if {[catch {$reader invokehidden source $path} message]} {
                error "$path does not read: $message"
            }
            if {![$reader eval [list info exists $name]]} {
                error "$path sets no $name"
            }
            dict set data $name [$reader eval [list set $name]]
        } finally {
            interp delete $reader
        }
    }
    return $data
}

# one number from the results; anything else is an error
proc sizing::number {data args} {
    if {![dict exists $data {*}$args]} {
        error "char/results has no [join $args /]"
    }
    set value [dict get $data {*}$args]
    if {![string is double -strict $value]} {
        error "char/results [join $args /] is '$value', not a number"
    }
    return $value
}

proc sizing::numbers {data count args} {
    if {![dict exists $data {*}$args]} {
        error "char/results has no [join $args /]"
    }
    set values [dict get $data {*}$args]
    if {[llength $values] != $count} {
        error "char/results [join $args /] holds [llength $values] values, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "char/results [join $args /] holds '$value', not a number"
        }
    }
    return $values
}

proc sizing::kelvin {celsius} {
    return [expr {$celsius + 273.15}]
}

proc sizing::thermal {celsius} {
    variable k_q
    return [expr {$k_q * [kelvin $celsius]}]
}

# linear interpolation of VALUES at the characterisation temperatures
proc sizing::interpolate {values celsius} {
    variable char_temperatures
    set last [expr {[llength $char_temperatures] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set t0 [lindex $char_temperatures $i]
        set t1 [lindex $char_temperatures $i+1]
        if {$celsius <= $t1 || $i == $last - 1} {
            set v0 [lindex $values $i]
            set v1 [lindex $values $i+1]
            return [expr {$v0 + ($v1 - $v0) * ($celsius - $t0) / double($t1 - $t0)}]
        }
    }
}

# Device parameters of one corner at one temperature: eq. 1 threshold,
# I0 and band eta of the nMOS unit, triode beta_R and threshold of MR1's
# unit, and the mismatch and noise coefficients.
proc sizing::device {data corner celsius} {
    variable char_temperatures
    set count [llength $char_temperatures]
    set sub [list subthreshold nmos $corner]
    set tri [list triode nmos $corner]
    set vth0 [number $data {*}$sub vth0_eq1]
    set kappa [number $data {*}$sub kappa_eq1]
    set i0 [interpolate [numbers $data $count {*}$sub i0] $celsius]
    set eta [interpolate [numbers $data $count {*}$sub eta vsb_0] $celsius]
    set eta_vsb {}
    foreach vsb {0 0.1 0.2 0.3} {
        lappend eta_vsb $vsb [interpolate [numbers $data $count {*}$sub eta vsb_$vsb] $celsius]
    }
    set beta [numbers $data $count {*}$tri beta_r]
    set m [number $data {*}$tri m]
    set beta_r [expr {[lindex $beta 2] * pow([kelvin $celsius] / [kelvin 30], -$m)}]
    set vth_r [interpolate [numbers $data $count {*}$tri vth] $celsius]
    foreach value [list $i0 $beta_r] {
        if {!($value > 0)} {
            error "char/results for $corner at $celsius C gives a non-positive I0 or beta_R"
        }
    }
    return [dict create \
        vth [expr {$vth0 - $kappa * [kelvin $celsius]}] vth0 $vth0 kappa $kappa \
        i0 $i0 eta $eta eta_vsb $eta_vsb beta_r $beta_r vth_r $vth_r \
        a_vt_n [expr {1e-3 * [number $data mismatch nmos a_vt_mv_um]}] \
        a_vt_p [expr {1e-3 * [number $data mismatch pmos a_vt_mv_um]}] \
        svg_n [number $data noise1f nmos svg_wl_mean_v2um2_per_hz] \
        svg_p [number $data noise1f pmos svg_wl_mean_v2um2_per_hz]]
}

# eta of the band at source-body bias VSB, from the table of char/results
proc sizing::eta_at {device vsb} {
    set points [dict get $device eta_vsb]
    set keys [dict keys $points]
    if {$vsb <= [lindex $keys 0]} {
        return [dict get $points [lindex $keys 0]]
    }
    foreach low [lrange $keys 0 end-1] high [lrange $keys 1 end] {
        if {$vsb <= $high} {
            set a [dict get $points $low]
            set b [dict get $points $high]
            return [expr {$a + ($b - $a) * ($vsb - $low) / ($high - $low)}]
        }
    }
    return [dict get $points [lindex $keys end]]
}

# units in series in each string of a group, 1 for fingers
proc sizing::length {sizes key} {
    return [expr {[dict exists $sizes series $key] ? [dict get $sizes series $key] : 1}]
}

# aspect ratio W/L of a group: strings of units in series, or fingers
proc sizing::aspect {sizes key} {
    set count [dict get $sizes $key]
    set length [length $sizes $key]
    return [expr {0.5 * $count / $length}]
}

# current per unit finger of a device carrying CURRENT; a string counts
# as one finger of its length
proc sizing::density {sizes key current} {
    set length [length $sizes $key]
    return [expr {$current / [dict get $sizes $key] * $length}]
}

proc sizing::units {sizes key} {
    set count [dict get $sizes $key]
    set length [length $sizes $key]
    return [expr {$count * $length}]
}

# Equation 2 for MR1's stack length at current I_P and output VREF
proc sizing::stack_length {device vref current eta12 vt ratio} {
    set drop [expr {$eta12 * $vt * log($ratio)}]
    set drive [expr {$vref - [dict get $device vth_r] - $drop / 2}]
    if {$drive <= 0} {
        error "VREF [format %.3f $vref] V is below MR1's threshold"
    }
    return [expr {[dict get $device beta_r] * $drive * $drop / $current}]
}

# Equation 8: K_R1 K3 K5 ln(K2/K1) / (K4 K6 K7) for zero slope
proc sizing::eq8_product {eta kappa} {
    variable k_q
    return [expr {$k_q * ($eta - 1) / (6 * $eta * $kappa) * exp($kappa / ($eta * $k_q))}]
}

# diode current factor of a weak-inversion device at VDS = VGS
proc sizing::diode_factor {vgs vt} {
    return [expr {$vgs > 0 ? 1 - exp(-$vgs / $vt) : 1e-6}]
}

# VREF and I_P of equations 2 and 3 at one temperature, by fixed point.
# LOOP holds eta4 (band eta), eta_a, eta_b, eta12 and the current ratios
# c4 = I4/I_P, ca = I6/I3, cb = I7/I5 and the diode factors f1, fa, fb of
# M1, M6 and M7; K values are aspects. M1's factor enters equation 2 as
# V_R = eta12 VT ln(K2 / (K1 f1)).
proc sizing::vref_at {device celsius loop sizes} {
    set vt [thermal $celsius]
    set ratio [expr {[aspect $sizes m2] / [aspect $sizes m1]}]
    set k_r1 [expr {1.0 / [dict get $sizes mr1]}]
    set k3 [aspect $sizes m3]
    set k4 [aspect $sizes m4]
    set k5 [aspect $sizes m5]
    set k6 [aspect $sizes m6]
    set k7 [aspect $sizes m7]
    dict with loop {}
    set vth [expr {[dict get $device vth0] - [dict get $device kappa] * [kelvin $celsius]}]
    set i0 [dict get $device i0]
    set vref [expr {[dict get $device vth0]}]
    set pairs [expr {$eta_a * $vt * log($ca * $k3 / ($k6 * $fa)) + $offa \
                   + $eta_b * $vt * log($cb * $k5 / ($k7 * $fb)) + $offb}]
    for {set step 0} {$step < 200} {incr step} {
        # floor for the far ends of the bisection only
        set drive [expr {max(5e-3, $vref - [dict get $device vth_r])}]
        # MR1 in triode: I = beta_R (VGS - VTH - V_R / 2) V_R
        set drop [expr {$eta12 * $vt * log($ratio / $f1)}]
        set drive [expr {max(5e-3, $drive - $drop / 2)}]
        set current [expr {[dict get $device beta_r] * $k_r1 * $drive * $drop}]
        set vgs4 [expr {$vth + $off4 + $eta4 * $vt * log($c4 * $current / ($k4 * $i0))}]
        for {set inner 0} {$inner < 50} {incr inner} {
            set vgs4 [expr {$vth + $off4 + $dibl * (0.6 - $vgs4) \
                            + $eta4 * $vt * log($c4 * $current / ($k4 * $i0 * [diode_factor $vgs4 $vt]))}]
        }
        set next [expr {$vgs4 + $pairs}]
        if {abs($next - $vref) < 1e-9} {
            return [list $next $current $vgs4]
        }
        set vref [expr {0.5 * ($vref + $next)}]
    }
    error "equations 2 and 3 do not converge at $celsius C"
}

# Equation 6 solved for zero slope at 300 K: the aspect of M5 that makes
# dVREF/dT vanish, by bisection on its logarithm
proc sizing::solve_k5 {data loop sizes} {
    set low [expr {log(0.05)}]
    set high [expr {log(1e4)}]
    set slope_low [slope_at $data $loop $sizes [expr {exp($low)}]]
    set slope_high [slope_at $data $loop $sizes [expr {exp($high)}]]
    if {$slope_low * $slope_high > 0} {
        error "no zero slope for M5 between 0.05 and 1e4"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set slope [slope_at $data $loop $sizes [expr {exp($middle)}]]
        if {($slope < 0) == ($slope_low < 0)} {
            set low $middle
            set slope_low $slope
        } else {
            set high $middle
        }
    }
    return [expr {exp(0.5 * ($low + $high))}]
}

proc sizing::slope_at {data loop sizes k5} {
    dict set sizes m5 [expr {$k5 / [aspect [dict replace $sizes m5 1] m5]}]
    set below [lindex [vref_at [device $data tt 25.85] 25.85 $loop $sizes] 0]
    set above [lindex [vref_at [device $data tt 27.85] 27.85 $loop $sizes] 0]
    return [expr {($above - $below) / 2.0}]
}

# ---- netlist runs -------------------------------------------------------

proc sizing::nodes {} {
    return {vref d1 x r v4 s1 v6 s2 n3 n5 vc vt1 vt2 pg a1o a1t a1d su}
}

# devices probed for current and gm: key, netlist name, size key, type
proc sizing::probed {} {
    return {
        m1 M1 m1 nmos  m2 M2 m2 nmos  m3 M3 m3 nmos  m4 M4 m4 nmos  m5 M5 m5 nmos
        m6 M6 m6 nmos  m7 M7 m7 nmos  m3c M3C m3c nmos  m5c M5C m5c nmos
        mt1 MT1 tail nmos  mt2 MT2 tail nmos  mn2 MN2 mn2 nmos
        mp1 MP1 leg pmos  mp2 MP2 leg pmos  mp6 MP6 leg pmos
        msd MSD1 startup_diodes pmos  msn MSN startup_sense nmos  msp MSP startup_pull nmos
    }
}

# Instance of each probed device: the device itself, or the drain-side
# stage of a string, which carries the whole current
proc sizing::probes {sizes} {
    set found {}
    foreach {key name size type} [probed] {
        set length [length $sizes $size]
        set instance [string tolower [expr {$length > 1 ? "x${name}_1" : "x$name"}]]
        lappend found $key $instance $type
    }
    return $found
}

proc sizing::op_deck {corner celsius vdd netlist guess sizes} {
    set lines [list "sizing operating point $corner $celsius C $vdd V" \
                    ".lib cornerMOSlv.lib mos_$corner" ".lib cornerCAP.lib cap_typ" \
                    ".include $netlist" "vdd vdd 0 $vdd" "xdut vdd 0 vref vref"]
    set sets {}
    foreach {node value} $guess {
        lappend sets [format "v(%s)=%.4f" [expr {$node eq "vref" ? "vref" : "xdut.$node"}] $value]
    }
    lappend lines ".nodeset [join $sets]"
    lappend lines ".control" "set num_threads=1" "option temp=$celsius" "op"
    set prints {}
    foreach node [nodes] {
        lappend prints [expr {$node eq "vref" ? "v(vref)" : "v(xdut.$node)"}]
    }
    lappend lines "print i(vdd) [join $prints]"
    foreach {key instance type} [probes $sizes] {
        lappend lines "print @n.xdut.$instance.nsg13_lv_$type\[ids\] @n.xdut.$instance.nsg13_lv_$type\[gm\]"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Parses the printed op values: {supply nodes probes}, each probe with the
# current and gm of the whole device; a missing value fails
proc sizing::read_op {log sizes} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    if {![dict exists $values i(vdd)]} {
        error "operating point printed no supply current"
    }
    set voltages [dict create]
    foreach node [nodes] {
        set name [expr {$node eq "vref" ? "v(vref)" : "v(xdut.$node)"}]
        if {![dict exists $values $name]} {
            error "operating point printed no $name"
        }
        dict set voltages $node [dict get $values $name]
    }
    set devices [dict create]
    foreach {key instance type} [probes $sizes] {
        foreach field {ids gm} {
            set name "@n.xdut.$instance.nsg13_lv_$type\[$field\]"
            if {![dict exists $values $name]} {
                error "operating point printed no $name"
            }
            dict set devices $key $field [dict get $values $name]
        }
    }
    return [list [expr {abs([dict get $values i(vdd)])}] $voltages $devices]
}

# starting node voltages for the working state, scaled from VTH0
proc sizing::guess {device vdd} {
    set v [dict get $device vth0]
    return [list vref $v pg [expr {$vdd - 0.3}] v4 [expr {0.45 * $v}] s1 [expr {0.4 * $v}] \
                v6 [expr {0.85 * $v}] s2 [expr {0.6 * $v}] d1 [expr {0.45 * $v}] r 0.04 \
                x $v vt1 [expr {0.6 * $v}] vt2 [expr {0.6 * $v}] \
                a1t [expr {$v + 0.32}] a1o [expr {$v + 0.12}] su 0 n3 [expr {$v + 0.1}] \
                n5 [expr {$v + 0.1}] vc [expr {$v + 0.25}]]
}

# Runs every POINT {corner celsius vdd} on NETLIST in parallel folders
# under FOLDER; returns a dict point -> {supply voltages devices}.
proc sizing::operate {data sizes netlist folder points} {
    set jobs {}
    set index 0
    foreach point $points {
        lassign $point corner celsius vdd
        set run [file join $folder op[incr index]]
        char::prepare $run op [op_deck $corner $celsius $vdd [file normalize $netlist] \
                                   [guess [device $data $corner $celsius] $vdd] $sizes]
        lappend jobs $point $run
    }
    set running {}
    set results [dict create]
    set slots 8
    foreach {point run} $jobs {
        while {[llength $running] >= $slots} {
            set running [lassign $running done]
            collect $done $sizes results
        }
        lappend running [list $point $run [open "|sh -c {cd $run && PDK=ihp-sg13g2 exec ngspice -b op.sp 2>&1}" r]]
    }
    foreach done $running {
        collect $done $sizes results
    }
    return $results
}

proc sizing::collect {job sizes resultsName} {
    upvar $resultsName results
    lassign $job point run channel
    set log [read $channel]
    if {[catch {close $channel} message]} {
        error "ngspice failed at $point: $message"
    }
    char::spill [file join $run op.txt] $log
    char::check_log $log "the operating point at $point"
    set op [read_op $log $sizes]
    lassign $op supply voltages
    if {[dict get $voltages vref] < 0.3 || $supply < 0.1e-6} {
        error "operating point at $point is not the working state (VREF [format %.3f [dict get $voltages vref]] V)"
    }
    dict set results $point $op
}

# eta and current ratios of the loop, from one operating point
proc sizing::loop_of {op celsius device sizes offset} {
    lassign $op supply voltages devices
    set vt [thermal $celsius]
    foreach key {m1 m2 m3 m4 m5 m6 m7 mt1 mt2} {
        set ids [dict get $devices $key ids]
        set gm [dict get $devices $key gm]
        if {!($ids > 0 && $gm > 0)} {
            error "device $key carries no current at $celsius C"
        }
        set eta($key) [expr {$ids / ($gm * $vt)}]
        set i($key) $ids
    }
    set current $i(m2)
    set drop [dict get $voltages r]
    set f1 [diode_factor [dict get $voltages d1] $vt]
    set ratio [expr {[aspect $sizes m2] / [aspect $sizes m1]}]
    set vgs6 [expr {[dict get $voltages v6] - [dict get $voltages s1]}]
    set vgs7 [expr {[dict get $voltages vref] - [dict get $voltages s2]}]
    return [dict create \
        eta4 [dict get $device eta] \
        eta_a [expr {0.5 * ($eta(m3) + $eta(m6))}] \
        eta_b [expr {0.5 * ($eta(m5) + $eta(m7))}] \
        eta12 [expr {$drop / ($vt * log($ratio / $f1))}] \
        c4 [expr {$i(m4) / $current}] ca [expr {$i(m6) / $i(m3)}] cb [expr {$i(m7) / $i(m5)}] \
        f1 $f1 fa [diode_factor $vgs6 $vt] fb [diode_factor $vgs7 $vt] \
        dibl [dict get $offset dibl] \
        off4 [offset_of $sizes m4 $offset] \
        offa [expr {[offset_of $sizes m6 $offset] - [offset_of $sizes m3 $offset] \
                    + [dict get $offset dibl] * (([dict get $voltages n3] - [dict get $voltages s1]) - $vgs6)}] \
        offb [expr {[offset_of $sizes m7 $offset] - [offset_of $sizes m5 $offset] \
                    + [dict get $offset dibl] * (([dict get $voltages n5] - [dict get $voltages s2]) - $vgs7)}]]
}

proc sizing::offset_of {sizes key runs} {
    set length [length $sizes $key]
    if {$length == 1} {
        return 0.0
    }
    if {$length != 4} {
        error "no measured offset for strings of $length"
    }
    return [dict get $runs string]
}

# Device runs beside the netlist, at each POINT {corner celsius}: the VGS
# of a string of 4 units against one unit (both diodes at 50 nA per unit
# of aspect), which eq. 1 of a unit does not hold, and the VGS shift of a
# unit at 50 nA between VDS 0.2 and 0.6 V (char/results were taken at 0.6 V).
proc sizing::device_runs {folder points} {
    set found {}
    set index 0
    foreach point $points {
        lassign $point corner celsius
        set run [file join $folder unit[incr index]]
        set lines [list "unit and string $corner $celsius C" ".lib cornerMOSlv.lib mos_$corner" \
                       "iu 0 u 50n" "xu u u 0 0 sg13_lv_nmos w=1u l=2u ng=1" "is 0 s0 12.5n"]
        for {set i 0} {$i < 4} {incr i} {
            set lower [expr {$i == 3 ? 0 : "s[expr {$i + 1}]"}]
            lappend lines "xs$i s$i s0 $lower 0 sg13_lv_nmos w=1u l=2u ng=1"
        }
        lappend lines "vd d 0 0.6" "vg g 0 0" "xd d g 0 0 sg13_lv_nmos w=1u l=2u ng=1" \
            ".control" "set num_threads=1" "option temp=$celsius" "op" "print v(s0)-v(u)" \
            "dc vg 0 0.5 1m" "meas dc vgs_high when i(vd)=-50n" \
            "alter vd dc=0.2" "dc vg 0 0.5 1m" "meas dc vgs_low when i(vd)=-50n" \
            ".endc" ".end"
        set log [char::run $run unit "[join $lines \n]\n"]
        if {![regexp {v\(s0\)-v\(u\)\s*=\s*(\S+)} $log -> offset] || ![string is double -strict $offset]} {
            error "device run printed no string offset at $point"
        }
        if {![regexp {vgs_high\s*=\s*(\S+)} $log -> high] || ![string is double -strict $high]
            || ![regexp {vgs_low\s*=\s*(\S+)} $log -> low] || ![string is double -strict $low]} {
            error "device run printed no VDS shift at $point"
        }
        dict set found $point [dict create string $offset dibl [expr {($low - $high) / 0.4}]]
    }
    return $found
}

# ---- the solve -----------------------------------------------------------

# First sizes: eq. 2 and eq. 8 with the band eta of char/results, M3 from
# the headroom of the first tail sink at -20 C (S1 = VT ln(K3 I4 / (K4 I3))).
proc sizing::start {data} {
    variable fixed
    variable current
    variable headroom_margin
    set sizes $fixed
    set device [device $data tt 27]
    set vt [thermal 27]
    set eta [dict get $device eta]
    set ratio [expr {[aspect $sizes m2] / [aspect $sizes m1]}]
    dict set sizes mr1 [expr {max(1, round([stack_length $device [dict get $device vth0] $current $eta $vt $ratio]))}]
    set cold [thermal -20]
    set needed [expr {exp((4 * $cold + $headroom_margin) / $cold + 0.5)}]
    dict set sizes m3 [expr {int(ceil($needed * [aspect $sizes m4] / 3.0 / 0.5))}]
    set product [eq8_product $eta [dict get $device kappa]]
    variable multiples
    # eq. 8 carries the paper's current factor 6; ours is I4/I_P = 3
    set k_r1 [expr {0.5 / [dict get $sizes mr1]}]
    set k5 [expr {$product * 6.0 / [dict get $multiples m4] * [aspect $sizes m4] * [aspect $sizes m6] \
                  * [aspect $sizes m7] / ($k_r1 * log($ratio) * [aspect $sizes m3])}]
    dict set sizes m5 [expr {max(1, round($k5 / [aspect [dict replace $sizes m5 1] m5]))}]
    return [list $sizes $product]
}

# The loop before any operating point: eta of each pair from the eta(VSB)
# table of char/results at its source voltage, S1 from the headroom rule
# and S2 one pair step above it; currents as designed.
proc sizing::first_loop {device sizes} {
    variable multiples
    set vt [thermal 27]
    set c4 [dict get $multiples m4]
    set s1 [expr {$vt * log([aspect $sizes m3] * $c4 / [aspect $sizes m4])}]
    set s2 [expr {$s1 + 0.05}]
    return [dict create eta4 [dict get $device eta] \
        eta_a [eta_at $device $s1] eta_b [eta_at $device $s2] eta12 1.0 \
        c4 $c4 ca 1.0 cb 1.0 f1 1.0 fa 1.0 fb 1.0 off4 0.0 offa 0.0 offb 0.0 dibl 0.0]
}

# Shortest stack for the start-up pull-down whose leak, gate at VSS and
# 1.32 V across it at ff and 80 C, is at most the design share of its limit
# at the designed I_P. One device run holds every length; returns
# {length leaks}.
proc sizing::choose_pulldown {folder} {
    variable pull_lengths
    set lines [list "start-up pull-down leak" ".lib cornerMOSlv.lib mos_ff"]
    foreach length $pull_lengths {
        lappend lines "vd$length top$length 0 1.32"
        lappend lines {*}[vref::stages P$length sg13_lv_nmos 1 $length top$length 0 0 0]
    }
    lappend lines ".control" "set num_threads=1" "option temp=80" "op" \
        "print [join [lmap length $pull_lengths {format i(vd%s) $length}]]" ".endc" ".end"
    return [pick_pulldown [char::run $folder leak "[join $lines \n]\n"]]
}

# the leak of each length from the device run's LOG, and the length chosen
proc sizing::pick_pulldown {log} {
    variable pull_lengths
    variable pulldown_limit
    variable pulldown_design
    variable current
    set leaks {}
    foreach length $pull_lengths {
        if {![regexp -line "^i\\(vd$length\\)\\s*=\\s*(\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            error "device run printed no leak of a $length-unit pull-down"
        }
        dict set leaks $length [expr {abs($value)}]
    }
    set bar [expr {$pulldown_design * $pulldown_limit * $current}]
    dict for {length leak} $leaks {
        if {$leak <= $bar} {
            return [list $length $leaks]
        }
    }
    error "no pull-down of up to [lindex $pull_lengths end] units leaks less than [format %.3g $bar] A"
}

# Headroom of each of DEVICES over 4 VT + 50 mV at every corner and
# temperature at 1.08 V, for the netlist of SIZES, as a dict device ->
# {margin M point P} of its worst point
proc sizing::worst_margins {data sizes folder devices} {
    variable corners
    variable temperatures
    set netlist [file join $folder vref.spice]
    vref::write_netlist $sizes $netlist joined
    set points {}
    foreach corner $corners {
        foreach celsius $temperatures {
            lappend points [list $corner $celsius 1.08]
        }
    }
    set margins {}
    dict for {point op} [operate $data $sizes $netlist $folder $points] {
        lassign $point corner celsius vdd
        set voltages [lindex $op 1]
        set all [dict merge [headroom $voltages $vdd $celsius] [diode_margins $voltages $vdd $celsius]]
        foreach device $devices {
            dict set margins $device $point [dict get $all $device]
        }
    }
    set found {}
    foreach device $devices {
        set point [worst [dict get $margins $device] least]
        dict set found $device [dict create margin [dict get $margins $device $point] point $point]
    }
    return $found
}

# Legs and MP2: 64 units per I_P, as the longest strings that keep both
# MP2 (a diode whose factor is not in the equations) and MN2, whose drain
# pg falls as the legs' VSG grows, over the bound. Longer strings also
# halve the drain-side width of every leg, whose gate-drain leakage on pg
# follows VDD.
proc sizing::choose_legs {data sizes folder} {
    variable leg_units
    variable leg_lengths
    variable choice_margin
    set tried {}
    set chosen {}
    foreach length $leg_lengths {
        set strings [expr {$leg_units / $length}]
        set candidate $sizes
        dict set candidate leg $strings
        dict set candidate a1_tail [expr {$strings / 2}]
        dict set candidate series leg $length
        set margins [worst_margins $data $candidate [file join $folder legs$length] {mp2 mn2}]
        lappend tried $length $margins
        if {[dict get $margins mp2 margin] >= $choice_margin && [dict get $margins mn2 margin] >= $choice_margin} {
            set chosen $candidate
        }
    }
    if {$chosen eq ""} {
        error "no leg string of up to [lindex $leg_lengths end] units keeps MP2 and MN2 over the headroom bound: $tried"
    }
    return [list $chosen $tried]
}

# MN2: the fewest fingers that leave A1's output device MA2 above the
# bound, which its VGS eats into at ss and -20 C
proc sizing::choose_mn2 {data sizes folder} {
    variable mn2_counts
    variable choice_margin
    set tried {}
    foreach count $mn2_counts {
        dict set sizes mn2 $count
        set margins [worst_margins $data $sizes [file join $folder mn2_$count] ma2]
        lappend tried $count $margins
        if {[dict get $margins ma2 margin] >= $choice_margin} {
            return [list $sizes $tried]
        }
    }
    error "MA2 stays below the headroom bound with MN2 of up to [lindex $mn2_counts end] fingers: $tried"
}

# Iterates eq. 6 and eq. 2 against operating points at tt, 27 C, then
# chooses the pull-down, the legs and MN2 on the solved core. The
# operating point at tt, 27 C hardly moves with those three.
proc sizing::solve {data folder} {
    lassign [rounds $data $folder] sizes loop product history
    lassign [choose_pulldown [file join $folder pulldown]] pull leaks
    dict set sizes series startup_pull $pull
    lassign [choose_legs $data $sizes $folder] sizes legs
    lassign [choose_mn2 $data $sizes $folder] sizes mn2
    return [list $sizes $loop $product $history [dict create pulldown $leaks legs $legs mn2 $mn2]]
}

proc sizing::rounds {data folder} {
    variable current
    lassign [start $data] sizes product
    set device [device $data tt 27]
    set vt [thermal 27]
    set ratio [expr {[aspect $sizes m2] / [aspect $sizes m1]}]
    set offsets [device_runs [file join $folder units] {{tt 27}}]
    set history [list [list eq8 [dict get $sizes m5] [dict get $sizes mr1] {}]]
    set guess [first_loop $device $sizes]
    set k5 [solve_k5 $data $guess $sizes]
    dict set sizes m5 [expr {max(1, round($k5 / [aspect [dict replace $sizes m5 1] m5]))}]
    lappend history [list table [dict get $sizes m5] [dict get $sizes mr1] $guess]
    set seen [list $sizes]
    for {set round 1} {$round <= 6} {incr round} {
        set netlist [file join $folder round$round vref.spice]
        vref::write_netlist $sizes $netlist joined
        set op [dict get [operate $data $sizes $netlist [file join $folder round$round] {{tt 27 1.2}}] {tt 27 1.2}]
        set loop [loop_of $op 27 $device $sizes [dict get $offsets {tt 27}]]
        set k5 [solve_k5 $data $loop $sizes]
        lassign [vref_at $device 27 $loop [dict replace $sizes m5 [expr {$k5 / [aspect [dict replace $sizes m5 1] m5]}]]] vref
        set stack [expr {max(1, round([stack_length $device $vref $current [dict get $loop eta12] $vt \
                                           [expr {$ratio / [dict get $loop f1]}]]))}]
        set per [aspect [dict replace $sizes m5 1] m5]
        set next [dict replace $sizes m5 [expr {max(1, round($k5 / $per))}] mr1 $stack]
        lappend history [list $round [dict get $sizes m5] [dict get $sizes mr1] $loop]
        # a repeat ends the rounds, as stack lengths can alternate by one unit
        if {$next in $seen} {
            return [list $sizes $loop $product $history]
        }
        lappend seen $next
        set sizes $next
    }
    error "sizes do not settle after 6 rounds: [lrange $history end-1 end]"
}

# ---- predictions and refusals --------------------------------------------

# key of the worst value of a dict: the greatest, or the least with -least
proc sizing::worst {values {sense greatest}} {
    if {![dict size $values]} {
        error "no values to pick the worst from"
    }
    set pick {}
    dict for {key value} $values {
        if {![string is double -strict $value] || $value != $value} {
            error "value of $key is '$value', not a number"
        }
        if {$pick eq "" || ($sense eq "least" ? $value < $best : $value > $best)} {
            set pick $key
            set best $value
        }
    }
    return $pick
}

# saturated devices and the nets across them, drain side first
proc sizing::saturated {} {
    return {
        m2 x r  mn2 pg x  m3 n3 s1  m3c VDD n3  m5 n5 s2  m5c VDD n5
        mt1 s1 VSS  mt2 s2 VSS  ma4 a1o VSS  ma1 a1t a1d  ma2 a1t a1o
        mp1 VDD d1  mp4 VDD v4  mp6 VDD v6  mp7 VDD vc  mpt1 VDD vt1
        mpt2 VDD vt2  mpa VDD a1t
    }
}

# Diodes whose partners are saturated, and the nets across them. MA3 only
# sets A1's offset and MC only the cascode gates, so neither is listed.
proc sizing::diodes {} {
    return {
        m1 d1 VSS  mp2 VDD pg  m4 v4 VSS  m6 v6 s1  m7 vref s2
        mtr1 vt1 VSS  mtr2 vt2 VSS
    }
}

# diodes whose VDS factor is in equations 2 and 3 (f1, the M4 loop, fa, fb)
proc sizing::factored {} {
    return {m1 m4 m6 m7}
}

# VDS of each listed device over 4 VT + 50 mV
proc sizing::margins {list voltages vdd celsius} {
    variable headroom_margin
    set need [expr {4 * [thermal $celsius] + $headroom_margin}]
    set found {}
    foreach {device top bottom} $list {
        set high [expr {$top eq "VDD" ? $vdd : [dict get $voltages $top]}]
        set low [expr {$bottom eq "VSS" ? 0.0 : [dict get $voltages $bottom]}]
        dict set found $device [expr {$high - $low - $need}]
    }
    return $found
}

proc sizing::headroom {voltages vdd celsius} {
    return [margins [saturated] $voltages $vdd $celsius]
}

proc sizing::diode_margins {voltages vdd celsius} {
    return [margins [diodes] $voltages $vdd $celsius]
}

# VREF per unit of each device's gate voltage, before the loop gain G
proc sizing::gains {loop etas sizes} {
    set ratio [expr {[aspect $sizes m2] / [aspect $sizes m1]}]
    dict with loop {}
    set core [expr {$eta4 / ([dict get $etas m2] * $eta12 * log($ratio / $f1))}]
    set eta_t [dict get $etas mt1]
    set eta_p [dict get $etas mp1]
    return [dict create \
        m4 {1 nmos} m3 {1 nmos} m6 {1 nmos} m5 {1 nmos} m7 {1 nmos} \
        m1 [list $core nmos] m2 [list $core nmos] \
        mt1 [list [expr {$eta_a * (1 + $ca) / $eta_t}] nmos] \
        mtr1 [list [expr {$eta_a * (1 + $ca) / $eta_t}] nmos] \
        mt2 [list [expr {$eta_b * (1 + $cb) / $eta_t}] nmos] \
        mtr2 [list [expr {$eta_b * (1 + $cb) / $eta_t}] nmos] \
        mp4 [list [expr {$eta4 / $eta_p}] pmos] \
        mp6 [list [expr {$eta_a * (1 + $ca) / $eta_p}] pmos] \
        mp7 [list [expr {$eta_b * (1 + $cb) / $eta_p}] pmos] \
        mpt1 [list [expr {$eta_a * (1 + $ca) / $eta_p}] pmos] \
        mpt2 [list [expr {$eta_b * (1 + $cb) / $eta_p}] pmos] \
        mp1 [list [expr {$core * [dict get $etas m1] / $eta_p}] pmos] \
        mp2 [list [expr {$core * [dict get $etas m1] / $eta_p}] pmos]]
}

# unit count of every device that the gains name
proc sizing::group_units {sizes} {
    set leg [units $sizes leg]
    return [dict create \
        m1 [units $sizes m1] m2 [units $sizes m2] m3 [units $sizes m3] m4 [units $sizes m4] \
        m5 [units $sizes m5] m6 [units $sizes m6] m7 [units $sizes m7] \
        mtr1 [units $sizes tail] mtr2 [units $sizes tail] \
        mt1 [expr {2 * [units $sizes tail]}] mt2 [expr {2 * [units $sizes tail]}] \
        mp1 $leg mp2 $leg mp4 [expr {3 * $leg}] mp6 $leg mp7 $leg mpt1 $leg mpt2 $leg]
}

# sigma of VREF (V) and 0.1 to 10 Hz noise with the worst-case factor (Vrms)
proc sizing::spread {device loop etas sizes vref celsius} {
    variable area_unit
    variable trap_sigma
    variable tox
    set vt [thermal $celsius]
    set feedback [expr {1.0 / (1 - [dict get $loop eta4] * $vt / ($vref - [dict get $device vth_r]))}]
    set counts [group_units $sizes]
    set variance 0.0
    set noise 0.0
    set shares {}
    dict for {key gain_type} [gains $loop $etas $sizes] {
        lassign $gain_type gain type
        set area [expr {$area_unit * [dict get $counts $key]}]
        set a_vt [dict get $device [expr {$type eq "nmos" ? "a_vt_n" : "a_vt_p"}]]
        set svg_wl [dict get $device [expr {$type eq "nmos" ? "svg_n" : "svg_p"}]]
        set sigma [expr {$a_vt / sqrt(2 * $area)}]
        set cox [expr {3.9 * 8.8541878e-12 / [dict get $tox $type] * 1e-12}]
        set traps [expr {$svg_wl * $cox ** 2 / 1.602176634e-19 ** 2}]
        set factor [expr {1 + 3 * sqrt($trap_sigma / ($area * $traps))}]
        set power [expr {($feedback * $gain) ** 2 * $svg_wl / $area * log(100) * $factor}]
        set variance [expr {$variance + ($feedback * $gain * $sigma) ** 2}]
        set noise [expr {$noise + $power}]
        dict set shares $key $power
    }
    return [list [expr {sqrt($variance)}] [expr {sqrt($noise)}] $feedback $shares]
}

# local eta of the probed devices from gm
proc sizing::etas {op celsius} {
    lassign $op supply voltages devices
    set vt [thermal $celsius]
    set found {}
    dict for {key values} $devices {
        dict with values {}
        dict set found $key [expr {$gm > 0 ? $ids / ($gm * $vt) : 0}]
    }
    return $found
}

# every branch as a multiple of I_P, the supply's last
proc sizing::branch_multiples {sizes} {
    variable multiples
    set leg [dict get $sizes leg]
    set found $multiples
    dict set found mt1 2
    dict set found mt2 2
    dict set found a1_tail [expr {[dict get $sizes a1_tail] / double($leg)}]
    dict set found supply [expr {[supply_multiple $sizes] + [dict get $multiples m3] + [dict get $multiples m5]}]
    return $found
}

# supply current of MP2, the legs and A1's tail in units of I_P
proc sizing::supply_multiple {sizes} {
    set total 0.0
    foreach {name drain multiple} $::vref::legs {
        set total [expr {$total + $multiple}]
    }
    return [expr {$total + [dict get $sizes a1_tail] / double([dict get $sizes leg])}]
}

# The refusals, from FIGURES: margins (headroom over 4 VT + 50 mV, V),
# diodes (the same for diodes without their VDS factor in the equations),
# densities (A per unit finger), lines (%/V), sigmas (sigma/mean), noises
# (Vrms), each a dict keyed by where it was taken, and supply (A), m4 and
# pulldown {leak I_P} (A) at ff, 80 C, 1.32 V. Returns {misses summary}.
proc sizing::refuse {figures} {
    variable finger_bound
    variable line_limit
    variable sigma_limit
    variable noise_limit
    variable current_limit
    variable pulldown_limit
    foreach key {margins diodes densities lines sigmas noises supply m4 pulldown} {
        if {![dict exists $figures $key]} {
            error "no $key to judge"
        }
    }
    dict with figures {}
    set misses {}
    set tightest [worst $margins least]
    if {[dict get $margins $tightest] < 0} {
        lappend misses [format "headroom: %s has %.1f mV less than 4 VT + 50 mV" $tightest \
                            [expr {-1e3 * [dict get $margins $tightest]}]]
    }
    set lowest [worst $diodes least]
    if {[dict get $diodes $lowest] < 0} {
        lappend misses [format "diode: %s has %.1f mV less than 4 VT + 50 mV, and its VDS factor is not in the equations" \
                            $lowest [expr {-1e3 * [dict get $diodes $lowest]}]]
    }
    set densest [worst $densities]
    if {[dict get $densities $densest] > $finger_bound} {
        lappend misses [format "weak inversion: %s carries %.1f nA per unit finger, over %.0f nA" \
                            $densest [expr {1e9 * [dict get $densities $densest]}] [expr {1e9 * $finger_bound}]]
    }
    set flattest [worst $lines]
    if {[dict get $lines $flattest] >= $line_limit} {
        lappend misses [format "line: %.3f %%/V at %s, limit %.1f" [dict get $lines $flattest] $flattest $line_limit]
    }
    set spread [worst $sigmas]
    if {[dict get $sigmas $spread] > $sigma_limit} {
        lappend misses [format "mismatch: sigma/mean %.2f %% at %s, limit %.1f %%" \
                            [expr {100 * [dict get $sigmas $spread]}] $spread [expr {100 * $sigma_limit}]]
    }
    set loudest [worst $noises]
    if {[dict get $noises $loudest] > $noise_limit} {
        lappend misses [format "noise: %.1f uVrms at %s, limit %.0f" \
                            [expr {1e6 * [dict get $noises $loudest]}] $loudest [expr {1e6 * $noise_limit}]]
    }
    if {![string is double -strict $supply] || $supply != $supply} {
        error "supply current is '$supply', not a number"
    }
    if {$supply > $current_limit} {
        lappend misses [format "current: %.3f uA at ff, 80 C, 1.32 V, limit %.2f" [expr {1e6 * $supply}] [expr {1e6 * $current_limit}]]
    }
    if {![string is integer -strict $m4] || $m4 % 4} {
        lappend misses "M4 has $m4 fingers, not a multiple of 4"
    }
    if {[llength $pulldown] != 2} {
        error "pull-down figures are '$pulldown', not a leak and I_P"
    }
    lassign $pulldown leak current
    foreach value [list $leak $current] {
        if {![string is double -strict $value] || $value != $value} {
            error "pull-down figure '$value' is not a number"
        }
    }
    if {$leak > $pulldown_limit * $current} {
        lappend misses [format "start-up pull-down: %.4f nA at ff, 80 C, 1.32 V, over %.1f %% of I_P (%.4f nA)" \
                            [expr {1e9 * $leak}] [expr {100 * $pulldown_limit}] [expr {1e9 * $pulldown_limit * $current}]]
    }
    set summary [dict create \
        headroom [list $tightest [dict get $margins $tightest]] \
        diode [list $lowest [dict get $diodes $lowest]] \
        density [list $densest [dict get $densities $densest]] \
        line [list $flattest [dict get $lines $flattest]] \
        sigma_mean [list $spread [dict get $sigmas $spread]] \
        noise [list $loudest [dict get $noises $loudest]] \
        supply [list {ff 80 1.32} $supply] \
        pulldown [list {ff 80 1.32} $leak [expr {$leak / $current}]]]
    return [list $misses $summary]
}

# Predictions and refusals over every corner, temperature and supply
proc sizing::judge {data sizes folder} {
    variable corners
    variable temperatures
    variable supplies
    variable multiples
    set netlist [file join $folder final vref.spice]
    vref::write_netlist $sizes $netlist joined
    set points {}
    foreach corner $corners {
        foreach celsius $temperatures {
            foreach vdd $supplies {
                lappend points [list $corner $celsius $vdd]
            }
        }
    }
    set ops [operate $data $sizes $netlist [file join $folder final] $points]
    set offsets [device_runs [file join $folder units] [lmap point $points {
        expr {[lindex $point 2] == 1.2 ? [lrange $point 0 1] : [continue]}}]]

    set predicted {}
    set margins {}
    set diodes {}
    set factored {}
    set densities {}
    set lines {}
    set sigmas {}
    set noises {}
    foreach corner $corners {
        foreach celsius $temperatures {
            set device [device $data $corner $celsius]
            set op [dict get $ops [list $corner $celsius 1.2]]
            set loop [loop_of $op $celsius $device $sizes [dict get $offsets [list $corner $celsius]]]
            lassign [vref_at $device $celsius $loop $sizes] vref current vgs4
            lassign $op supply voltages devices
            set etas [etas $op $celsius]
            lassign [spread $device $loop $etas $sizes $vref $celsius] sigma noise feedback shares
            if {$corner eq "tt" && $celsius == 27} {
                set tt_shares $shares
                set tt_loop [dict map {key value} $loop {format %.4g $value}]
            }
            set branches [expr {[supply_multiple $sizes] + [dict get $multiples m3] + [dict get $multiples m5]}]
            dict set predicted $corner $celsius [dict create vref $vref current $current \
                supply [expr {$branches * $current + abs([dict get $devices msd ids])}] \
                supply_op $supply vref_op [dict get $voltages vref] sigma_mean [expr {$sigma / $vref}] \
                noise $noise nodes $voltages]
            dict set sigmas "$corner $celsius" [expr {$sigma / $vref}]
            dict set noises "$corner $celsius" $noise

            set low [lindex [dict get $ops [list $corner $celsius 1.08]] 1]
            set high [lindex [dict get $ops [list $corner $celsius 1.32]] 1]
            # line from the VDS change of M3 and M5 and the measured VGS shift per volt
            set dibl [dict get $offsets [list $corner $celsius] dibl]
            set shift3 [expr {$dibl * (([dict get $high n3] - [dict get $high s1]) - ([dict get $low n3] - [dict get $low s1]))}]
            set shift5 [expr {$dibl * (([dict get $high n5] - [dict get $high s2]) - ([dict get $low n5] - [dict get $low s2]))}]
            dict set lines "$corner $celsius" [expr {100 * (abs($shift3) + abs($shift5)) / (0.24 * $vref)}]
            # the same figure from the operating points' own VREF, for comparison
            set rise [expr {[dict get $high vref] - [dict get $low vref]}]
            dict set predicted $corner $celsius line_op [expr {100 * abs($rise) / (0.24 * [dict get $voltages vref])}]
            dict set predicted $corner $celsius line [dict get $lines "$corner $celsius"]

            foreach vdd [list 1.08 1.2 1.32] {
                lassign [dict get $ops [list $corner $celsius $vdd]] supply voltages devices
                dict for {name margin} [headroom $voltages $vdd $celsius] {
                    dict set margins "$corner $celsius $vdd $name" $margin
                }
                dict for {name margin} [diode_margins $voltages $vdd $celsius] {
                    if {$name in [factored]} {
                        dict set factored "$corner $celsius $vdd $name" $margin
                    } else {
                        dict set diodes "$corner $celsius $vdd $name" $margin
                    }
                }
                foreach key {m1 m2 m3 m4 m5 m6 m7} {
                    dict set densities "$corner $celsius $vdd $key" [density $sizes $key [dict get $devices $key ids]]
                }
            }
        }
    }

    # supply current at ff, 80 C, 1.32 V from I_P and the branch multiples:
    # MP2 and the legs on pg, M3 and M5 from VDD, A1's tail
    set branches [expr {[supply_multiple $sizes] + [dict get $multiples m3] + [dict get $multiples m5]}]
    set hot [dict get $predicted ff 80 current]
    lassign [dict get $ops {ff 80 1.32}] supply voltages devices
    set pullup [expr {abs([dict get $devices msd ids])}]
    set leak [expr {abs([dict get $devices msp ids])}]
    set figures [dict create margins $margins diodes $diodes densities $densities lines $lines \
                     sigmas $sigmas noises $noises supply [expr {$branches * $hot + $pullup}] \
                     m4 [dict get $sizes m4] pulldown [list $leak [dict get $devices m2 ids]]]
    lassign [refuse $figures] misses summary
    set low [worst $factored least]
    dict set summary factored_diode [list $low [dict get $factored $low]]
    dict set summary pullup $pullup
    dict set summary loop_tt_27 $tt_loop
    dict set summary noise_shares_tt_27 [dict map {key power} $tt_shares {format %.3g [expr {sqrt($power)}]}]
    return [list $misses $predicted $summary]
}

proc sizing::format_sizes {sizes predicted summary product history choices} {
    variable corners
    variable temperatures
    set lines [list "# Generated by vref/sizing.tcl (make sizes); do not edit." \
                    "set sizes \{"]
    dict for {key value} $sizes {
        if {$key ne "series"} {
            lappend lines "    $key $value"
        }
    }
    lappend lines "    series \{[dict get $sizes series]\}" "\}" "" \
        "# eq. 8 product K_R1 K3 K5 ln(K2/K1) / (K4 K6 K7) at tt (paper's factor 6)" \
        [format "set eq8_product %.4g" $product] "" \
        "# branch currents as multiples of the predicted I_P, and the supply's" \
        "set branches \{[branch_multiples $sizes]\}" "" "set predicted \{"
    foreach corner $corners {
        lappend lines "    $corner \{"
        foreach celsius $temperatures {
            set row [dict get $predicted $corner $celsius]
            set nodes {}
            dict for {node value} [dict get $row nodes] {
                lappend nodes $node [format %.4f $value]
            }
            lappend lines [format "        %s {vref %.5f current %.4g supply %.4g vref_op %.5f supply_op %.4g sigma_mean %.5f noise %.4g line %.4f line_op %.4f nodes {%s}}" \
                $celsius [dict get $row vref] [dict get $row current] [dict get $row supply] [dict get $row vref_op] \
                [dict get $row supply_op] [dict get $row sigma_mean] [dict get $row noise] [dict get $row line] \
                [dict get $row line_op] $nodes]
        }
        lappend lines "    \}"
    }
    lappend lines "\}" "" "# M5 and MR1 from eq. 8, from eq. 6 with the eta(VSB) table, and by round" "set rounds \{"
    foreach entry $history {
        lassign $entry round m5 mr1 loop
        set etas [expr {[dict size $loop] ? [format "eta_a %.4f eta_b %.4f eta12 %.4f" \
                            [dict get $loop eta_a] [dict get $loop eta_b] [dict get $loop eta12]] : ""}]
        lappend lines "    $round \{m5 $m5 mr1 $mr1 $etas\}"
    }
    lappend lines "\}" "" \
        "# leak of each pull-down stack length (A), and the worst headroom of MP2 and" \
        "# MN2 by leg string length and of MA2 by MN2 fingers (V over 4 VT + 50 mV, 1.08 V)" \
        "set choices \{" \
        "    pulldown \{[dict map {length leak} [dict get $choices pulldown] {format %.4g $leak}]\}"
    foreach key {legs mn2} {
        set tried [dict map {size found} [dict get $choices $key] {
            dict map {device worst} $found {
                list [format %.4f [dict get $worst margin]] [dict get $worst point]}}]
        lappend lines "    $key \{$tried\}"
    }
    lappend lines "\}" "" "set checks \{"
    dict for {key value} $summary {
        lappend lines "    $key \{$value\}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc sizing::main {argv} {
    variable root
    set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $root vref sizes.tcl]}]
    set folder [file join $root build sizing]
    file delete -force $folder
    set data [read_char [file join $root char results]]
    lassign [solve $data $folder] sizes loop product history choices
    foreach entry $history {
        lassign $entry round m5 mr1 loop
        if {![dict size $loop]} {
            puts "$round: M5 $m5 strings, MR1 $mr1 units"
            continue
        }
        puts [format "%s: M5 %s strings, MR1 %s units, eta_a %.3f eta_b %.3f eta12 %.3f ca %.3f cb %.3f" \
                  $round $m5 $mr1 [dict get $loop eta_a] [dict get $loop eta_b] [dict get $loop eta12] \
                  [dict get $loop ca] [dict get $loop cb]]
    }
    puts "pull-down leak by stack length: [dict get $choices pulldown]"
    puts "MP2 and MN2 headroom by leg string length: [dict get $choices legs]"
    puts "MA2 headroom by MN2 fingers: [dict get $choices mn2]"
    lassign [judge $data $sizes $folder] misses predicted summary
    dict for {key value} $summary {
        puts "$key: $value"
    }
    foreach corner {tt ss ff} {
        foreach celsius {-20 27 80} {
            set row [dict get $predicted $corner $celsius]
            puts [format "%s %3d C: VREF %.4f V (op %.4f), I_P %.1f nA, sigma/mean %.2f %%, noise %.1f uV" \
                      $corner $celsius [dict get $row vref] [dict get $row vref_op] \
                      [expr {1e9 * [dict get $row current]}] [expr {100 * [dict get $row sigma_mean]}] \
                      [expr {1e6 * [dict get $row noise]}]]
        }
    }
    if {[llength $misses]} {
        foreach miss $misses {
            puts "refused: $miss"
        }
        return 1
    }
    char::spill $out [format_sizes $sizes $predicted $summary $product $history $choices]
    puts "wrote $out"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} status]} {
        puts stderr "vref/sizing.tcl: $status"
        exit 2
    }
    exit $status
}
