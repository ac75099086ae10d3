# Loop gain of A1's loop and the pulse into x at every corner, temperature and supply
#   tclsh char/stability.tcl                     every point, writes char/results/stability.tcl
#   tclsh char/stability.tcl CORNER CELSIUS VDD  one point, prints only
#   tclsh char/stability.tcl plot                Bode plot of the worst point

set stability_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $stability_root char spice.tcl]
source [file join $stability_root vref kick.tcl]
source [file join $stability_root vref netlist.tcl]

namespace eval stability {
    variable root $::stability_root
    variable corners {tt ss ff}
    variable temperatures {-20 27 80}
    variable supplies {1.08 1.32}
    variable nominal {tt 27 1.2}
    variable limit 60.0

    # ac sweep, points per decade
    variable sweep {10 1e9 40}

    # The break: the inductor closes the loop at DC and the capacitor
    # drives MN2's gate at AC. Both must stay far beyond the ~1 GOhm of
    # A1's output down to the sweep's first frequency.
    variable inductor 1e18
    variable capacitor 1e6

    # window of the fine trace for the overshoot, and its step
    variable fine {20e-6 10e-9}

    # Second number: the damping that the overshoot of x (against VREF)
    # implies, over the damping that the margin implies for a second-order
    # loop. The loop has more than two poles: the load mirror's pole and
    # zero, x's own pole, and the core answering through pg, which moves
    # A1's tail. These add overshoot that the model lacks, so the band is
    # wide, but a margin misread by a factor of 2 (30 against 60 degrees
    # gives a damping of 0.28 against 0.6) or a reversed sense falls out.
    variable damping_band {0.7 1.3}

    # Second number of the unity-gain frequency: the double injection at
    # the same gate against the break with the load copy, at the nominal
    # point. The two treat MN2's gate charge differently and read about
    # 10 % apart; a factor of 2 falls out.
    variable unity_band {0.67 1.5}

    # A1's load mirror as strings of these lengths, tried at the worst point
    variable loads {8 4 2 1}
}

# The netlist with A1's loop broken at MN2's gate. MN2's gate charge is
# most of A1's output load and moves with x, so a copy of MN2 with its
# gate on a1o and its source and drain following x and pg keeps that
# load on A1's output; without it the break reads the loop 20 times too
# fast. LOAD 0 leaves the copy out.
proc stability::broken {text {load 1}} {
    variable inductor
    variable capacitor
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^XMN2 \S+ a1o x }]
    if {[llength $found] != 1} {
        error "the netlist holds [llength $found] lines of MN2 with its gate on a1o, not one"
    }
    set index [lindex $found 0]
    set device [lindex $lines $index]
    lset lines $index [regsub {^(XMN2 \S+) a1o } $device {\1 mg }]
    set end [lsearch -all -exact $lines ".ends vref"]
    if {[llength $end] != 1} {
        error "the netlist holds [llength $end] lines \".ends vref\", not one"
    }
    set added [list "* A1's loop broken at MN2's gate, closed at DC" \
                   "lbreak a1o mg $inductor" "cbreak mg inject $capacitor" "vbreak inject VSS dc 0 ac 1"]
    if {$load} {
        lappend added "* MN2's gate load kept on a1o" \
            [regsub {^XMN2 \S+ a1o x } $device {XMN2LOAD pgcopy a1o xcopy }] \
            "excopy xcopy VSS x VSS 1" "epgcopy pgcopy VSS pg VSS 1"
    }
    set lines [linsert $lines [lindex $end 0] {*}$added]
    return [join $lines \n]
}

