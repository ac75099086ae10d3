# The kit's KLayout LVS deck on every listed cell, standing in for signoff

package require json

namespace eval kit_lvs {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable workers 3
    variable netgen netgen
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?(meg|[afpnumkgt])?$}
    # Cells that the deck compares with the netlist of their arrays, cell
    # -> netlist: the deck cannot pair the parallel strings of the flat
    # schematic, and signoff's lvs matches the same layout with the flat one.
    variable structured {vref build/vref/spice/vref_structured.spice}
}

proc kit_lvs::slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc kit_lvs::spill {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc kit_lvs::project_path {path} {
    variable root
    return [file join $root $path]
}

# A configuration as {kind name pairs} tables: the root keys, each [table]
# and each entry of an [[array]]. Python's tomllib reads the file, because
# tcllib has no TOML reader.
proc kit_lvs::read_toml {path} {
    set script {
import json, sys, tomllib
with open(sys.argv[1], "rb") as file:
    data = tomllib.load(file)
tables = [["root", "", {k: v for k, v in data.items() if not isinstance(v, (dict, list)) or k == "include"}]]
for key, value in data.items():
    if isinstance(value, dict):
        tables.append(["table", key, value])
    elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
        tables.extend(["array", key, item] for item in value)
print(json.dumps(tables))
}
    if {[catch {exec [python] -c $script $path 2>@1} text]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] \
            "child process exited abnormally"]
        error "$path: [lindex $lines end]"
    }
    return [json::json2dict $text]
}

# The cells of a configuration and its includes: the kit and, for every
# cell, its GDS and netlist paths relative to the project.
proc kit_lvs::read_config {path} {
    set kit ""
    set library {}
    set extra {}
    set pending [list $path]
    set seen {}
    while {[llength $pending]} {
        set pending [lassign $pending file]
        if {$file in $seen} {
            continue
        }
        lappend seen $file
        set full [project_path $file]
        if {![file exists $full]} {
            error "$file: no such configuration"
        }
        foreach table [read_toml $full] {
            lassign $table kind name pairs
            if {$kind eq "root"} {
                if {[dict exists $pairs include]} {
                    lappend pending {*}[dict get $pairs include]
                }
                if {[dict exists $pairs kit]} {
                    if {$kit ne "" && $kit ne [dict get $pairs kit]} {
                        error "$file: kit [dict get $pairs kit] differs from $kit"
                    }
                    set kit [dict get $pairs kit]
                }
            } elseif {$kind eq "table" && $name eq "library"} {
                foreach key [dict keys $pairs] {
                    if {[dict exists $library $key]} {
                        error "$file: \[library\] $key is given twice"
                    }
                }
                set library [dict merge $library $pairs]
            } elseif {$kind eq "array" && $name eq "cell"} {
                if {![dict exists $pairs name]} {
                    error "$file: a \[\[cell\]\] has no name"
                }
                lappend extra $pairs
            }
        }
    }
    if {$kit eq ""} {
        error "$path: no kit is named"
    }

    set names {}
    if {[dict exists $library cells]} {
        set names [dict get $library cells]
    }
    foreach entry $extra {
        if {[dict get $entry name] ni $names} {
            lappend names [dict get $entry name]
        }
    }
    set cells {}
    foreach name $names {
        set values [dict create]
        foreach key {layout schematic} {
            if {[dict exists $library $key]} {
                dict set values $key [dict get $library $key]
            }
        }
        foreach entry $extra {
            if {[dict get $entry name] eq $name} {
                set values [dict merge $values [dict filter $entry key layout schematic]]
            }
        }
        set cell [dict create name $name]
        foreach key {layout schematic} {
            if {![dict exists $values $key]} {
                error "$path: cell $name has no $key"
            }
            set pattern [dict get $values $key]
            # layout = "" is signoff's mark of a block not laid out yet
            if {$pattern eq "" && $key eq "layout"} {
                dict set cell layout ""
                continue
            }
            if {$pattern eq ""} {
                error "$path: cell $name has no $key"
            }
            set file [string map [list \{cell\} $name] $pattern]
            if {[string match {*[$*]*} $file]} {
                error "$path: $key \"$pattern\" of cell $name holds a variable or a wildcard"
            }
            dict set cell $key $file
        }
        lappend cells $cell
    }
    return [dict create kit $kit cells $cells]
}

