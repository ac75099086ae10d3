package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] vref sizing.tcl]
set sizing_root [file dirname [file dirname [file normalize [info script]]]]
set sizing_committed [vref::read_sizes [file join $sizing_root vref sizes.tcl]]

proc sizing_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# figures that pass every refusal, to be spoilt one at a time
set sizing_good {
    margins {{ff 80 1.08 m5} 0.018 {ss -20 1.08 mt1} 0.05}
    diodes {{ff 80 1.08 mp2} 0.023 {ff 80 1.08 mtr1} 0.04}
    densities {{ff 80 1.32 m4} 79e-9 {tt 27 1.2 m6} 40e-9}
    lines {{ss 80} 0.28 {tt 27} 0.2}
    sigmas {{ff -20} 0.0067 {tt 27} 0.006}
    noises {{tt -20} 32e-6 {ff 80} 30e-6}
    supply 0.68e-6
    m4 8
    pulldown {0.12e-9 53e-9}
}

proc sizing_misses {args} {
    global sizing_good
    set figures $sizing_good
    foreach {key value} $args {
        dict set figures {*}$key $value
    }
    lindex [sizing::refuse $figures] 0
}

# a copy of char/results to spoil
proc sizing_results {name} {
    global sizing_root
    set folder [makeDirectory sizing_$name]
    foreach path [glob [file join $sizing_root char results *.tcl]] {
        file copy -force $path $folder
    }
    return $folder
}

# equations worked by hand

test sizing-eq8-1 {eq. 8 product at eta 1.36 and kappa 0.905 mV/K, by hand} -body {
    # k/q = 86.17 uV/K, kappa / (eta k/q) = 7.7221, exp = 2257.7,
    # (eta - 1) k/q / (6 eta kappa) = 4.2008e-3, product 9.484
    format %.4g [sizing::eq8_product 1.36 0.905e-3]
} -result 9.484

test sizing-eq2-1 {eq. 2 stack length at one point, by hand} -body {
    # VT at 27 C 25.865 mV, V_R = 1.2 VT ln 4 = 43.03 mV,
    # drive 0.46 - 0.26 - V_R / 2 = 0.17849 V,
    # n = 200 uA/V2 x 0.17849 x 43.03 mV / 50 nA = 30.72 units
    set device [dict create beta_r 2e-4 vth_r 0.26]
    format %.4g [sizing::stack_length $device 0.46 50e-9 1.2 [sizing::thermal 27] 4]
} -result 30.72