# Double injection at the same gate: a 0 V source in series and a current
# into MN2's gate, two ac runs, loop gain (Tv Ti - 1) / (Tv + Ti + 2)
proc stability::injected {text} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^XMN2 \S+ a1o x }]
    set end [lsearch -all -exact $lines ".ends vref"]
    if {[llength $found] != 1 || [llength $end] != 1} {
        error "the netlist holds [llength $found] lines of MN2 with its gate on a1o and [llength $end] ends"
    }
    lset lines [lindex $found 0] [regsub {^(XMN2 \S+) a1o } [lindex $lines [lindex $found 0]] {\1 mg }]
    set lines [linsert $lines [lindex $end 0] "vseries a1o mg dc 0 ac {series}" "ishunt VSS mg dc 0 ac {shunt}"]
    return [join $lines \n]
}

proc stability::head {point netlist} {
    lassign $point corner celsius vdd
    return [list ".lib cornerMOSlv.lib mos_$corner" ".lib cornerCAP.lib cap_typ" ".include $netlist" \
                ".param vdd=$vdd" ".temp $celsius" "vdd vdd 0 {vdd}" "xdut vdd 0 vref vref" \
                "xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1" {*}[kick::nodesets]]
}

proc stability::loop_deck {point netlist} {
    variable sweep
    lassign $sweep first last per
    return [join [list "stability: A1's loop broken at MN2's gate" {*}[head $point $netlist] \
        ".control" "set num_threads=1" "op" "print v(vref) v(xdut.a1o)" \
        "ac dec $per $first $last" "let loop = -v(xdut.a1o)/v(xdut.mg)" \
        "let magnitude = db(loop)" "let phase = 180/pi*cph(loop)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata loop.txt magnitude phase" ".endc" ".end"] \n]
}

proc stability::injection_deck {point netlist} {
    variable sweep
    lassign $sweep first last per
    return [join [list "stability: double injection at MN2's gate" {*}[head $point $netlist] \
        ".param series=1 shunt=0" ".control" "set num_threads=1" "op" "print v(vref) v(xdut.a1o)" \
        "ac dec $per $first $last" "let tv = -v(xdut.a1o)/v(xdut.mg)" \
        "alterparam series=0" "alterparam shunt=1" "reset" "op" "ac dec $per $first $last" \
        "let ti = -i(v.xdut.vseries)/(i(v.xdut.vseries)+1)" \
        "let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)" \
        "let magnitude = db(loop)" "let phase = 180/pi*cph(loop)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata loop.txt magnitude phase" ".endc" ".end"] \n]
}

# The pulse deck of vref/kick.tcl, with a second, finer transient over
# the pulse for the overshoot
proc stability::pulse_deck {point netlist} {
    variable fine
    lassign $fine stop step
    set extra [list "tran $step $stop 0 $step" "let error = v(xdut.x)-v(vref)" "wrdata fine.txt error"]
    return [kick::deck $netlist [kick::nodesets] $point $extra]
}

# The loop-gain table as {frequencies magnitudes phases}; missing,
# garbled, cut short or not rising in frequency is an error
proc stability::read_loop {path} {
    variable sweep
    lassign $sweep first last
    set table [char::read_table $path]
    set frequencies [char::column $table frequency]
    set magnitudes [char::column $table magnitude]
    set phases [char::column $table phase]
    if {[llength $frequencies] < 2} {
        error "$path holds [llength $frequencies] frequency"
    }
    set previous 0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "$path: frequency $frequency does not rise"
        }
        set previous $frequency
    }
    if {[lindex $frequencies 0] > $first * (1 + 1e-6) || [lindex $frequencies end] < $last * (1 - 1e-6)} {
        error "$path covers [format %g [lindex $frequencies 0]] to [format %g [lindex $frequencies end]] Hz, not $first to $last Hz"
    }
    return [list $frequencies $magnitudes $phases]
}

# Crossing of VALUES through LEVEL between samples i-1 and i, on a log
# frequency axis: {frequency fraction}
proc stability::crossing {frequencies values index level} {
    set low [lindex $values [expr {$index - 1}]]
    set high [lindex $values $index]
    set fraction [expr {($level - $low) / ($high - $low)}]
    set f0 [lindex $frequencies [expr {$index - 1}]]
    set f1 [lindex $frequencies $index]
    return [list [expr {$f0 * ($f1 / $f0) ** $fraction}] $fraction]
}

