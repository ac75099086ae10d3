# make test: tcltest suites, make char, then each sign-off run, the kit LVS
# deck and the pending list. Prints "N passed, N failed" last and exits
# non-zero on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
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

# make char must run and reproduce the committed char/results exactly
set status [catch {exec make --no-print-directory char 2>@1} char_log]
puts $char_log
set changed ""
if {!$status} {
    set status [catch {exec git status --porcelain -- char/results} changed]
}
if {$status} {
    puts "FAIL  make char did not finish"
    incr failed
} elseif {[string trim $changed] ne ""} {
    puts "FAIL  make char changed the committed results:\n$changed"
    incr failed
} else {
    puts "PASS  make char reproduces char/results"
    incr passed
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
set file [open signoff/pending]
puts -nonewline [read $file]
close $file

if {$misses} {
    puts "$misses listed misses of the kit LVS deck (miss: rows above), not counted"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
