# Studies on the netlist that signs off (the project's extraction, make
# extracted), outside make char. Each result in char/extracted carries the
# SHA-256 of the netlist it ran on.
#   tclsh char/extracted.tcl run [STUDY ...]   runs the studies, writes
#                                              char/extracted/STUDY.tcl
#   tclsh char/extracted.tcl check             every committed result
#                                              against the current netlist
# Studies so far: psrr (the 1 kHz ripple run), noise (the .noise total),
# stability (the loop gain and the pulse at the 18 points and the nominal
# one) and crossings (dc, line, startup and the pulse at the range
# crossings).
# run exits 1 when a study misses its limits (the results are written);
# check exits 1 on a checksum that differs or a result that misses its
# limits, and 2 on a file it cannot read.

set extracted_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $extracted_root char psrr.tcl]
source [file join $extracted_root char noise.tcl]
source [file join $extracted_root char stability.tcl]
source [file join $extracted_root char crossings.tcl]
package require sha256

namespace eval extracted {
    variable root $::extracted_root
    variable netlist [file join $root build vref extracted vref.spice]
    variable folder [file join $root char extracted]
    variable studies {psrr noise stability crossings}
}

proc extracted::checksum {path} {
    if {![file readable $path]} {
        error "no netlist $path (make extracted writes it)"
    }
    return [sha2::sha256 -hex -filename $path]
}

# one study on NETLIST, its figures as a dict
proc extracted::study {name netlist} {
    set work [char::folder extracted_$name]
    file mkdir $work
    switch -- $name {
        psrr {
            return [psrr::measure $netlist $work]
        }
        noise {
            lassign [noise::measure $netlist $work] log total integrated
            return [dict create vrms [format %.5g $total] integral [format %.5g $integrated]]
        }
        stability {
            set found [stability::measure [named_mn2 [char::slurp $netlist]] $work [stability::points]]
            set points {}
            dict for {point figures} $found {
                dict set points $point [stability::round [dict filter $figures key \
                    dc unity margin gain_margin settled overshoot]]
            }
            set misses [stability::misses $found]
            foreach miss $misses {
                puts "extracted: stability miss: $miss"
            }
            return [dict create limit $stability::limit \
                        worst [stability::worst [dict remove $found $stability::nominal]] \
                        points $points misses $misses]
        }
        crossings {
            set copy [char::spill [file join $work vref.spice] [named_mn2 [char::slurp $netlist]]]
            lassign [crossings::measure $copy $work] points misses
            foreach miss $misses {
                puts "extracted: crossings miss: $miss"
            }
            return [dict create points $points misses $misses]
        }
    }
    error "unknown study \"$name\"; the studies are [join $extracted::studies {, }]"
}

# The extraction names its devices by number; the loop-gain study and the
# pulse find MN2 (drain pg, gate a1o, source x) by its schematic name, so a
# copy gives that one instance the name XMN2
proc extracted::named_mn2 {text} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^X\S+ (pg a1o x|x a1o pg) }]
    if {[llength $found] != 1} {
        error "the extraction holds [llength $found] devices with gate a1o between pg and x, not one"
    }
    set index [lindex $found 0]
    lset lines $index [regsub {^X\S+ (x a1o pg|pg a1o x) } [lindex $lines $index] {XMN2 pg a1o x }]
    return [join $lines \n]
}

# the results file, the netlist's checksum first and the points of a
# study one line each
proc extracted::write {name sum figures} {
    char::write_sections $name char/extracted.tcl "make studies, on the netlist that signs off" \
        [dict merge [dict create netlist_sha256 $sum] $figures] {points} extracted
}

# A committed result as a dict; a file that is missing or does not read as
# one dict of that name with a 64-digit checksum is an error
proc extracted::read_result {path name} {
    if {![file readable $path]} {
        error "no result $path"
    }
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval [char::slurp $path]} message]} {
            error "$path does not read: $message"
        }
        if {[catch {$reader eval [list set $name]} value]} {
            error "$path sets no $name"
        }
    } finally {
        interp delete $reader
    }
    if {[catch {dict size $value}] || ![dict exists $value netlist_sha256]
        || ![regexp {^[0-9a-f]{64}$} [dict get $value netlist_sha256]]} {
        error "$path holds no netlist checksum"
    }
    return $value
}

# Each committed result's checksum against SUM. Returns {ok LINES}.
proc extracted::check {folder names sum} {
    if {![llength $names]} {
        error "no study to check"
    }
    set ok 1
    set lines {}
    foreach name $names {
        set path [file join $folder $name.tcl]
        if {[catch {read_result $path $name} result]} {
            lappend lines "FAIL  extracted $name: $result"
            set ok 0
            continue
        }
        set theirs [dict get $result netlist_sha256]
        if {$theirs ne $sum} {
            lappend lines "FAIL  extracted $name ran on $theirs, the netlist that signs off is $sum (make studies runs it again)"
            set ok 0
        } elseif {[dict exists $result misses] && [llength [dict get $result misses]]} {
            lappend lines "FAIL  extracted $name misses its limits: [join [dict get $result misses] {; }]"
            set ok 0
        } else {
            lappend lines "PASS  extracted $name ran on the netlist that signs off ($sum)"
        }
    }
    return [list $ok $lines]
}

proc extracted::main {arguments} {
    variable netlist
    variable folder
    variable studies
    set arguments [lassign $arguments command]
    switch -- $command {
        run {
            set names [expr {[llength $arguments] ? $arguments : $studies}]
            set sum [checksum $netlist]
            file mkdir $folder
            set missed 0
            foreach name $names {
                if {$name ni $studies} {
                    error "unknown study \"$name\"; the studies are [join $studies {, }]"
                }
                set figures [study $name $netlist]
                write $name $sum $figures
                puts "extracted: $name written to [file join $folder $name.tcl]"
                if {[dict exists $figures misses] && [llength [dict get $figures misses]]} {
                    set missed 1
                }
            }
            return $missed
        }
        check {
            if {[catch {checksum $netlist} sum]} {
                puts "FAIL  extracted: $sum"
                return 2
            }
            lassign [check $folder $studies $sum] ok lines
            puts [join $lines \n]
            return [expr {$ok ? 0 : 1}]
        }
    }
    puts stderr "usage: tclsh char/extracted.tcl run \[STUDY ...\] | check"
    return 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {extracted::main $argv} status]} {
        puts "FAIL  extracted: $status"
        exit 2
    }
    exit $status
}