proc stability::between {values index fraction} {
    set low [lindex $values [expr {$index - 1}]]
    return [expr {$low + $fraction * ([lindex $values $index] - $low)}]
}

# Margins of a loop-gain table: dict dc, unity (Hz), margin (degrees,
# the least over every unity crossing), gain_margin (dB at the first
# -180 degree crossing above unity, {} when the phase stays above -180
# to the sweep's end) and gain_at
proc stability::margins {loop} {
    lassign $loop frequencies magnitudes phases
    set dc [lindex $magnitudes 0]
    set first_phase [lindex $phases 0]
    if {!($dc > 0)} {
        error "the loop gain starts at $dc dB, with no gain to cross"
    }
    if {abs($first_phase) > 90} {
        error "the loop gain's phase starts at $first_phase degrees, so the loop is positive"
    }
    set margin {}
    set unity {}
    set last_unity {}
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set before [lindex $magnitudes [expr {$i - 1}]]
        set after [lindex $magnitudes $i]
        if {($before >= 0) != ($after >= 0)} {
            lassign [crossing $frequencies $magnitudes $i 0.0] frequency fraction
            set here [expr {180 + [between $phases $i $fraction]}]
            if {$margin eq "" || $here < $margin} {
                set margin $here
                set unity $frequency
            }
            set last_unity $i
        }
    }
    if {$margin eq ""} {
        error "the loop gain does not cross 0 dB up to [lindex $frequencies end] Hz"
    }
    set gain_margin {}
    set gain_at {}
    for {set i [expr {$last_unity + 1}]} {$i < [llength $frequencies]} {incr i} {
        if {[lindex $phases [expr {$i - 1}]] > -180 && [lindex $phases $i] <= -180} {
            lassign [crossing $frequencies $phases $i -180.0] gain_at fraction
            set gain_margin [expr {-[between $magnitudes $i $fraction]}]
            break
        }
    }
    return [dict create dc $dc unity $unity margin $margin gain_margin $gain_margin gain_at $gain_at]
}

# The point of POINTS (a dict point -> figures) with the least margin
proc stability::worst {points} {
    set pick {}
    dict for {point figures} $points {
        if {$pick eq "" || [dict get $figures margin] < [dict get $points $pick margin]} {
            set pick $point
        }
    }
    if {$pick eq ""} {
        error "no point to choose from"
    }
    return $pick
}

# damping of a second-order loop with phase margin MARGIN (degrees)
proc stability::damping {margin} {
    if {!($margin > 0 && $margin < 90)} {
        error "a second-order loop has no damping for a margin of $margin degrees"
    }
    set target [expr {$margin * acos(-1) / 180}]
    set low 0.0
    set high 10.0
    for {set i 0} {$i < 100} {incr i} {
        set zeta [expr {($low + $high) / 2}]
        set phase [expr {atan(2 * $zeta / sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2))}]
        if {$phase < $target} {
            set low $zeta
        } else {
            set high $zeta
        }
    }
    return [expr {($low + $high) / 2}]
}

# overshoot of a second-order step for DAMPING, 0 from 1 up
proc stability::overshoot_of {damping} {
    if {$damping >= 1} {
        return 0.0
    }
    return [expr {exp(-acos(-1) * $damping / sqrt(1 - $damping ** 2))}]
}

# damping that an overshoot implies, 1 for none
proc stability::damping_of {overshoot} {
    if {$overshoot <= 0} {
        return 1.0
    }
    set logarithm [expr {log($overshoot)}]
    return [expr {-$logarithm / sqrt(acos(-1) ** 2 + $logarithm ** 2)}]
}

