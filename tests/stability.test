package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] char stability.tcl]

# A loop-gain table as wrdata writes it, 10 Hz to 1 GHz at 10 points a
# decade: 40 dB flat to 1 kHz, then -20 dB a decade, so 0 dB at 100 kHz;
# the phase falls from 0 to -90 degrees by 1 kHz and to PHASE from
# 10 kHz on. CHANGE {index column value} sets one cell.
proc stability_table {name phase {changes {}} {last 1e9}} {
    set lines [list " frequency magnitude phase"]
    set index 0
    for {set step 10} {$step <= 90} {incr step} {
        set frequency [expr {10 ** ($step / 10.0)}]
        if {$frequency > $last * 1.0001} {
            break
        }
        set decades [expr {$step / 10.0 - 3}]
        set magnitude [expr {40 - 20 * max(0.0, $decades)}]
        if {$decades <= 0} {
            set angle [expr {-90 * min(1.0, ($step - 10) / 20.0)}]
        } elseif {$decades < 1} {
            set angle [expr {-90 + ($phase + 90) * $decades}]
        } else {
            set angle $phase
        }
        set row [lmap value [list $frequency $magnitude $angle] {format %.8e $value}]
        foreach {at column value} $changes {
            if {$at == $index} {
                lset row $column $value
            }
        }
        lappend lines " [join $row " "]"
        incr index
    }
    return [makeFile [join $lines \n] $name]
}

proc stability_margins {name phase {changes {}}} {
    stability::margins [stability::read_loop [stability_table $name $phase $changes]]
}

test stability-margin-1 {a margin of 60.1 degrees passes, 59.9 fails} -body {
    set found [dict create {tt 27 1.08} [dict merge [stability_margins above.txt -119.9] {settled 1}] \
                   {ss -20 1.32} [dict merge [stability_margins below.txt -120.1] {settled 1}]]
    list [format %.2f [dict get $found {tt 27 1.08} margin]] [format %.2f [dict get $found {ss -20 1.32} margin]] \
        [stability::misses $found]
} -result {60.10 59.90 {{margin 59.9 deg at ss -20 1.32, under 60.0}}}

test stability-margin-2 {unity-gain frequency interpolated on the log axis, DC gain from the first row} -body {
    set figures [stability_margins unity.txt -120]
    list [format %.0f [dict get $figures unity]] [format %.1f [dict get $figures dc]]
} -result {100000 40.0}

test stability-margin-3 {a point that does not settle is a miss whatever its margin} -body {
    stability::misses [dict create {ff 80 1.32} [dict merge [stability_margins settle.txt -100] {settled 0}]]
} -result {{the pulse does not settle at ff 80 1.32}}

test stability-margin-4 {the least margin over several unity crossings counts} -body {
    # a bump back above 0 dB at 1 MHz, crossing again where the phase is -150
    set figures [stability_margins bump.txt -120 {50 1 1.0 51 1 -1.0 50 2 -150 51 2 -150}]
    format %.1f [dict get $figures margin]
} -result {30.0}

test stability-gain-1 {gain margin at the first -180 degree crossing above unity} -body {
    # phase reaches -180 at 10 MHz, where the gain is -40 dB
    set figures [stability_margins gain.txt -120 {60 2 -180.0}]
    list [format %.1f [dict get $figures gain_margin]] [format %.3g [dict get $figures gain_at]]
} -result {40.0 1e+07}

test stability-gain-2 {no gain margin when the phase stays above -180 to the end} -body {
    dict get [stability_margins nogain.txt -120] gain_margin
} -result {}

test stability-worst-1 {the least margin is the worst point, in either order} -body {
    set a [dict create margin 61.5]
    set b [dict create margin 60.5]
    list [stability::worst [dict create p1 $a p2 $b]] [stability::worst [dict create p2 $b p1 $a]]
} -result {p2 p2}

test stability-worst-2 {no point to pick is an error} -body {
    stability::worst {}
} -returnCodes error -result {no point to choose from}

test stability-table-1 {a missing loop-gain table fails} -body {
    stability::read_loop [file join [temporaryDirectory] nothing.txt]
} -returnCodes error -match glob -result {no ngspice output: *}

test stability-table-2 {a table cut short of 1 GHz fails} -body {
    stability::read_loop [stability_table short.txt -120 {} 1e8]
} -returnCodes error -match glob -result {*covers 10 to 1e+08 Hz, not 10 to 1e9 Hz}

test stability-table-3 {a nan in the table fails} -body {
    stability::read_loop [stability_table nan.txt -120 {40 2 nan}]
} -returnCodes error -match glob -result {*"nan" is not a number}

test stability-table-4 {a garbled row fails} -body {
    set path [stability_table garbled.txt -120]
    set text [tcltest::viewFile $path]
    stability::read_loop [makeFile "$text\n 1.1e9 -20" garbled.txt]
} -returnCodes error -match glob -result {*2 values where the header names 3}

test stability-table-5 {a table whose frequency does not rise fails} -body {
    stability::read_loop [stability_table falling.txt -120 {5 0 1e2}]
} -returnCodes error -match glob -result {*does not rise}

test stability-sense-1 {a loop gain whose phase starts at 180 degrees is a positive loop} -body {
    stability_margins positive.txt -120 {0 2 180.0}
} -returnCodes error -match glob -result {*so the loop is positive}

test stability-sense-2 {a loop gain that never reaches 0 dB fails} -body {
    stability::margins [list {10 100 1000} {-3 -6 -9} {0 -10 -20}]
} -returnCodes error -match glob -result {*with no gain to cross}

test stability-sense-3 {a loop gain that stays above 0 dB fails} -body {
    stability::margins [list {10 100 1000} {30 20 10} {0 -10 -20}]
} -returnCodes error -match glob -result {*does not cross 0 dB up to 1000 Hz}