# The deck reads MOS devices as CDL M elements and the npn as a Q element
# with its fixed emitter. In deep mode it extracts a dummy inside its leaf,
# where the body is a pin of its own, so the dummy is not purged as shorted
# and stays in the copy too.
proc kit_lvs::cdl_text {spice} {
    set lines {}
    set number 0
    foreach line [split $spice \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "line $number: continuation with nothing before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines [list $number $line]
        }
    }

    # subcircuits first, so an instance may come before its definition
    set ports {}
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            if {[llength $words] < 2} {
                error "line $number: .subckt without a name"
            }
            set name [lindex $words 1]
            if {[dict exists $ports $name]} {
                error "line $number: subcircuit $name is defined twice"
            }
            dict set ports $name [llength [lrange $words 2 end]]
        }
    }
    if {![dict size $ports]} {
        error "no .subckt in the netlist"
    }

    set out [list "* kit LVS copy: CDL elements"]
    set current ""
    set ended 0
    foreach entry $lines {
        lassign $entry number line
        if {$ended} {
            error "line $number: text after .end"
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "line $number: .subckt inside $current"
            }
            set current [lindex $words 1]
            set nets [lrange $words 2 end]
            if {[llength [lsort -unique $nets]] != [llength $nets]} {
                error "line $number: a port of $current is named twice"
            }
            set names {}
            lappend out ".SUBCKT [join [lrange $words 1 end]]"
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "line $number: .ends without .subckt"
            }
            if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne $current)} {
                error "line $number: \"$line\" does not close $current"
            }
            lappend out ".ENDS $current"
            set current ""
        } elseif {$first eq ".end" && [llength $words] == 1} {
            set ended 1
        } elseif {[string index $first 0] eq "x"} {
            if {$current eq ""} {
                error "line $number: element outside a .subckt"
            }
            set element [cdl_element $number $words $ports]
            set instance [lindex $words 0]
            if {[dict exists $names $instance]} {
                error "line $number: $instance is named twice in $current"
            }
            dict set names $instance 1
            lappend out $element
        } else {
            error "line $number: unread line \"$line\""
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return "[join $out \n]\n"
}

proc kit_lvs::cdl_element {number words ports} {
    variable mos_models
    variable number_pattern

    set instance [lindex $words 0]
    set first [lsearch -glob [lrange $words 1 end] *=*]
    set first [expr {$first < 0 ? [llength $words] : $first + 1}]
    set model [lindex $words $first-1]
    set nets [lrange $words 1 $first-2]
    if {$first < 3} {
        error "line $number: $instance has no nets or no model"
    }
    set params {}
    foreach word [lrange $words $first end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "line $number: \"$word\" is no parameter of $instance"
        }
        set key [string tolower $key]
        if {[dict exists $params $key]} {
            error "line $number: $instance gives $key twice"
        }
        if {![regexp -nocase $number_pattern $value]} {
            error "line $number: $key=$value of $instance is not a number"
        }
        dict set params $key $value
    }

    set name [string range $instance 1 end]

    if {$model in $mos_models} {
        check_device $number $instance $nets 4 $params {w l} {w l ng m}
        foreach key {ng m} {
            if {[dict exists $params $key] && ![string is integer -strict [dict get $params $key]]} {
                error "line $number: $key of $instance must be a whole number"
            }
        }
        if {![string match -nocase m* $name]} {
            set name M$name
        }
        # the deck merges fingers into one device of the total W and reads no ng
        set line "$name [join $nets] $model W=[dict get $params w] L=[dict get $params l]"
        if {[dict exists $params m]} {
            append line " M=[dict get $params m]"
        }
        return $line
    }

    # The emitter of npn13G2 is fixed. The deck's extractor counts emitters
    # into Nx with m = 1, so Nx is written out rather than folded into m as
    # the kit's symbol does. Only Nx = 1 has been through the deck.
    if {$model eq "npn13G2"} {
        check_device $number $instance $nets 4 $params {} {nx m}
        set emitters 1
        set multiplier 1
        if {[dict exists $params nx]} {
            set emitters [dict get $params nx]
        }
        if {[dict exists $params m]} {
            set multiplier [dict get $params m]
        }
        if {![string is integer -strict $emitters] || ![string is integer -strict $multiplier]} {
            error "line $number: Nx and m of $instance must be whole numbers"
        }
        if {![string match -nocase q* $name]} {
            set name Q$name
        }
        return "$name [join $nets] npn13G2 le=900e-9 we=70.0n Nx=$emitters m=$multiplier"
    }

    if {[dict exists $ports $model]} {
        if {[llength $nets] != [dict get $ports $model]} {
            error "line $number: $instance has [llength $nets] nets, $model has [dict get $ports $model] ports"
        }
        if {[dict size $params]} {
            error "line $number: parameters of subcircuit instance $instance are not read"
        }
        return "$instance [join $nets] $model"
    }

    error "line $number: unknown device $model in $instance"
}