test sizing-eq2-2 {a VREF below MR1's threshold has no stack length} -body {
    sizing::stack_length [dict create beta_r 2e-4 vth_r 0.5] 0.46 50e-9 1.2 0.025865 4
} -returnCodes error -result {VREF 0.460 V is below MR1's threshold}

test sizing-eq3-1 {VREF of eq. 2 and 3 at a hand-worked point} -body {
    # vth0 0.4 and kappa 0, so VTH = 0.4 at any temperature, eta 1 everywhere,
    # pair a at K3/K6 = e^2 (2 VT), pair b at 1 (0), M4 of aspect 1 at 3 I_P.
    # By hand: I_P = beta_R (VREF - V_R / 2) V_R with V_R = VT ln 4, and
    # VREF = 0.4 + VT ln(3 I_P / 1e-7) + 2 VT. At VREF 0.4940 V: I_P = 170.7 nA,
    # VT ln 5.12 = 42.25 mV, 0.4 + 0.04225 + 0.05173 = 0.4940 V.
    set vt [sizing::thermal 27]
    set device [dict create vth0 0.4 kappa 0.0 i0 1e-7 vth_r 0.0 beta_r 1e-5 eta 1.0]
    set loop [dict create eta4 1.0 eta_a 1.0 eta_b 1.0 eta12 1.0 c4 3.0 ca 1.0 cb 1.0 \
                  f1 1.0 fa 1.0 fb 1.0 off4 0.0 offa 0.0 offb 0.0 dibl 0.0]
    set sizes [dict create m1 1 m2 4 m3 [expr {2 * exp(2)}] m4 2 m5 2 m6 2 m7 2 mr1 1 series {}]
    lassign [sizing::vref_at $device 27 $loop $sizes] vref current
    set drop [expr {$vt * log(4)}]
    set hand_current [expr {1e-5 * ($vref - $drop / 2) * $drop}]
    set hand_vref [expr {0.4 + $vt * log(3 * $current / 1e-7) + 2 * $vt}]
    list [sizing_near $current $hand_current 1e-15] [sizing_near $vref $hand_vref 1e-8] [format %.4f $vref]
} -result {1 1 0.4940}

test sizing-eq2-3 {M1 as a diode below the bound: its factor raises V_R to VT ln(K2 / (K1 f1))} -body {
    # Same point as sizing-eq3-1 with M1 at VGS = 0.1 V: f1 = 1 - exp(-0.1 / VT)
    # = 0.97907, V_R = VT ln(4 / 0.97907) = 36.40 mV against 35.86 mV.
    set vt [sizing::thermal 27]
    set f1 [sizing::diode_factor 0.1 $vt]
    set device [dict create vth0 0.4 kappa 0.0 i0 1e-7 vth_r 0.0 beta_r 1e-5 eta 1.0]
    set loop [dict create eta4 1.0 eta_a 1.0 eta_b 1.0 eta12 1.0 c4 3.0 ca 1.0 cb 1.0 \
                  f1 $f1 fa 1.0 fb 1.0 off4 0.0 offa 0.0 offb 0.0 dibl 0.0]
    set sizes [dict create m1 1 m2 4 m3 [expr {2 * exp(2)}] m4 2 m5 2 m6 2 m7 2 mr1 1 series {}]
    lassign [sizing::vref_at $device 27 $loop $sizes] vref current
    set drop [expr {$vt * log(4 / 0.97907)}]
    list [format %.2f [expr {1e3 * $drop}]] [sizing_near $current [expr {1e-5 * ($vref - $drop / 2) * $drop}] 1e-12]
} -result {36.40 1}

test sizing-diode-1 {diode factor of a weak-inversion device at VDS = VGS} -body {
    list [format %.4f [sizing::diode_factor 0.1 0.025]] [sizing::diode_factor -0.01 0.025]
} -result {0.9817 1e-6}

test sizing-interpolate-1 {interpolation between and beyond the characterisation temperatures} -body {
    lmap celsius {-20 27 80 90} {format %.4g [sizing::interpolate {1 2 3 4 5} $celsius]}
} -result {1 2.88 5 5.4}

test sizing-aspect-1 {aspect of fingers and of strings} -body {
    set sizes [dict create m3 594 m4 8 series {m4 4}]
    list [sizing::aspect $sizes m3] [sizing::aspect $sizes m4] [sizing::units $sizes m4]
} -result {297.0 1.0 32}

# refusals, just inside and just past each limit

test sizing-refuse-1 {passing figures are not refused} -body {
    sizing_misses
} -result {}

test sizing-refuse-2 {headroom 0.1 mV short fails, 0.1 mV over passes} -body {
    list [sizing_misses {margins {ff 80 1.08 m5}} -0.0001] [sizing_misses {margins {ff 80 1.08 m5}} 0.0001]
} -result {{{headroom: ff 80 1.08 m5 has 0.1 mV less than 4 VT + 50 mV}} {}}

test sizing-refuse-11 {a diode without its factor 0.1 mV under the bound fails, 0.1 mV over passes} -body {
    list [sizing_misses {diodes {ff 80 1.08 mp2}} -0.0001] [sizing_misses {diodes {ff 80 1.08 mp2}} 0.0001]
} -result {{{diode: ff 80 1.08 mp2 has 0.1 mV less than 4 VT + 50 mV, and its VDS factor is not in the equations}} {}}

test sizing-refuse-12 {pull-down leak just over 0.5 % of I_P fails, just under passes} -body {
    list [sizing_misses pulldown {0.2651e-9 53e-9}] [sizing_misses pulldown {0.2649e-9 53e-9}]
} -result {{{start-up pull-down: 0.2651 nA at ff, 80 C, 1.32 V, over 0.5 % of I_P (0.2650 nA)}} {}}

test sizing-refuse-13 {the diode picked is the lowest, whichever comes first} -body {
    list [lindex [sizing::refuse [dict replace $sizing_good diodes {a -0.01 b -0.02}]] 0] \
        [lindex [sizing::refuse [dict replace $sizing_good diodes {a -0.02 b -0.01}]] 0]
} -result {{{diode: b has 20.0 mV less than 4 VT + 50 mV, and its VDS factor is not in the equations}} {{diode: a has 20.0 mV less than 4 VT + 50 mV, and its VDS factor is not in the equations}}}

test sizing-refuse-3 {weak inversion: 100.1 nA per unit finger fails, 99.9 passes} -body {
    list [sizing_misses {densities {tt 27 1.2 m6}} 100.1e-9] [sizing_misses {densities {tt 27 1.2 m6}} 99.9e-9]
} -result {{{weak inversion: tt 27 1.2 m6 carries 100.1 nA per unit finger, over 100 nA}} {}}

test sizing-refuse-4 {line 0.5 %/V fails (below is the bar), 0.499 passes} -body {
    list [sizing_misses {lines {tt 27}} 0.5] [sizing_misses {lines {tt 27}} 0.499]
} -result {{{line: 0.500 %/V at tt 27, limit 0.5}} {}}

test sizing-refuse-5 {sigma/mean 1.201 % fails, 1.199 % passes} -body {
    list [sizing_misses {sigmas {tt 27}} 0.01201] [sizing_misses {sigmas {tt 27}} 0.01199]
} -result {{{mismatch: sigma/mean 1.20 % at tt 27, limit 1.2 %}} {}}

test sizing-refuse-6 {noise 40.1 uVrms fails, 39.9 passes} -body {
    list [sizing_misses {noises {ff 80}} 40.1e-6] [sizing_misses {noises {ff 80}} 39.9e-6]
} -result {{{noise: 40.1 uVrms at ff 80, limit 40}} {}}

test sizing-refuse-7 {supply 0.901 uA fails, 0.899 passes} -body {
    list [sizing_misses supply 0.901e-6] [sizing_misses supply 0.899e-6]
} -result {{{current: 0.901 uA at ff, 80 C, 1.32 V, limit 0.90}} {}}

test sizing-refuse-8 {M4 of 6 or 2 fingers fails, 4 passes} -body {
    list [sizing_misses m4 6] [sizing_misses m4 2] [sizing_misses m4 4]
} -result {{{M4 has 6 fingers, not a multiple of 4}} {{M4 has 2 fingers, not a multiple of 4}} {}}

test sizing-refuse-9 {every refusal at once is reported} -body {
    llength [sizing_misses {margins {ff 80 1.08 m5}} -1 {diodes {ff 80 1.08 mp2}} -1 \
                 {densities {tt 27 1.2 m6}} 1 {lines {tt 27}} 9 {sigmas {tt 27}} 1 {noises {ff 80}} 1 \
                 supply 1 m4 3 pulldown {1e-9 50e-9}]
} -result 9

test sizing-refuse-10 {missing or garbled figures are errors} -body {
    global sizing_good
    list [catch {sizing::refuse [dict remove $sizing_good noises]} one] $one \
        [catch {sizing_misses supply high} two] $two \
        [catch {sizing_misses {lines {tt 27}} nan} three] $three \
        [catch {sizing::refuse [dict remove $sizing_good pulldown]} four] $four \
        [catch {sizing_misses pulldown {0.1e-9}} five] $five \
        [catch {sizing_misses pulldown {0.1x-9 50e-9}} six] $six
} -result {1 {no noises to judge} 1 {supply current is 'high', not a number} 1 {value of tt 27 is 'nan', not a number} 1 {no pulldown to judge} 1 {pull-down figures are '0.1e-9', not a leak and I_P} 1 {pull-down figure '0.1x-9' is not a number}}

# worst of several

test sizing-worst-1 {the greatest is picked whichever comes first} -body {
    list [sizing::worst {a 1 b 2}] [sizing::worst {a 2 b 1}]
} -result {b a}

test sizing-worst-2 {the least is picked whichever comes first} -body {
    list [sizing::worst {a 1 b 2} least] [sizing::worst {a 2 b 1} least]
} -result {a b}

test sizing-worst-3 {negative margins: the most negative is the least} -body {
    list [sizing::worst {a -0.01 b -0.02} least] [sizing::worst {a -0.02 b -0.01} least]
} -result {b a}

test sizing-worst-4 {nothing to pick from is an error} -body {
    sizing::worst {}
} -returnCodes error -result {no values to pick the worst from}

# characterisation results

test sizing-char-1 {the committed results give a device at every corner and temperature} -body {
    set data [sizing::read_char [file join $sizing_root char results]]
    set found {}
    foreach corner {tt ss ff} {
        foreach celsius {-20 27 80} {
            set device [sizing::device $data $corner $celsius]
            lappend found [expr {[dict get $device i0] > 0 && [dict get $device beta_r] > 0}]
        }
    }
    lsort -unique $found
} -result 1

test sizing-char-2 {a missing results file fails} -body {
    set folder [sizing_results missing]
    file delete [file join $folder triode.tcl]
    sizing::read_char $folder
} -returnCodes error -match glob -result {no characterisation results: */triode.tcl}

test sizing-char-3 {a truncated results file fails} -body {
    set folder [sizing_results truncated]
    set path [file join $folder vth0.tcl]
    set file [open $path]
    set text [read $file]
    close $file
    set file [open $path w]
    puts -nonewline $file [string range $text 0 [expr {[string length $text] / 2}]]
    close $file
    sizing::read_char $folder
} -returnCodes error -match glob -result {*vth0.tcl does not read: *}

test sizing-char-4 {a garbled number fails when the device is taken} -body {
    set folder [sizing_results garbled]
    set path [file join $folder subthreshold.tcl]
    set file [open $path]
    set text [read $file]
    close $file
    regsub {vth0_eq1 [0-9.]+} $text {vth0_eq1 0.45x} text
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    sizing::device [sizing::read_char $folder] tt 27
} -returnCodes error -result {char/results subthreshold/nmos/tt/vth0_eq1 is '0.45x', not a number}

test sizing-char-5 {a list with a value short fails} -body {
    set folder [sizing_results short]
    set path [file join $folder triode.tcl]
    set file [open $path]
    set text [read $file]
    close $file
    regsub {(beta_r .)[0-9.e-]+ } $text {\1} text
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    sizing::device [sizing::read_char $folder] tt 27
} -returnCodes error -result {char/results triode/nmos/tt/beta_r holds 4 values, not 5}

test sizing-char-6 {a results file that sets nothing of its name fails} -body {
    set folder [sizing_results empty]
    set file [open [file join $folder noise1f.tcl] w]
    puts $file "set other 1"
    close $file
    sizing::read_char $folder
} -returnCodes error -match glob -result {*noise1f.tcl sets no noise1f}

# operating point output

test sizing-op-1 {an operating point with a value missing fails} -body {
    sizing::read_op "i(vdd) = -5e-07\nv(vref) = 0.46\n" $sizing_committed
} -returnCodes error -result {operating point printed no v(xdut.d1)}

test sizing-op-2 {an operating point without a supply current fails} -body {
    sizing::read_op "v(vref) = 0.46\n" $sizing_committed
} -returnCodes error -result {operating point printed no supply current}

test sizing-op-3 {devices are probed at the drain-side stage of a string, or whole} -body {
    set probes {}
    foreach {key instance type} [sizing::probes $sizing_committed] {
        dict set probes $key $instance
    }
    list [dict get $probes m4] [dict get $probes m3] [dict get $probes mp2] [dict get $probes mn2] [dict get $probes msp]
} -result {xm4_1 xm3 xmp2_1 xmn2 xmsp_1}

test sizing-op-4 {density per unit finger: a string counts as one finger of its length} -body {
    list [format %.4g [sizing::density $sizing_committed m4 150e-9]] [format %.4g [sizing::density $sizing_committed m3 50e-9]]
} -result {7.5e-08 8.418e-11}

# the choices, with the device run and the operating points stubbed

proc sizing_leak_log {leaks} {
    set lines {}
    foreach length {1 2 4 8 16 32 64} leak $leaks {
        lappend lines "i(vd$length) = -$leak"
    }
    join $lines \n
}

test sizing-pull-1 {the shortest stack at or under two thirds of 0.5 % of 50 nA is chosen} -body {
    # bar 0.667 x 0.005 x 50 nA = 0.16675 nA
    list [lindex [sizing::pick_pulldown [sizing_leak_log {7e-9 2e-9 1e-9 5e-10 1.6675e-10 1.2e-10 6e-11}]] 0] \
        [lindex [sizing::pick_pulldown [sizing_leak_log {7e-9 2e-9 1e-9 5e-10 1.6685e-10 1.2e-10 6e-11}]] 0]
} -result {16 32}

test sizing-pull-2 {no length under the bar, a missing or garbled leak fail} -body {
    list [catch {sizing::pick_pulldown [sizing_leak_log {7e-9 2e-9 1e-9 5e-10 4e-10 3e-10 2e-10}]} one] $one \
        [catch {sizing::pick_pulldown [join [lrange [split [sizing_leak_log {7e-9 2e-9 1e-9 5e-10 4e-10 3e-10 2e-10}] \n] 0 5] \n]} two] $two \
        [catch {sizing::pick_pulldown [string map {-5e-10 -5x-10} [sizing_leak_log {7e-9 2e-9 1e-9 5e-10 4e-10 3e-10 2e-10}]]} three] $three
} -result {1 {no pull-down of up to 64 units leaks less than 1.67e-10 A} 1 {device run printed no leak of a 64-unit pull-down} 1 {device run printed no leak of a 8-unit pull-down}}

test sizing-choose-1 {legs: the longest string that keeps MP2 and MN2 at or over 15 mV is chosen} -setup {
    rename sizing::worst_margins sizing_worst_margins_saved
    proc sizing::worst_margins {data sizes folder devices} {
        global sizing_margins
        set found {}
        foreach device $devices {
            set key [expr {$device eq "ma2" ? [dict get $sizes mn2] : [dict get $sizes series leg]}]
            dict set found $device [dict create margin [dict get $sizing_margins $device $key] point {ss -20 1.08}]
        }
        return $found
    }
} -body {
    global sizing_margins sizing_committed
    set found {}
    set sizing_margins {mp2 {1 -0.07 2 0.0149 4 0.0151 8 0.05} mn2 {1 0.1 2 0.08 4 0.0151 8 0.0149}}
    set sizes [lindex [sizing::choose_legs {} $sizing_committed build] 0]
    lappend found [dict get $sizes series leg] [dict get $sizes leg] [dict get $sizes a1_tail]
    set sizing_margins {mp2 {1 -0.07 2 0.0149 4 0.0151 8 0.05} mn2 {1 0.1 2 0.08 4 0.03 8 0.0151}}
    lappend found [dict get [lindex [sizing::choose_legs {} $sizing_committed build] 0] series leg]
    set sizing_margins {mp2 {1 -0.07 2 0.0149 4 0.0151 8 0.05} mn2 {1 0.1 2 0.08 4 0.0149 8 0.0}}
    lappend found [catch {sizing::choose_legs {} $sizing_committed build} message] [lindex [split $message :] 0]
} -cleanup {
    rename sizing::worst_margins {}
    rename sizing_worst_margins_saved sizing::worst_margins
} -result {4 16 8 8 1 {no leg string of up to 8 units keeps MP2 and MN2 over the headroom bound}}

test sizing-choose-2 {MN2: the fewest fingers that keep MA2 at or over 15 mV, and none is an error} -setup {
    rename sizing::worst_margins sizing_worst_margins_saved
    proc sizing::worst_margins {data sizes folder devices} {
        global sizing_margins
        dict create ma2 [dict create margin [dict get $sizing_margins [dict get $sizes mn2]] point {ss -20 1.08}]
    }
} -body {
    global sizing_margins sizing_committed
    set found {}
    set sizing_margins {16 -0.02 32 0.015 64 0.03 128 0.04 256 0.05 512 0.06}
    lappend found [dict get [lindex [sizing::choose_mn2 {} $sizing_committed build] 0] mn2]
    set sizing_margins {16 -0.02 32 0.0149 64 0.0151 128 0.04 256 0.05 512 0.06}
    lappend found [dict get [lindex [sizing::choose_mn2 {} $sizing_committed build] 0] mn2]
    set sizing_margins {16 -0.02 32 -0.01 64 0 128 0.001 256 0.01 512 0.0149}
    lappend found [catch {sizing::choose_mn2 {} $sizing_committed build} message] [lindex [split $message :] 0]
} -cleanup {
    rename sizing::worst_margins {}
    rename sizing_worst_margins_saved sizing::worst_margins
} -result {32 64 1 {MA2 stays below the headroom bound with MN2 of up to 512 fingers}}

# the refusal path of main, with the solve and the judgement stubbed

test sizing-main-1 {a refused solution exits 1 and writes nothing; an accepted one writes the file} -setup {
    rename sizing::solve sizing_solve_saved
    rename sizing::judge sizing_judge_saved
    set sizing_stub_sizes [vref::read_sizes [file join $sizing_root vref sizes.tcl]]
    proc sizing::solve {data folder} {
        global sizing_stub_sizes
        list $sizing_stub_sizes {} 9.5 {{eq8 3 33 {}}} {pulldown {1 7e-9 32 1.2e-10} legs {4 {mp2 {margin 0.02 point {ff 80 1.08}} mn2 {margin 0.05 point {ss -20 1.08}}}} mn2 {128 {ma2 {margin 0.03 point {ss -20 1.08}}}}}
    }
    proc sizing::judge {data sizes folder} {
        global sizing_stub
        return $sizing_stub
    }
    set predicted {}
    foreach corner {tt ss ff} {
        foreach celsius {-20 27 80} {
            dict set predicted $corner $celsius {vref 0.46 current 5e-8 supply 6e-7 vref_op 0.46 supply_op 6e-7 sigma_mean 0.006 noise 3e-5 line 0.2 line_op 0.3 nodes {vref 0.46}}
        }
    }
} -body {
    set out [file join [temporaryDirectory] sizing_out.tcl]
    file delete $out
    set sizing_stub [list {{noise: 40.1 uVrms at tt -20, limit 40}} $predicted {}]
    set refused [sizing::main [list $out]]
    set after_refusal [file exists $out]
    set sizing_stub [list {} $predicted {}]
    set accepted [sizing::main [list $out]]
    set file [open $out]
    set first [gets $file]
    close $file
    list $refused $after_refusal $accepted $first
} -cleanup {
    file delete [file join [temporaryDirectory] sizing_out.tcl]
    rename sizing::solve {}
    rename sizing::judge {}
    rename sizing_solve_saved sizing::solve
    rename sizing_judge_saved sizing::judge
} -output {*refused: noise: 40.1 uVrms at tt -20, limit 40*} -match glob \
  -result {1 0 0 {# Generated by vref/sizing.tcl (make sizes); do not edit.}}

# the committed sizes

test sizing-sizes-1 {vref/sizes.tcl names its generator first and meets its own checks} -body {
    set path [file join $sizing_root vref sizes.tcl]
    set file [open $path]
    set first [gets $file]
    close $file
    source $path
    list $first [expr {[lindex [dict get $checks headroom] 1] >= 0}] \
        [expr {[lindex [dict get $checks diode] 1] >= 0}] \
        [expr {[dict get $sizes m4] % 4}] \
        [expr {[lindex [dict get $checks noise] 1] <= 40e-6}] \
        [expr {[lindex [dict get $checks pulldown] 2] <= 0.005}]
} -result {{# Generated by vref/sizing.tcl (make sizes); do not edit.} 1 1 0 1 1}

cleanupTests