# The fine trace of x against VREF as {times errors}
proc stability::read_fine {path} {
    variable fine
    set table [char::read_table $path]
    set times [char::column $table time]
    set errors [char::column $table error]
    if {[lindex $times end] < [lindex $fine 0] * (1 - 1e-6)} {
        error "$path stops at [lindex $times end] s, short of [format %g [lindex $fine 0]] s"
    }
    return [list $times $errors]
}

# Overshoot of x against VREF after the pulse ends: the dip below its
# level before the pulse within 3 us of the fall, then the rise past
# that level after the dip, as a share of the dip. {dip over overshoot}
proc stability::overshoot {times errors} {
    set start $kick::start
    set fall [expr {$kick::start + $kick::width}]
    set count 0
    set sum 0.0
    foreach time $times error $errors {
        if {$time >= $start - 2e-6 && $time < $start} {
            set sum [expr {$sum + $error}]
            incr count
        }
    }
    if {!$count} {
        error "the fine trace holds no sample before the pulse"
    }
    set level [expr {$sum / $count}]
    set dip {}
    set dip_time {}
    foreach time $times error $errors {
        if {$time >= $fall && $time <= $fall + 3e-6 && ($dip eq "" || $error - $level < $dip)} {
            set dip [expr {$error - $level}]
            set dip_time $time
        }
    }
    if {$dip eq ""} {
        error "the fine trace holds no sample after the pulse"
    }
    if {!($dip < 0)} {
        error "x does not fall against VREF when the pulse ends (dip [format %.3g $dip] V)"
    }
    set over {}
    foreach time $times error $errors {
        if {$time > $dip_time && ($over eq "" || $error - $level > $over)} {
            set over [expr {$error - $level}]
        }
    }
    if {$over eq ""} {
        error "the fine trace ends at the dip"
    }
    return [list $dip $over [expr {$over / -$dip}]]
}

# Second number at one point: {overshoot predicted measured_damping
# predicted_damping ratio passed}
proc stability::second {margin overshoot} {
    variable damping_band
    set predicted_damping [damping $margin]
    set measured_damping [damping_of $overshoot]
    set ratio [expr {$measured_damping / min($predicted_damping, 1.0)}]
    lassign $damping_band low high
    return [list $overshoot [overshoot_of $predicted_damping] $measured_damping $predicted_damping \
                $ratio [expr {$ratio >= $low && $ratio <= $high}]]
}

# Unity-gain frequency of the double injection over that of the break:
# {ratio passed}
proc stability::unity_check {injected broken} {
    variable unity_band
    lassign $unity_band low high
    set ratio [expr {$injected / $broken}]
    return [list $ratio [expr {$ratio >= $low && $ratio <= $high}]]
}

# Runs JOBS {name folder deck} in parallel and checks that each rests in
# the working state: dict name -> log
proc stability::run_all {jobs} {
    set logs [char::run_all $jobs]
    dict for {name log} $logs {
        if {![regexp -line {^v\(vref\)\s*=\s*(\S+)} $log -> vref] || ![string is double -strict $vref]} {
            error "the run $name printed no VREF"
        }
        if {$vref < 0.3} {
            error "the run $name rests at VREF = $vref V, not the working state"
        }
    }
    return $logs
}

# Loop gain and pulse of every point in POINTS on NETLIST (text), in
# folders under FOLDER: dict point -> figures
proc stability::measure {text folder points} {
    file mkdir $folder
    set broken [char::spill [file join $folder broken.spice] [broken $text]]
    set netlist [char::spill [file join $folder vref.spice] $text]
    set jobs {}
    foreach point $points {
        set name [join $point _]
        lappend jobs [list "loop $point" [file join $folder loop_$name] [loop_deck $point $broken]]
        lappend jobs [list "pulse $point" [file join $folder pulse_$name] [pulse_deck $point $netlist]]
    }
    set logs [run_all $jobs]
    set results [dict create]
    foreach point $points {
        set name [join $point _]
        set figures [margins [read_loop [file join $folder loop_$name loop.txt]]]
        set operating [kick::operating [dict get $logs "pulse $point"]]
        set trace [kick::read_trace [file join $folder pulse_$name trace.txt]]
        set settled 1
        foreach result [kick::judge $operating $trace] {
            lassign $result node peak time passed
            dict set figures pulse $node [list peak $peak settle $time]
            set settled [expr {$settled && $passed}]
        }
        dict set figures settled $settled
        lassign [overshoot {*}[read_fine [file join $folder pulse_$name fine.txt]]] dip over share
        dict set figures dip $dip
        dict set figures overshoot $share
        dict set figures folder [file join $folder loop_$name]
        dict set results $point $figures
    }
    return $results
}

