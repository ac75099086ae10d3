# make test: tcltest suites, make char, then each sign-off run, the kit LVS
# deck and the pending list. Prints "N passed, N failed" last and exits
# non-zero on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set file [open signoff/pending]
set pending [read $file]
close $file
set passed 0
set failed 0

# tcltest counts every test case
catch {exec tclsh tests/all.tcl 2>@1} suites
puts $suites
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $suites - total ok skipped bad]} {
    puts "tcltest printed no totals"
    incr failed
} elseif {$total == 0 || $skipped != 0} {
    puts "tcltest ran $total tests and skipped $skipped"
    incr failed
} elseif {[string match "*Test files exiting with errors*" $suites]} {
    incr passed $ok
    incr failed [expr {$bad + 1}]
} else {
    incr passed $ok
    incr failed $bad
}

# a failing case listed as miss:test:NAME is printed, not counted; a
# listed case that passes fails
set failing [lsort -unique [regexp -all -inline -line {^==== \S+ FAILED$} $suites]]
set failing [lmap line $failing {lindex $line 1}]
foreach {line name} [regexp -all -inline -line {^miss:test:(\S+)\s+\S.*$} $pending] {
    if {$name in $failing} {
        puts "MISS  $name (listed as miss:test:$name)"
        incr failed -1
    } else {
        puts "FAIL  $name passes, but miss:test:$name is still on signoff/pending"
        incr failed
    }
}

# TARGET must run and leave the committed PATH as it is
proc reproduces {target path} {
    set status [catch {exec make --no-print-directory $target 2>@1} log]
    puts $log
    set changed ""
    if {!$status} {
        set status [catch {exec git status --porcelain -- $path} changed]
    }
    if {$status} {
        puts "FAIL  make $target did not finish"
        return 0
    }
    if {[string trim $changed] ne ""} {
        puts "FAIL  make $target changed $path:\n$changed"
        return 0
    }
    puts "PASS  make $target reproduces $path"
    return 1
}

foreach {target path} {char char/results sizes vref/sizes.tcl} {
    if {[reproduces $target $path]} {
        incr passed
    } else {
        incr failed
    }
}

# each sign-off run counts once: PASS and OPEN pass, FAIL and ERROR fail
foreach config $argv {
    set name [file rootname [file tail $config]]
    set log [file join build signoff-$name.txt]
    file delete $log
    catch {exec signoff run $config >& $log}
    if {![file exists $log]} {
        puts "signoff run $config wrote nothing"
        incr failed
        continue
    }
    set file [open $log]
    set text [string trimright [read $file]]
    close $file
    puts $text
    set verdict [lindex [split $text \n] end]
    if {[regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]} {
        incr passed
    } else {
        incr failed
    }
}

# Each PASS or FAIL line of a command's OUTPUT counts once; no such line,
# or a non-zero exit STATUS with no FAIL line, is one failure more
proc tally {status output} {
    global passed failed
    set lines [regexp -all -inline -line {^(?:PASS|FAIL)  .*$} $output]
    if {![llength $lines] || ($status && ![regexp -line {^FAIL  } $output])} {
        incr failed
    }
    foreach line $lines {
        if {[string match "PASS*" $line]} {
            incr passed
        } else {
            incr failed
        }
    }
}

# the geometry checks that the floorplan names for each array of the
# reference, on the drawn arrays; each check counts once
if {"signoff/vref.toml" in $argv} {
    set status [catch {exec tclsh vref/floorplan.tcl checks 2>@1} checks]
    puts "\ngeometry checks of the reference's arrays:\n$checks"
    tally $status $checks
}

# studies on the extraction: each committed result against the checksum
# of the netlist that signs off; each counts once
if {"signoff/vref.toml" in $argv} {
    set status [catch {exec tclsh char/extracted.tcl check 2>@1} studies]
    puts "\nstudies on the extraction:\n$studies"
    tally $status $studies
}

# area of every primitive instance and every array of the reference from
# its description against the run's figures; each counts once
foreach {config list_file} {signoff/prims.toml prims/instances.tcl signoff/vref.toml vref/arrays.tcl} {
    if {$config ni $argv} {
        continue
    }
    set name [file rootname [file tail $config]]
    set status [catch {exec tclsh prims/areas.tcl build/signoff/$name/report.json $list_file 2>@1} areas]
    puts "\nareas of $list_file against the $name sign-off run:\n$areas"
    tally $status $areas
}

# second numbers of the sizing against the vref run; each comparison
# counts once, and a failing one listed as miss:second:NAME is printed only
if {"signoff/vref.toml" in $argv} {
    catch {exec tclsh vref/second.tcl 2>@1} second
    puts "\nsizing against the sign-off run:\n$second"
    set lines [regexp -all -inline -line {^(?:PASS|FAIL)  .*$} $second]
    if {![llength $lines]} {
        incr failed
    }
    foreach line $lines {
        set listed [expr {[regexp {^\S+  second:(\w+)} $line -> name]
                          && [regexp -line "^miss:second:$name\\s+\\S" $pending]}]
        if {[string match "PASS*" $line] && !$listed} {
            incr passed
        } elseif {[string match "PASS*" $line]} {
            puts "FAIL  second:$name passes, but miss:second:$name is still on signoff/pending"
            incr failed
        } elseif {$listed} {
            puts "MISS  second:$name (listed as miss:second:$name)"
        } else {
            incr failed
        }
    }
}

# kick of the schematic's line-regulation loop: a listed miss is printed, not counted
set status [catch {exec tclsh vref/kick.tcl 2>@1} kick_log]
set code [expr {$status ? [lindex $::errorCode 2] : 0}]
set kick_listed [regexp -line {^miss:vref:kick\s+\S} $pending]
puts "\n$kick_log"
if {$code == 0 && !$kick_listed} {
    puts "PASS  kick"
    incr passed
} elseif {$code == 1 && $kick_listed} {
    puts "MISS  kick (listed as miss:vref:kick)"
} elseif {$code == 0} {
    puts "FAIL  kick settles, but miss:vref:kick is still on signoff/pending"
    incr failed
} else {
    puts "FAIL  kick"
    incr failed
}

# kit LVS deck: each cell counts once; a listed miss is printed, not counted
source tests/kit_lvs/kit_lvs.tcl
set misses 0
puts "\nkit LVS deck, logs in build/kit_lvs:"
if {[catch {kit_lvs::check $argv signoff/pending build/kit_lvs} results]} {
    puts "FAIL  kit_lvs: $results"
    incr failed
} else {
    foreach result $results {
        puts [kit_lvs::line $result]
        switch -- [lindex $result 1] {
            pass {incr passed}
            miss {incr misses}
            note {}
            default {incr failed}
        }
    }
}

puts "\nsignoff/pending:"
puts -nonewline $pending

if {$misses} {
    puts "$misses listed misses of the kit LVS deck (miss: rows above), not counted"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