# Second-order relations, by hand: damping 0.6 gives 59.2 degrees
# (atan(1.2 / sqrt(sqrt(1.5184) - 0.72)) and an overshoot of
# exp(-0.6 pi / 0.8) = 9.48 %
test stability-second-1 {damping and overshoot of a second-order loop against the hand figures} -body {
    list [format %.3f [stability::damping 59.19]] [format %.4f [stability::overshoot_of 0.6]] \
        [format %.3f [stability::damping_of 0.0948]] [stability::overshoot_of 1.2] [stability::damping_of -0.01]
} -result {0.600 0.0948 0.600 0.0 1.0}

# an overshoot whose damping is SHARE of the damping that 60 degrees implies
proc stability_share {share} {
    set damping [expr {$share * [stability::damping 60]}]
    return [stability::overshoot_of $damping]
}

test stability-second-2 {damping ratio 0.71 and 1.29 pass, 0.69 and 1.31 fail} -body {
    lmap share {0.71 1.29 0.69 1.31} {
        lindex [stability::second 60 [stability_share $share]] end
    }
} -result {1 1 0 0}

test stability-second-3 {no overshoot agrees with a margin of 80 degrees and not with 45} -body {
    list [lindex [stability::second 80 -0.002] end] [lindex [stability::second 45 -0.002] end]
} -result {1 0}

test stability-second-4 {a margin outside 0 to 90 degrees has no second-order damping} -body {
    stability::damping 95
} -returnCodes error -match glob -result {*no damping for a margin of 95 degrees}

test stability-unity-1 {unity-gain ratios of 0.68 and 1.49 pass, 0.66 and 1.51 fail, either way round} -body {
    list [lindex [stability::unity_check 0.68 1.0] 1] [lindex [stability::unity_check 1.49 1.0] 1] \
        [lindex [stability::unity_check 0.66 1.0] 1] [lindex [stability::unity_check 1.51 1.0] 1] \
        [lindex [stability::unity_check 1.0 0.68] 1] [lindex [stability::unity_check 1.0 0.66] 1]
} -result {1 1 0 0 1 0}

# A fine trace of x against VREF: flat at LEVEL, the pulse from 10 to 12 us,
# then a dip of DIP at 12.1 us and OVER at 13 us
proc stability_fine {name level dip over {stop 20e-6}} {
    set lines [list " time error"]
    for {set step 0} {$step * 0.1e-6 <= $stop * (1 + 1e-9)} {incr step} {
        set time [expr {$step * 0.1e-6}]
        set value $level
        if {$step >= 100 && $step < 120} {
            set value [expr {$level + 1e-3}]
        } elseif {$step == 121} {
            set value [expr {$level + $dip}]
        } elseif {$step == 130} {
            set value [expr {$level + $over}]
        }
        lappend lines [format " %.8e %.8e" $time $value]
    }
    return [makeFile [join $lines \n] $name]
}

test stability-fine-1 {overshoot after the pulse as a share of the dip, against the level before it} -body {
    lassign [stability::overshoot {*}[stability::read_fine [stability_fine fine.txt -5e-3 -1e-3 0.1e-3]]] dip over share
    list [format %.2e $dip] [format %.2e $over] [format %.3f $share]
} -result {-1.00e-03 1.00e-04 0.100}

test stability-fine-2 {x rising when the pulse ends is a reversed sense and fails} -body {
    stability::overshoot {*}[stability::read_fine [stability_fine rising.txt 0 1e-3 2e-3]]
} -returnCodes error -match glob -result {x does not fall against VREF*}

test stability-fine-3 {a fine trace cut short fails} -body {
    stability::read_fine [stability_fine cut.txt 0 -1e-3 1e-4 15e-6]
} -returnCodes error -match glob -result {*short of 2e-05 s}

test stability-fine-4 {a missing fine trace fails} -body {
    stability::read_fine [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no ngspice output: *}

# The break in a copy of the netlist
set stability_netlist ".subckt vref VDD VSS VREF\nXMN2 pg a1o x VSS sg13_lv_nmos w=32u l=2u ng=32\nXMA2_1 a1o x ma2_1 VDD sg13_lv_pmos w=2u l=2u ng=2\n.ends vref\n"

test stability-break-1 {MN2's gate moves to the break, the load copy keeps its gate on a1o} -body {
    set text [stability::broken $stability_netlist]
    list [regexp -line {^XMN2 pg mg x VSS sg13_lv_nmos w=32u l=2u ng=32$} $text] \
        [regexp -line {^XMN2LOAD pgcopy a1o xcopy VSS sg13_lv_nmos w=32u l=2u ng=32$} $text] \
        [regexp -line {^lbreak a1o mg 1e18$} $text] [regexp -line {^cbreak mg inject 1e6$} $text] \
        [regexp {XMN2LOAD[^\n]*\n.*\.ends vref} $text] \
        [regexp -line {^XMN2LOAD} [stability::broken $stability_netlist 0]]
} -result {1 1 1 1 1 0}

test stability-break-2 {a netlist without MN2 on a1o, or with two, cannot be broken} -body {
    list [catch {stability::broken [string map {"a1o x VSS" "a1x x VSS"} $stability_netlist]} one] $one \
        [catch {stability::broken [string map {".ends" "XMN2 pg a1o x VSS sg13_lv_nmos w=1u l=2u ng=1\n.ends"} $stability_netlist]} two] $two
} -result {1 {the netlist holds 0 lines of MN2 with its gate on a1o, not one} 1 {the netlist holds 2 lines of MN2 with its gate on a1o, not one}}

cleanupTests