# Points whose margin is under the limit or whose pulse does not settle
proc stability::misses {found} {
    variable limit
    set misses {}
    dict for {point figures} $found {
        if {!([dict get $figures margin] >= $limit)} {
            lappend misses "margin [format %.1f [dict get $figures margin]] deg at $point, under $limit"
        }
        if {![dict get $figures settled]} {
            lappend misses "the pulse does not settle at $point"
        }
    }
    return $misses
}

# The study's points: every corner, temperature and supply, then the
# nominal point
proc stability::points {} {
    variable corners
    variable temperatures
    variable supplies
    variable nominal
    set points {}
    foreach corner $corners {
        foreach celsius $temperatures {
            foreach vdd $supplies {
                lappend points [list $corner $celsius $vdd]
            }
        }
    }
    lappend points $nominal
    return $points
}

# The sizes with A1's load as strings of LENGTH
proc stability::with_load {sizes length} {
    dict set sizes series a1_load $length
    return $sizes
}

proc stability::format_point {point figures} {
    set text [format "%-3s %4s C %.2f V: unity %6.1f kHz, margin %5.1f deg" {*}$point \
                  [expr {[dict get $figures unity] / 1e3}] [dict get $figures margin]]
    if {[dict exists $figures gain_margin] && [dict get $figures gain_margin] ne ""} {
        append text [format ", gain margin %5.1f dB at %.2f MHz" [dict get $figures gain_margin] \
                         [expr {[dict get $figures gain_at] / 1e6}]]
    } else {
        append text ", phase above -180 deg to the sweep's end"
    }
    if {[dict exists $figures settled]} {
        append text [format ", pulse %s, overshoot %.1f %%" \
                         [expr {[dict get $figures settled] ? "settled" : "NOT SETTLED"}] \
                         [expr {100 * [dict get $figures overshoot]}]]
    }
    return $text
}

# The results file: one line a point
proc stability::write {values} {
    char::write_sections stability char/stability.tcl "make char" [round $values] {points second loads methods}
}

# four significant figures, through nested dicts
proc stability::round {value} {
    if {[string is double -strict $value]} {
        if {$value == 0 || [string is integer -strict $value]} {
            return $value
        }
        return [format %.4g $value]
    }
    if {[llength $value] > 1 && [llength $value] % 2 == 0} {
        set out {}
        foreach {key item} $value {
            lappend out $key [round $item]
        }
        return $out
    }
    return $value
}

# Bode plot of the worst point of the committed results, from the run
# folder that make char left, for doc/stability.rst
proc stability::plot {} {
    variable root
    source [file join $root char results stability.tcl]
    set worst [dict get $stability worst]
    set table [file join [char::folder stability design] loop_[join $worst _] loop.txt]
    read_loop $table
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python [file join $root char plot.py] bode $table [file join $root doc pictures stability_bode.png] \
        "A1's loop at [lindex $worst 0], [lindex $worst 1] C, [lindex $worst 2] V, make char" >@ stdout 2>@ stderr
}

