package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ngspice_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set card [file join $ngspice_dir models sg13g2_hbt_mod.lib]

# SI values of 2019
set boltzmann 1.380649e-23
set charge 1.602176634e-19

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spill {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# the one value printed as NAME = NUMBER (ngspice) or NAME=NUMBER (signoff sim)
proc printed_figure {text name} {
    set pattern [format {(?:^|[^\w.])%s[ \t]*=[ \t]*([^\s,]*)} $name]
    set values {}
    foreach {match value} [regexp -all -inline -line $pattern $text] {
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "$name is not printed"
    }
    if {[llength $values] > 1} {
        error "$name is printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name is printed as \"$value\""
    }
    return $value
}

# nf of the npn13G2 subcircuit in a VBIC card file
proc card_nf {path} {
    set lines [split [slurp $path] \n]
    set start [lsearch -regexp -nocase $lines {^\.subckt\s+npn13G2\s}]
    if {$start < 0} {
        error "$path has no subcircuit npn13G2"
    }
    set end [lsearch -start $start -regexp -nocase $lines {^\.ends\M}]
    if {$end < 0} {
        error "subcircuit npn13G2 in $path has no .ends"
    }
    set found [lsearch -all -inline -regexp -nocase [lrange $lines $start $end] {^\+\s*nf\s*=}]
    if {[llength $found] != 1} {
        error "subcircuit npn13G2 in $path has [llength $found] nf lines"
    }
    set line [lindex $found 0]
    if {![regexp -nocase {^\+\s*nf\s*=\s*([0-9]+\.?[0-9]*([eE][-+]?[0-9]+)?)\s*$} $line - nf]} {
        error "can't read nf from \"$line\""
    }
    return $nf
}

# nf (k/q) T ln 8, in volts
proc hand_dvbe {nf celsius} {
    global boltzmann charge
    expr {$nf * $boltzmann / $charge * ($celsius + 273.15) * log(8)}
}

proc within_percent {value reference percent} {
    expr {abs($value / $reference - 1) * 100 <= $percent}
}

proc signoff_sim {bench corner} {
    global root
    set here [pwd]
    cd $root
    try {
        return [exec signoff sim signoff/prims.toml $bench --corner $corner 2>@1]
    } finally {
        cd $here
    }
}

# the bench deck run by ngspice on a stand-in cell from tests/cases
proc bench_on {case} {
    global root ngspice_dir
    set dir [makeDirectory $case]
    file copy -force [file join $ngspice_dir .spiceinit] $dir
    set bench [split [slurp [file join $root benches dvbe.sp]] \n]
    set deck [spill [file join $dir run.sp] [join [list "* dvbe bench on $case" \
        ".include [file join $root tests cases $case.sp]" {*}[lrange $bench 1 end]] \n]]
    set here [pwd]
    cd $dir
    try {
        return [exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$dir ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
}

set card_text {* two npn cards around the one read
.subckt npn13G2_5t c b e bn t
+ nf = 1.5
.ends npn13G2_5t
.subckt npn13G2 c b e bn
.param Nx=1
.model npn13G2_NX_vbic npn
+ nfp = 1.04
+ nf = 1.018
+ tnf = 0.00015
.ends npn13G2
.subckt npn13G2l c b e bn
+ nf = 1.004
.ends npn13G2l
}

set sim_text {dvbe tt: dvbe_27=0.055162, dvbe_slope=0.0001928, slope_ratio=1.076
row dvbe_slope, met: 1.075952 (at least 0.9, at most 1.1) at tt}

# printed figures
test dvbe-figure-1 {a figure from signoff sim and from an ngspice log} -body {
    list [printed_figure $sim_text dvbe_27] [printed_figure $sim_text slope_ratio] \
        [printed_figure "dvbe_27 = 5.5162139910e-02\n" dvbe_27]
} -result {0.055162 1.076 5.5162139910e-02}

test dvbe-figure-2 {a figure that is not printed} -body {
    printed_figure [string map {dvbe_27 xdvbe_27} $sim_text] dvbe_27
} -returnCodes error -result {dvbe_27 is not printed}

test dvbe-figure-3 {a garbled figure} -body {
    set seen {}
    foreach value {0.0551x62 nan 0x10 {} failed 5.5e} {
        lappend seen [catch {printed_figure "dvbe tt: dvbe_27=$value, slope_ratio=1.076" dvbe_27}]
    }
    set seen
} -result {1 1 1 1 1 1}

test dvbe-figure-4 {a figure printed twice} -body {
    list [catch {printed_figure "$sim_text\ndvbe_27 = 0.055162" dvbe_27} message] $message \
        [catch {printed_figure "dvbe tt: dvbe_27=0.055162, dvbe_27=0.055162" dvbe_27}]
} -result {1 {dvbe_27 is printed 2 times} 1}

# nf reader
test dvbe-nf-1 {nf of npn13G2 and not of its neighbours or nfp} -body {
    card_nf [makeFile $card_text card.lib]
} -result 1.018

test dvbe-nf-2 {a card file that is missing} -body {
    card_nf [file join [temporaryDirectory] no_such_card.lib]
} -returnCodes error -match glob -result {couldn't open*}

test dvbe-nf-3 {an nf given as an expression} -body {
    card_nf [makeFile [string map {{nf = 1.018} {nf = '1.018*scale'}} $card_text] card.lib]
} -returnCodes error -result {can't read nf from "+ nf = '1.018*scale'"}

test dvbe-nf-4 {no nf line, or two} -body {
    set none [makeFile [string map {{+ nf = 1.018} {}} $card_text] none.lib]
    set two [makeFile [string map {{+ nf = 1.018} "+ nf = 1.018\n+ nf = 1.02"} $card_text] two.lib]
    list [catch {card_nf $none} message] $message [catch {card_nf $two}]
} -match glob -result {1 {subcircuit npn13G2 in * has 0 nf lines} 1}

test dvbe-nf-5 {a card file without npn13G2} -body {
    card_nf [makeFile [string map {npn13G2 npnX} $card_text] card.lib]
} -returnCodes error -match glob -result {* has no subcircuit npn13G2}

test dvbe-nf-6 {the kit's card gives a number} -body {
    string is double -strict [card_nf $card]
} -result 1

# one-percent band
test dvbe-band-1 {just past 1 % fails on either side, just inside passes} -body {
    set hand [hand_dvbe 1.018 27]
    list [within_percent [expr {$hand * 1.0101}] $hand 1] [within_percent [expr {$hand * 0.9899}] $hand 1] \
        [within_percent [expr {$hand * 1.0099}] $hand 1] [within_percent [expr {$hand * 0.9901}] $hand 1]
} -result {0 0 1 1}

# least-squares fit
test dvbe-fit-1 {the bench's fit on a known line and square} -body {
    global boltzmann charge
    set log [bench_on dvbe_line]
    set ratio [expr {212e-6 / ($boltzmann / $charge * log(8))}]
    list [regexp -nocase -line {^\s*(error|warning)} $log] \
        [expr {abs([printed_figure $log slope_ratio] / $ratio - 1) < 1e-7}] \
        [expr {abs([printed_figure $log dvbe_slope] / 212e-6 - 1) < 1e-7}] \
        [expr {abs([printed_figure $log dvbe_27] / 25e-3 - 1) < 1e-7}]
} -result {0 1 1 1}

# second number: dvbe_27 at tt against nf (k/q) T ln 8, where 27 C is the card's
# tnom, so NF(T) is nf itself
test dvbe-hand-1 {dvbe_27 at tt is within 1 % of the hand figure} -body {
    set printed [printed_figure [signoff_sim dvbe tt] dvbe_27]
    set hand [hand_dvbe [card_nf $card] 27]
    list [within_percent $printed $hand 1] [format %.2f [expr {($printed / $hand - 1) * 100}]]
} -match glob -result {1 *}

cleanupTests