proc kit_lvs::check_device {number instance nets count params required allowed} {
    if {[llength $nets] != $count} {
        error "line $number: $instance has [llength $nets] nets, not $count"
    }
    foreach key $required {
        if {![dict exists $params $key]} {
            error "line $number: $instance has no $key"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $allowed} {
            error "line $number: parameter $key of $instance is not read"
        }
    }
}

proc kit_lvs::write_cdl {spice cdl} {
    if {![file exists $spice]} {
        error "no netlist $spice"
    }
    if {[catch {cdl_text [slurp $spice]} text]} {
        error "$spice: $text"
    }
    spill $cdl $text
}

# What the deck decided, from its own log and report. Returns the outcome
# (match, mismatch or error) and what the deck said, and for a mismatch
# whether the deck compared the top circuit at all.
proc kit_lvs::decide {rundir base cell status} {
    set log [file join $rundir $base.log]
    set report [file join $rundir $base.lvsdb]
    set console [file join $rundir run_lvs.txt]

    if {$status ne "0"} {
        set said ""
        if {[file exists $console]} {
            regexp -line {^ERROR: (.*)$} [slurp $console] -> said
        }
        return [list error "run_lvs.py $status[expr {$said eq "" ? "" : ": $said"}]"]
    }

    # run_lvs.py's own summary says Status PASS when KLayout stopped with an
    # error, so only KLayout's log and the report are read
    if {![file exists $log]} {
        return [list error "no log $log"]
    }
    set text [slurp $log]
    set matches [regexp -all {INFO : Congratulations! Netlists match\.} $text]
    set differs [regexp -all {ERROR : Netlists don't match} $text]
    if {$matches + $differs == 0} {
        return [list error "the log has no verdict"]
    }
    if {$matches + $differs > 1} {
        return [list error "the log has $matches match and $differs mismatch verdicts"]
    }
    if {![regexp {Netlists (match\.|don't match).*LVS Total Run time [0-9.]+ seconds\s*$} $text]} {
        return [list error "the log stops before its closing run time line"]
    }

    if {![file exists $report]} {
        return [list error "no report $report"]
    }
    if {[catch {read_report [slurp $report] $cell} top]} {
        return [list error "report $report: $top"]
    }
    lassign $top found state unmatched messages below

    if {$matches} {
        if {!$found || $state ne "1" || [llength $below]} {
            return [list error "the log says match, the report does not"]
        }
        return [list match "netlists match"]
    }
    if {$found && $state eq "1" && ![llength $below]} {
        return [list error "the log says mismatch, the report says match"]
    }
    set said "Netlists don't match"
    if {!$found} {
        append said ", and no circuit was compared"
    }
    if {$state ne "1"} {
        append said [details $unmatched $messages]
    }
    foreach circuit $below {
        lassign $circuit name unmatched messages
        append said "; in subcircuit $name[details $unmatched $messages]"
    }
    return [list mismatch $said $found]
}

proc kit_lvs::details {unmatched messages} {
    set text ""
    if {[llength $unmatched]} {
        append text " ([join $unmatched {; }])"
    }
    if {[llength $messages]} {
        append text ": [join [lrange $messages 0 2] {; }]"
    }
    return $text
}

# The cross-reference of a .lvsdb report (long form): whether the top cell
# has an entry, its status, counts of unmatched items and messages, and the
# same counts and messages of every circuit below it that did not match.
proc kit_lvs::read_report {text cell} {
    set lines [split [string trimright $text] \n]
    set header 0
    while {[string index [lindex $lines 0] 0] eq "#"} {
        set lines [lassign $lines line]
        if {[string trim $line] eq "#%lvsdb-klayout"} {
            set header 1
        }
    }
    if {!$header} {
        error "no #%lvsdb-klayout header"
    }

    # parentheses must close, outside quoted messages
    set depth 0
    foreach line $lines {
        regsub -all {'(?:[^'\\]|\\.)*'} $line {} bare
        incr depth [expr {[regexp -all {\(} $bare] - [regexp -all {\)} $bare]}]
        if {$depth < 0} {
            error "a parenthesis closes that was never opened"
        }
    }
    if {$depth != 0} {
        error "$depth parentheses are left open, the report is cut short"
    }

    set start [lsearch -exact $lines Z(]
    if {$start < 0} {
        error "no cross-reference section"
    }
    set circuits [dict create]
    set current ""
    foreach line [lrange $lines $start+1 end] {
        if {[regexp {^ X\((\S+) (\S+) (\S+)$} $line -> layout reference status]} {
            set current $layout
            dict set circuits $current [dict create status $status counts {} messages {}]
        } elseif {$current ne ""} {
            if {[regexp {^\s+([NPDX])\((\S+) (\S+) (\S+)\)$} $line -> kind layout reference status]
                    && $status ni {1 W}} {
                set side {paired, not matching}
                if {$reference eq "()"} {
                    set side {layout only}
                } elseif {$layout eq "()"} {
                    set side {schematic only}
                }
                dict update circuits $current entry {
                    dict update entry counts counts {
                        dict incr counts [list $side $kind]
                    }
                }
            } elseif {[regexp {M\(\w B\('((?:[^'\\]|\\.)*)'\)\)} $line -> message]} {
                dict update circuits $current entry {
                    dict lappend entry messages $message
                }
            }
        }
    }

    # the top cell, then every circuit below it that did not match
    set found [dict exists $circuits $cell]
    set state ""
    set unmatched {}
    set messages {}
    if {$found} {
        set state [dict get $circuits $cell status]
        set unmatched [unmatched_items [dict get $circuits $cell counts]]
        set messages [dict get $circuits $cell messages]
    }
    set below {}
    dict for {name entry} $circuits {
        if {$name ne $cell && [dict get $entry status] ne "1"} {
            lappend below [list $name [unmatched_items [dict get $entry counts]] [dict get $entry messages]]
        }
    }
    return [list $found $state $unmatched $messages $below]
}

proc kit_lvs::unmatched_items {counts} {
    set unmatched {}
    foreach side {{layout only} {schematic only} {paired, not matching}} {
        set items {}
        foreach {kind word} {N net P pin D device X subcircuit} {
            if {[dict exists $counts [list $side $kind]]} {
                set count [dict get $counts [list $side $kind]]
                lappend items "$count $word[expr {$count == 1 ? "" : "s"}]"
            }
        }
        if {[llength $items]} {
            lappend unmatched "$side: [join $items {, }]"
        }
    }
    return $unmatched
}

# Rows miss:kit_lvs:CELL of signoff/pending, as cell -> reason
proc kit_lvs::pending_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^miss:kit_lvs:(\S*)\s*(.*)$} $line -> cell reason]} {
            continue
        }
        if {$cell eq "" || [string match {*[*?]*} $cell]} {
            error "signoff/pending: \"miss:kit_lvs:$cell\" must name one cell"
        }
        if {$reason eq ""} {
            error "signoff/pending: miss:kit_lvs:$cell has no reason"
        }
        if {[dict exists $rows $cell]} {
            error "signoff/pending: miss:kit_lvs:$cell is listed twice"
        }
        dict set rows $cell $reason
    }
    return $rows
}

# Only a mismatch that the deck decided can be a listed miss. A deck that
# did not reach a verdict fails whatever the pending list says.
#
# second is the command of the netgen compare, given for every mismatch
# where the deck compared the top circuit. A listed row then stands only
# when netgen matches. It is empty only where the deck compared no circuit
# (ring_odd), and there the row stands on the deck's word.
proc kit_lvs::judge {cell outcome said rows {second {}}} {
    set listed [dict exists $rows $cell]
    switch -- $outcome {
        match {
            if {$listed} {
                return [list $cell fail "the netlists match, but miss:kit_lvs:$cell is still on signoff/pending"]
            }
            return [list $cell pass $said]
        }
        mismatch {
            if {!$listed} {
                return [list $cell fail $said]
            }
            set listing "$said \[listed: [dict get $rows $cell]\]"
            if {$second eq ""} {
                return [list $cell miss $listing]
            }
            lassign [{*}$second] verdict text
            if {$verdict eq "match"} {
                return [list $cell miss "$listing, netgen on the deck's extraction: $text"]
            }
            return [list $cell fail "$listing, but netgen on the deck's extraction does not match ($text)"]
        }
        error {
            if {$listed} {
                append said " (listed as a miss, but the deck reached no verdict)"
            }
            return [list $cell fail $said]
        }
    }
    error "unknown outcome $outcome of $cell"
}

# netgen's report as match or fail
proc kit_lvs::netgen_verdict {path} {
    if {![file exists $path]} {
        return [list fail "no netgen report $path"]
    }
    set text [slurp $path]
    if {[string trim $text] eq ""} {
        return [list fail "the netgen report is empty"]
    }
    set finals [regexp -all -inline -line {^Final result: (.*)$} $text]
    if {![llength $finals]} {
        return [list fail "the netgen report has no final result"]
    }
    if {[llength $finals] > 2} {
        return [list fail "the netgen report has [expr {[llength $finals] / 2}] final results"]
    }
    set final [string trim [lindex $finals 1]]
    if {$final ne "Circuits match uniquely."} {
        return [list fail "netgen: $final"]
    }
    if {[regexp -line {^Property errors were found\.} $text]} {
        return [list fail "netgen: circuits match uniquely, but property errors were found"]
    }
    if {[regexp -line {^Netlists do not match\.} $text]} {
        return [list fail "netgen: a match in the final result, but \"Netlists do not match.\" before it"]
    }
    return [list match "circuits match uniquely"]
}

# netgen on the deck's own extraction against the CDL copy. The deck
# matches symmetric series strings by net names and device order (KLayout
# issue 1921), so a listed mismatch of a compared circuit must pass here too.
proc kit_lvs::netgen_compare {kit rundir base cell} {
    variable netgen
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return [list fail "PDK_ROOT is not set"]
    }
    set setup [file join $::env(PDK_ROOT) $kit libs.tech netgen ${kit}_setup.tcl]
    if {![file exists $setup]} {
        return [list fail "no netgen setup for kit $kit: $setup is missing"]
    }
    set program [auto_execok $netgen]
    if {$program eq ""} {
        return [list fail "no netgen program $netgen"]
    }

    set report [file join $rundir netgen.out]
    set log [file join $rundir netgen.log]
    file delete $report $log
    set layout "[file join $rundir ${base}_extracted.cir] $cell"
    set schematic "[file join $rundir $cell.cdl] $cell"
    if {[catch {exec {*}$program -batch lvs $layout $schematic $setup $report >& $log} message options]} {
        return [list fail "netgen [ended $message $options]"]
    }

    # netgen exits with 0 when it cannot read a cell, and writes no report
    if {![file exists $report] && [file exists $log]} {
        set lines [lsearch -all -inline -not -exact [split [string trim [slurp $log]] \n] ""]
        return [list fail "no netgen report, netgen said \"[lindex $lines end]\""]
    }
    return [netgen_verdict $report]
}

# Rows for cells that no configuration lists
proc kit_lvs::stale_rows {rows cells} {
    set results {}
    foreach cell [lsort [dict keys $rows]] {
        if {$cell ni $cells} {
            lappend results [list $cell fail "miss:kit_lvs:$cell is on signoff/pending, but no configuration lists the cell"]
        }
    }
    return $results
}

proc kit_lvs::deck_script {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set script [file join $::env(PDK_ROOT) $kit libs.tech klayout tech lvs run_lvs.py]
    if {![file exists $script]} {
        error "no LVS deck for kit $kit: $script is missing"
    }
    return $script
}

proc kit_lvs::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# the netlist that the deck compares a cell with: its schematic, or the
# netlist of its arrays for a cell of $structured
proc kit_lvs::deck_netlist {cell schematic} {
    variable structured
    if {[dict exists $structured $cell]} {
        return [dict get $structured $cell]
    }
    return $schematic
}

# Deck runs, at most $workers at once, each in its own folder. A job is a
# dict of cell, script, gds, cdl and rundir; each finished job gets status.
proc kit_lvs::run_jobs {jobs} {
    variable queue $jobs
    variable running 0
    variable finished {}
    variable done 0
    fill
    while {$running > 0} {
        vwait [namespace current]::done
    }
    return $finished
}

proc kit_lvs::fill {} {
    variable workers
    variable queue
    variable running
    while {$running < $workers && [llength $queue]} {
        set queue [lassign $queue job]
        start_job $job
    }
}

proc kit_lvs::start_job {job} {
    variable running
    variable finished
    dict with job {}
    set command [list [python] $script --layout=$gds --netlist=$cdl \
        --topcell=$cell --run_dir=$rundir --run_mode=deep]
    set console [open [file join $rundir run_lvs.txt] w]
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        puts $console $channel
        close $console
        dict set job status "could not start ($channel)"
        lappend finished $job
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list kit_lvs::collect $job $channel $console]
    incr running
}