proc stability::main {arguments} {
    variable root
    variable limit
    variable nominal
    variable loads
    set write 0
    if {$arguments eq "plot"} {
        plot
        return 0
    }
    if {[llength $arguments] == 3} {
        set points [list $arguments]
        set write 0
    } elseif {[llength $arguments] == 0} {
        set points [points]
        set write 1
    } else {
        error "usage: tclsh char/stability.tcl \[CORNER CELSIUS VDD | plot\]"
    }
    set sizes [vref::read_sizes [file join $root vref sizes.tcl]]
    set text [vref::netlist_text $sizes joined]
    set folder [char::folder stability]
    set found [measure $text [file join $folder design] $points]

    dict for {point figures} $found {
        puts "stability: [format_point $point $figures]"
    }
    set misses [misses $found]
    set study [dict remove $found $nominal]
    if {![dict size $study]} {
        set study $found
    }
    set worst [worst $study]
    set second {}
    foreach point [lsort -unique [list $worst $nominal]] {
        if {![dict exists $found $point]} {
            continue
        }
        set figures [dict get $found $point]
        lassign [second [dict get $figures margin] [dict get $figures overshoot]] \
            overshoot predicted measured_damping predicted_damping ratio passed
        dict set second $point [dict create margin [dict get $figures margin] overshoot $overshoot \
            predicted $predicted damping $measured_damping predicted_damping $predicted_damping \
            ratio $ratio passed $passed]
        puts [format "stability: second number at %s: x overshoots %.1f %% against VREF, %.1f deg predicts %.1f %%; damping %.2f against %.2f, ratio %.2f (%s)" \
                  $point [expr {100 * $overshoot}] [dict get $figures margin] [expr {100 * $predicted}] \
                  $measured_damping $predicted_damping $ratio [expr {$passed ? "within" : "outside"}]]
        if {!$passed} {
            lappend misses "second number at $point: damping ratio [format %.2f $ratio]"
        }
    }
    if {!$write} {
        return [expr {[llength $misses] ? 1 : 0}]
    }

    # A1's load at the worst point, and the break without the load copy
    # and the double injection at the nominal point
    set choices {}
    foreach length $loads {
        set variant [vref::netlist_text [with_load $sizes $length] joined]
        set figures [dict get [measure $variant [file join $folder load_$length] [list $worst]] $worst]
        puts "stability: load as strings of $length at $worst: [format_point $worst $figures]"
        dict set choices $length [dict filter $figures key dc unity margin overshoot settled]
    }
    set methods {}
    set plain [file join $folder plain]
    set injected [file join $folder injected]
    file mkdir $plain $injected
    set logs [run_all [list \
        [list plain [file join $plain run] [loop_deck $nominal [char::spill [file join $plain vref.spice] [broken $text 0]]]] \
        [list injected [file join $injected run] [injection_deck $nominal [char::spill [file join $injected vref.spice] [injected $text]]]]]]
    foreach method {plain injected} {
        set figures [margins [read_loop [file join $folder $method run loop.txt]]]
        puts "stability: break $method at $nominal: [format_point $nominal $figures]"
        dict set methods $method [dict filter $figures key unity margin]
    }
    dict set methods load_copy [dict filter [dict get $found $nominal] key unity margin]
    lassign [unity_check [dict get $methods injected unity] [dict get $methods load_copy unity]] ratio passed
    dict set methods unity_ratio $ratio
    puts [format "stability: second number of the unity-gain frequency at %s: double injection over the break %.2f (%s)" \
              $nominal $ratio [expr {$passed ? "within" : "outside"}]]
    if {!$passed} {
        lappend misses "second number of the unity-gain frequency: ratio [format %.2f $ratio]"
    }

    set points_out {}
    dict for {point figures} $found {
        dict set points_out $point [dict remove $figures folder]
    }
    write [dict create limit $limit worst $worst points $points_out second $second \
               loads $choices methods $methods misses $misses]
    foreach miss $misses {
        puts "stability miss: $miss"
    }
    return [expr {[llength $misses] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stability::main $argv} status]} {
        puts "stability: cannot judge: $status"
        exit 2
    }
    exit $status
}