# how a child process that failed came to its end
proc kit_lvs::ended {message options} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {return "ended with exit code [lindex $code 2]"}
        CHILDKILLED {return "ended on signal [lindex $code 2]"}
    }
    return "ended with an error ($message)"
}

proc kit_lvs::collect {job channel console} {
    variable running
    variable finished
    variable done
    puts -nonewline $console [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status [ended $message $options]
    }
    close $console
    dict set job status $status
    lappend finished $job
    incr running -1
    fill
    incr done
}

# Every cell of the configurations through the deck. Returns a list of
# {name verdict text}, verdict pass, miss, fail, or note for a
# configuration that lists no cell.
proc kit_lvs::check {configs pending out} {
    set rows [pending_rows [slurp [project_path $pending]]]
    set results {}
    set notes {}
    set cells {}
    set jobs {}
    set outcomes {}
    foreach config $configs {
        set description [read_config $config]
        if {![llength [dict get $description cells]]} {
            lappend notes [list $config note "lists no cells, nothing to run"]
            continue
        }
        set deck [catch {deck_script [dict get $description kit]} script]
        foreach cell [dict get $description cells] {
            set name [dict get $cell name]
            if {$name in $cells} {
                error "cell $name is listed twice"
            }
            lappend cells $name
            set rundir [file join [project_path $out] $name]
            if {[dict get $cell layout] eq ""} {
                dict set outcomes $name [list unbuilt "no layout yet"]
                continue
            }
            set gds [project_path [dict get $cell layout]]
            file delete -force $rundir
            file mkdir $rundir
            set cdl [file join $rundir $name.cdl]
            if {[catch {
                if {$deck} {
                    error $script
                }
                if {[file extension $gds] ne ".gds"} {
                    error "the deck reads GDS, not [dict get $cell layout]"
                }
                if {![file exists $gds]} {
                    error "no layout [dict get $cell layout]"
                }
                write_cdl [project_path [deck_netlist $name [dict get $cell schematic]]] $cdl
            } problem]} {
                dict set outcomes $name [list error $problem]
                continue
            }
            lappend jobs [dict create cell $name kit [dict get $description kit] \
                script $script gds $gds cdl $cdl rundir $rundir]
        }
    }
    if {![llength $cells]} {
        error "no configuration lists a cell"
    }

    set seconds {}
    foreach job [run_jobs $jobs] {
        dict with job {}
        # run_lvs.py names its log and report after the GDS, up to the first dot
        set base [lindex [split [file tail $gds] .] 0]
        lassign [decide $rundir $base $cell $status] outcome said compared
        dict set outcomes $cell [list $outcome $said]
        if {$outcome eq "mismatch" && $compared} {
            dict set seconds $cell [list kit_lvs::netgen_compare $kit $rundir $base $cell]
        }
    }
    set unbuilt [regexp -line {^unbuilt:check:kit_lvs\s+\S} [slurp [project_path $pending]]]
    foreach cell $cells {
        lassign [dict get $outcomes $cell] outcome said
        if {$outcome eq "unbuilt"} {
            lappend results [expr {$unbuilt
                ? [list $cell miss "$said \[listed: unbuilt:check:kit_lvs\]"]
                : [list $cell fail "$said, and signoff/pending has no unbuilt:check:kit_lvs row"]}]
            continue
        }
        set second {}
        if {[dict exists $seconds $cell]} {
            set second [dict get $seconds $cell]
        }
        lappend results [judge $cell $outcome $said $rows $second]
    }
    return [concat $results [stale_rows $rows $cells] $notes]
}

proc kit_lvs::line {result} {
    lassign $result name verdict text
    return [format "%-5s kit_lvs %s: %s" [string toupper $verdict] $name $text]
}
