package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests kit_lvs kit_lvs.tcl]
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]

proc netlist {args} {
    return "* test netlist\n[join $args \n]\n"
}

proc cdl_lines {args} {
    lrange [split [string trimright [kit_lvs::cdl_text [netlist {*}$args]]] \n] 1 end
}

# a run folder holding the named log and report as the deck leaves them
proc run_folder {name log report} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    if {$log ne ""} {
        kit_lvs::spill [file join $folder cell.log] $log
    }
    if {$report ne ""} {
        kit_lvs::spill [file join $folder cell.lvsdb] $report
    }
    return $folder
}

proc fixture {name} {
    global fixtures
    kit_lvs::slurp [file join $fixtures $name]
}

proc pending_file {name text} {
    set path [makeFile {} $name]
    kit_lvs::spill $path $text
    return $path
}

# CDL writer

test kit_lvs-cdl-1 {a MOS device becomes an M element with its W and L} -body {
    cdl_lines {.subckt cell D G S VSS} \
        {XM1 D G S VSS sg13_lv_nmos w=1u l=2u ng=1} \
        {.ends cell}
} -result {{.SUBCKT cell D G S VSS} {M1 D G S VSS sg13_lv_nmos W=1u L=2u} {.ENDS cell}}

test kit_lvs-cdl-2 {shorted dummies stay, nMOS and pMOS, because the deck keeps them in deep mode} -body {
    cdl_lines {.subckt cell D G S VDD VSS} \
        {XMD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1} \
        {XM1 D G S VDD sg13_lv_pmos w=1u l=2u ng=1} \
        {XMD2 VDD VDD VDD VDD sg13_lv_pmos w=1u l=2u ng=1} \
        {.ends cell}
} -result {{.SUBCKT cell D G S VDD VSS} {MD1 VSS VSS VSS VSS sg13_lv_nmos W=1u L=2u} {M1 D G S VDD sg13_lv_pmos W=1u L=2u} {MD2 VDD VDD VDD VDD sg13_lv_pmos W=1u L=2u} {.ENDS cell}}

test kit_lvs-cdl-3 {a dummy with its body on another net stays} -body {
    cdl_lines {.subckt cell VDD VSS} \
        {XMD1 VSS VSS VSS VDD sg13_lv_pmos w=1u l=2u} \
        {.ends cell}
} -result {{.SUBCKT cell VDD VSS} {MD1 VSS VSS VSS VDD sg13_lv_pmos W=1u L=2u} {.ENDS cell}}

test kit_lvs-cdl-4 {an npn13G2 becomes a Q element with its fixed emitter} -body {
    cdl_lines {.subckt cell C1 B1 E1 VSS} \
        {XQ1_1 C1 B1 E1 VSS npn13G2 Nx=1} \
        {.ends cell}
} -result {{.SUBCKT cell C1 B1 E1 VSS} {Q1_1 C1 B1 E1 VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1} {.ENDS cell}}

test kit_lvs-cdl-5 {m is carried over, and a name without its letter gets one} -body {
    cdl_lines {.subckt cell A B C VSS} \
        {Xleft A B C VSS sg13_lv_nmos w=2u l=1u m=2} \
        {Xright A B C VSS npn13G2} \
        {.ends cell}
} -result {{.SUBCKT cell A B C VSS} {Mleft A B C VSS sg13_lv_nmos W=2u L=1u M=2} {Qright A B C VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1} {.ENDS cell}}

test kit_lvs-cdl-6 {the netlist of prim::netlist as a whole, continuation lines joined} -body {
    kit_lvs::cdl_text [join {
        {* nmos_unit_ring, written by prim::netlist from its layout description}
        {.subckt nmos_unit_ring D G S VSS}
        {XM1 D G S VSS sg13_lv_nmos}
        {+ w=1u l=2u ng=1}
        {XMD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1}
        {XMD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1}
        {.ends nmos_unit_ring}
    } \n]
} -result {* kit LVS copy: CDL elements
.SUBCKT nmos_unit_ring D G S VSS
M1 D G S VSS sg13_lv_nmos W=1u L=2u
MD1 VSS VSS VSS VSS sg13_lv_nmos W=1u L=2u
MD2 VSS VSS VSS VSS sg13_lv_nmos W=1u L=2u
.ENDS nmos_unit_ring
}

test kit_lvs-cdl-7 {a cell with no device keeps its empty subcircuit} -body {
    cdl_lines {.subckt ring_odd VSS} {.ends ring_odd}
} -result {{.SUBCKT ring_odd VSS} {.ENDS ring_odd}}

test kit_lvs-cdl-8 {an instance of a subcircuit of the same file stays an X line} -body {
    cdl_lines {.subckt top A B} {Xinner A B unit} {.ends top} \
        {.subckt unit P Q} {XM1 P Q P Q sg13_lv_nmos w=1u l=2u} {.ends unit}
} -result {{.SUBCKT top A B} {Xinner A B unit} {.ENDS top} {.SUBCKT unit P Q} {M1 P Q P Q sg13_lv_nmos W=1u L=2u} {.ENDS unit}}

test kit_lvs-cdl-9 {an unknown device is refused} -body {
    cdl_lines {.subckt cell A B VSS} {XR1 A B VSS rppd w=0.5u l=2u} {.ends cell}
} -returnCodes error -result {line 3: unknown device rppd in XR1}

test kit_lvs-cdl-10 {a garbled parameter is refused} -body {
    cdl_lines {.subckt cell D G S VSS} {XM1 D G S VSS sg13_lv_nmos w=1u l=2u=3} {.ends cell}
} -returnCodes error -result {line 3: l=2u=3 of XM1 is not a number}

test kit_lvs-cdl-11 {a word among the parameters is refused} -body {
    cdl_lines {.subckt cell D G S VSS} {XM1 D G S VSS sg13_lv_nmos w=1u 2u} {.ends cell}
} -returnCodes error -result {line 3: "2u" is no parameter of XM1}

test kit_lvs-cdl-12 {a MOS device with three nets is refused} -body {
    cdl_lines {.subckt cell D G S} {XM1 D G S sg13_lv_nmos w=1u l=2u} {.ends cell}
} -returnCodes error -result {line 3: XM1 has 3 nets, not 4}

test kit_lvs-cdl-13 {a MOS device without L is refused} -body {
    cdl_lines {.subckt cell D G S VSS} {XM1 D G S VSS sg13_lv_nmos w=1u} {.ends cell}
} -returnCodes error -result {line 3: XM1 has no l}

test kit_lvs-cdl-14 {a parameter the deck would not see is refused} -body {
    cdl_lines {.subckt cell D G S VSS} {XM1 D G S VSS sg13_lv_nmos w=1u l=2u as=1p} {.ends cell}
} -returnCodes error -result {line 3: parameter as of XM1 is not read}

test kit_lvs-cdl-15 {an npn with a part of an emitter is refused} -body {
    cdl_lines {.subckt cell C B E S} {XQ1 C B E S npn13G2 Nx=1.5} {.ends cell}
} -returnCodes error -result {line 3: Nx and m of XQ1 must be whole numbers}

test kit_lvs-cdl-16 {a line that is no element is refused} -body {
    cdl_lines {.subckt cell A} {M1 A A A A sg13_lv_nmos W=1u L=2u} {.ends cell}
} -returnCodes error -result {line 3: unread line "M1 A A A A sg13_lv_nmos W=1u L=2u"}

test kit_lvs-cdl-17 {an element outside a subcircuit is refused} -body {
    cdl_lines {.subckt cell A} {.ends cell} {XM1 A A A A sg13_lv_nmos w=1u l=2u}
} -returnCodes error -result {line 4: element outside a .subckt}

test kit_lvs-cdl-18 {a subcircuit without .ends is refused} -body {
    cdl_lines {.subckt cell A} {XM1 A A A A sg13_lv_nmos w=1u l=2u}
} -returnCodes error -result {subcircuit cell has no .ends}

test kit_lvs-cdl-19 {.ends of another name is refused} -body {
    cdl_lines {.subckt cell A} {.ends other}
} -returnCodes error -result {line 3: ".ends other" does not close cell}

test kit_lvs-cdl-20 {a netlist without a subcircuit is refused} -body {
    cdl_lines {XM1 A A A A sg13_lv_nmos w=1u l=2u}
} -returnCodes error -result {no .subckt in the netlist}

test kit_lvs-cdl-21 {an instance named twice is refused} -body {
    cdl_lines {.subckt cell D G S VSS} {XM1 D G S VSS sg13_lv_nmos w=1u l=2u} \
        {XM1 S G D VSS sg13_lv_nmos w=1u l=2u} {.ends cell}
} -returnCodes error -result {line 4: XM1 is named twice in cell}

test kit_lvs-cdl-22 {a missing netlist is refused} -body {
    kit_lvs::write_cdl [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] none.cdl]
} -returnCodes error -match glob -result {no netlist */none.spice}

# configuration

test kit_lvs-config-1 {cells of [library] and [[cell]], kit from an include} -body {
    kit_lvs::read_config tests/cases/kit_lvs_config.toml
} -result {kit ihp-sg13g2 cells {{name alpha layout build/gds/alpha.gds schematic build/spice/alpha.spice} {name beta layout build/gds/beta.gds schematic tests/cases/beta.spice} {name gamma layout build/other/gamma.gds schematic build/spice/gamma.spice}}}

test kit_lvs-config-2 {the cells of signoff/prims.toml are those of its [library] list} -body {
    regexp {\ncells\s*=\s*\[([^\]]*)\]} [kit_lvs::slurp [file join $root signoff prims.toml]] -> listed
    set names [lmap name [split $listed ,] {string trim $name " \n\""}]
    set read [lmap cell [dict get [kit_lvs::read_config signoff/prims.toml] cells] {dict get $cell name}]
    expr {$read eq $names && [llength $read] > 0}
} -result 1

test kit_lvs-config-3 {a TOML line that cannot be read is refused with its line} -body {
    set path [makeFile "kit = \"ihp-sg13g2\"\n\n\[library\]\ncells = \[\"a\" \"b\"\]\n" bad.toml]
    kit_lvs::read_config $path
} -returnCodes error -match glob -result {*bad.toml: *line 4*}

test kit_lvs-config-4 {a configuration that names no kit is refused} -body {
    set path [makeFile "\[library\]\ncells = \[\"a\"\]\n" nokitname.toml]
    kit_lvs::read_config $path
} -returnCodes error -match glob -result {*nokitname.toml: no kit is named}

test kit_lvs-config-5 {a missing configuration is refused} -body {
    kit_lvs::read_config tests/cases/none.toml
} -returnCodes error -result {tests/cases/none.toml: no such configuration}

# result of a deck run

test kit_lvs-decide-1 {a matching log and report} -body {
    kit_lvs::decide [run_folder match [fixture kit_lvs_match_log.txt] [fixture kit_lvs_match.lvsdb]] cell nmos_unit_ring 0
} -result {match {netlists match}}

test kit_lvs-decide-2 {a match reported for another top cell is an error} -body {
    kit_lvs::decide [run_folder othertop [fixture kit_lvs_match_log.txt] [fixture kit_lvs_match.lvsdb]] cell pmos_unit_ring 0
} -result {error {the log says match, the report does not}}

test kit_lvs-decide-3 {a mismatch names what did not match} -body {
    kit_lvs::decide [run_folder mismatch [fixture kit_lvs_mismatch_log.txt] [fixture kit_lvs_mismatch.lvsdb]] cell nmos_unit_ring 0
} -result {mismatch {Netlists don't match (schematic only: 1 device; paired, not matching: 1 net)} 1}

test kit_lvs-decide-4 {a mismatch where no circuit was compared} -body {
    kit_lvs::decide [run_folder empty [fixture kit_lvs_empty_log.txt] [fixture kit_lvs_empty.lvsdb]] cell ring_odd 0
} -result {mismatch {Netlists don't match, and no circuit was compared} 0}

test kit_lvs-decide-5 {a missing log is an error} -body {
    kit_lvs::decide [run_folder nolog {} [fixture kit_lvs_match.lvsdb]] cell cell 0
} -match glob -result {error {no log */cell.log}}

test kit_lvs-decide-6 {a missing report is an error} -body {
    kit_lvs::decide [run_folder noreport [fixture kit_lvs_match_log.txt] {}] cell cell 0
} -match glob -result {error {no report */cell.lvsdb}}

test kit_lvs-decide-7 {a log cut before its verdict is an error} -body {
    set log [fixture kit_lvs_match_log.txt]
    set log [string range $log 0 [string first Congratulations $log]-20]
    kit_lvs::decide [run_folder cutlog $log [fixture kit_lvs_match.lvsdb]] cell cell 0
} -result {error {the log has no verdict}}

test kit_lvs-decide-8 {a log cut after its verdict is an error} -body {
    set log [fixture kit_lvs_match_log.txt]
    set log [string range $log 0 [string first "LVS Total Run time" $log]-1]
    kit_lvs::decide [run_folder cutend $log [fixture kit_lvs_match.lvsdb]] cell cell 0
} -result {error {the log stops before its closing run time line}}

test kit_lvs-decide-9 {a log with both verdicts is an error} -body {
    set log [fixture kit_lvs_mismatch_log.txt]
    append log [fixture kit_lvs_match_log.txt]
    kit_lvs::decide [run_folder both $log [fixture kit_lvs_match.lvsdb]] cell cell 0
} -result {error {the log has 1 match and 1 mismatch verdicts}}

test kit_lvs-decide-10 {a report cut short is an error} -body {
    set report [join [lrange [split [fixture kit_lvs_match.lvsdb] \n] 0 end-4] \n]
    kit_lvs::decide [run_folder cutreport [fixture kit_lvs_match_log.txt] $report] cell nmos_unit_ring 0
} -match glob -result {error {report */cell.lvsdb: 3 parentheses are left open, the report is cut short}}

test kit_lvs-decide-11 {a garbled report is an error} -body {
    set report [kit_lvs::slurp [file join $cases kit_lvs_garbled.lvsdb]]
    kit_lvs::decide [run_folder garbled [fixture kit_lvs_match_log.txt] $report] cell nmos_unit_ring 0
} -match glob -result {error {report */cell.lvsdb: a parenthesis closes that was never opened}}

test kit_lvs-decide-12 {a file that is no report is an error} -body {
    kit_lvs::decide [run_folder noheader [fixture kit_lvs_match_log.txt] [fixture kit_lvs_match_log.txt]] cell cell 0
} -match glob -result {error {report */cell.lvsdb: no #%lvsdb-klayout header}}

test kit_lvs-decide-13 {a matching log with a report of no match is an error} -body {
    kit_lvs::decide [run_folder disagree [fixture kit_lvs_match_log.txt] [fixture kit_lvs_mismatch.lvsdb]] cell nmos_unit_ring 0
} -result {error {the log says match, the report does not}}

test kit_lvs-decide-15 {a matched top cell over a subcircuit that did not match is a mismatch naming the subcircuit} -body {
    kit_lvs::decide [run_folder subcircuit [fixture kit_lvs_subcircuit_log.txt] [fixture kit_lvs_subcircuit.lvsdb]] cell pair_3to12_strings_nmos 0
} -result {mismatch {Netlists don't match; in subcircuit nmos_string4 (layout only: 1 net, 1 device; paired, not matching: 2 nets, 1 device): Net $7 is not matching any net from reference netlist; Net G is not matching any net from reference netlist; Net $2 is not matching any net from reference netlist} 1}

test kit_lvs-decide-16 {a log that says match over a report with a subcircuit that did not match is an error} -body {
    kit_lvs::decide [run_folder subcircuit_match [fixture kit_lvs_match_log.txt] [fixture kit_lvs_subcircuit.lvsdb]] cell pair_3to12_strings_nmos 0
} -result {error {the log says match, the report does not}}

test kit_lvs-decide-14 {a deck that ended with an error is an error, whatever its files say} -body {
    set folder [run_folder crashed [fixture kit_lvs_match_log.txt] [fixture kit_lvs_match.lvsdb]]
    kit_lvs::spill [file join $folder run_lvs.txt] "ERROR: RuntimeError: something\n"
    kit_lvs::decide $folder cell cell "ended with exit code 1"
} -result {error {run_lvs.py ended with exit code 1: RuntimeError: something}}

# pending rows

set rows_text {unbuilt:check:other   the other check
miss:*                a self-made test case that fails
miss:kit_lvs:beta     the deck says so
miss:kit_lvs:alpha    tool: the deck is wrong here
}

test kit_lvs-pending-1 {only miss:kit_lvs rows are read, miss:* covers no cell} -body {
    kit_lvs::pending_rows $rows_text
} -result {beta {the deck says so} alpha {tool: the deck is wrong here}}

test kit_lvs-pending-2 {a row without a reason is refused} -body {
    kit_lvs::pending_rows "miss:kit_lvs:alpha\n"
} -returnCodes error -result {signoff/pending: miss:kit_lvs:alpha has no reason}

test kit_lvs-pending-3 {a row listed twice is refused} -body {
    kit_lvs::pending_rows "miss:kit_lvs:alpha one\nmiss:kit_lvs:alpha two\n"
} -returnCodes error -result {signoff/pending: miss:kit_lvs:alpha is listed twice}

test kit_lvs-pending-4 {a row with a wildcard is refused} -body {
    kit_lvs::pending_rows "miss:kit_lvs:* every cell\n"
} -returnCodes error -result {signoff/pending: "miss:kit_lvs:*" must name one cell}

test kit_lvs-pending-5 {failing cell with a row is a listed miss} -body {
    kit_lvs::judge beta mismatch "Netlists don't match" [kit_lvs::pending_rows $rows_text]
} -result {beta miss {Netlists don't match [listed: the deck says so]}}

test kit_lvs-pending-6 {failing cell without a row fails} -body {
    kit_lvs::judge gamma mismatch "Netlists don't match" [kit_lvs::pending_rows $rows_text]
} -result {gamma fail {Netlists don't match}}

test kit_lvs-pending-7 {passing cell with a row fails} -body {
    kit_lvs::judge alpha match "netlists match" [kit_lvs::pending_rows $rows_text]
} -result {alpha fail {the netlists match, but miss:kit_lvs:alpha is still on signoff/pending}}

test kit_lvs-pending-8 {passing cell without a row passes} -body {
    kit_lvs::judge gamma match "netlists match" [kit_lvs::pending_rows $rows_text]
} -result {gamma pass {netlists match}}

test kit_lvs-pending-9 {a deck with no verdict fails even with a row} -body {
    kit_lvs::judge beta error "no report" [kit_lvs::pending_rows $rows_text]
} -result {beta fail {no report (listed as a miss, but the deck reached no verdict)}}

test kit_lvs-pending-10 {verdicts do not depend on the order of rows or cells} -body {
    set outcomes {alpha {match {netlists match}} beta {mismatch {Netlists don't match}}}
    set forward [kit_lvs::pending_rows $rows_text]
    set backward [kit_lvs::pending_rows [join [lreverse [split $rows_text \n]] \n]]
    set verdicts {}
    foreach rows [list $forward $backward] {
        foreach cells {{alpha beta} {beta alpha}} {
            set judged {}
            foreach cell $cells {
                dict set judged $cell [lindex [kit_lvs::judge $cell {*}[dict get $outcomes $cell] $rows] 1]
            }
            lappend verdicts [dict get $judged alpha] [dict get $judged beta]
        }
    }
    lsort -unique $verdicts
} -result {fail miss}

test kit_lvs-pending-11 {a row for a cell that was not run fails} -body {
    kit_lvs::stale_rows [kit_lvs::pending_rows $rows_text] {alpha gamma}
} -result {{beta fail {miss:kit_lvs:beta is on signoff/pending, but no configuration lists the cell}}}

# netgen on the deck's extraction

proc netgen_report {name text} {
    set path [makeFile {} $name]
    kit_lvs::spill $path $text
    return $path
}

# a cell of two strings of two units, as the deck extracts it
set chain_extracted {* Extracted by KLayout with SG13G2 LVS runset
.SUBCKT chain VSS S D G
M$1 D G \$5 VSS sg13_lv_nmos L=2u W=1u AS=0.4p AD=0.2p PS=2.8u PD=1.4u rfmode=0
M$2 \$5 G S VSS sg13_lv_nmos L=2u W=1u AS=0.2p AD=0.4p PS=1.4u PD=2.8u rfmode=0
M$3 S G \$6 VSS sg13_lv_nmos L=2u W=1u AS=0.4p AD=0.2p PS=2.8u PD=1.4u rfmode=0
M$4 \$6 G D VSS sg13_lv_nmos L=2u W=1u AS=0.2p AD=0.4p PS=1.4u PD=2.8u rfmode=0
.ENDS chain
}

proc chain_folder {name extracted args} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    kit_lvs::spill [file join $folder chain_extracted.cir] $extracted
    kit_lvs::spill [file join $folder chain.cdl] [kit_lvs::cdl_text [netlist {.subckt chain D G S VSS} {*}$args {.ends chain}]]
    return $folder
}

test kit_lvs-netgen-1 {a unique match} -body {
    kit_lvs::netgen_verdict [file join $fixtures kit_lvs_netgen_match.txt]
} -result {match {circuits match uniquely}}

test kit_lvs-netgen-2 {a unique match with property errors fails} -body {
    kit_lvs::netgen_verdict [file join $fixtures kit_lvs_netgen_property.txt]
} -result {fail {netgen: circuits match uniquely, but property errors were found}}

test kit_lvs-netgen-3 {a top cell that failed pin matching fails} -body {
    kit_lvs::netgen_verdict [file join $fixtures kit_lvs_netgen_pins.txt]
} -result {fail {netgen: Top level cell failed pin matching.}}

test kit_lvs-netgen-4 {a report without its final result fails} -body {
    set text [fixture kit_lvs_netgen_match.txt]
    kit_lvs::netgen_verdict [netgen_report cut.out [string range $text 0 [string first "Final result" $text]-1]]
} -result {fail {the netgen report has no final result}}

test kit_lvs-netgen-5 {an empty report fails} -body {
    kit_lvs::netgen_verdict [netgen_report empty.out ""]
} -result {fail {the netgen report is empty}}

test kit_lvs-netgen-6 {a missing report fails} -body {
    kit_lvs::netgen_verdict [file join [temporaryDirectory] none.out]
} -match glob -result {fail {no netgen report */none.out}}

test kit_lvs-netgen-7 {netgen matches two strings of two against their CDL copy} -body {
    set folder [chain_folder chain_match $chain_extracted \
        {XMA_1 D G a_1 VSS sg13_lv_nmos w=1u l=2u} {XMA_2 a_1 G S VSS sg13_lv_nmos w=1u l=2u} \
        {XMB_1 D G b_1 VSS sg13_lv_nmos w=1u l=2u} {XMB_2 b_1 G S VSS sg13_lv_nmos w=1u l=2u}]
    kit_lvs::netgen_compare ihp-sg13g2 $folder chain chain
} -result {match {circuits match uniquely}}

test kit_lvs-netgen-8 {netgen fails the strings with one unit moved to another net} -body {
    set folder [chain_folder chain_moved $chain_extracted \
        {XMA_1 D G a_1 VSS sg13_lv_nmos w=1u l=2u} {XMA_2 a_1 G S VSS sg13_lv_nmos w=1u l=2u} \
        {XMB_1 D G b_1 VSS sg13_lv_nmos w=1u l=2u} {XMB_2 b_1 G D VSS sg13_lv_nmos w=1u l=2u}]
    kit_lvs::netgen_compare ihp-sg13g2 $folder chain chain
} -result {fail {netgen: Top level cell failed pin matching.}}

test kit_lvs-netgen-9 {an extraction without the cell fails with what netgen said} -body {
    set folder [chain_folder chain_empty "* Extracted by KLayout with SG13G2 LVS runset\n" \
        {XMA_1 D G S VSS sg13_lv_nmos w=1u l=2u}]
    kit_lvs::netgen_compare ihp-sg13g2 $folder chain chain
} -match glob -result {fail {no netgen report, netgen said "Cannot find cell chain in file */chain_extracted.cir"}}

test kit_lvs-netgen-10 {a kit without a netgen setup, or no netgen, fails} -setup {
    set saved $kit_lvs::netgen
} -body {
    set folder [chain_folder chain_setup $chain_extracted {XMA_1 D G S VSS sg13_lv_nmos w=1u l=2u}]
    set results [list [kit_lvs::netgen_compare nokit $folder chain chain]]
    set kit_lvs::netgen [file join [temporaryDirectory] no_netgen]
    lappend results [kit_lvs::netgen_compare ihp-sg13g2 $folder chain chain]
} -cleanup {
    set kit_lvs::netgen $saved
} -match glob -result {{fail {no netgen setup for kit nokit: */nokit/libs.tech/netgen/nokit_setup.tcl is missing}} {fail {no netgen program */no_netgen}}}

# second compare of a listed mismatch

set second_rows [kit_lvs::pending_rows {miss:kit_lvs:strings  tool: ambiguous strings
miss:kit_lvs:ring_odd  tool: no circuit
}]
set second_runs 0

proc second {verdict text} {
    incr ::second_runs
    list $verdict $text
}

test kit_lvs-second-1 {a listed mismatch that netgen matches is a miss} -body {
    kit_lvs::judge strings mismatch "Netlists don't match" $second_rows {second match {circuits match uniquely}}
} -result {strings miss {Netlists don't match [listed: tool: ambiguous strings], netgen on the deck's extraction: circuits match uniquely}}

test kit_lvs-second-2 {a listed mismatch that netgen does not match fails} -body {
    kit_lvs::judge strings mismatch "Netlists don't match" $second_rows {second fail {netgen: Netlists do not match.}}
} -result {strings fail {Netlists don't match [listed: tool: ambiguous strings], but netgen on the deck's extraction does not match (netgen: Netlists do not match.)}}

test kit_lvs-second-3 {an unlisted mismatch fails without netgen} -body {
    set ::second_runs 0
    list [kit_lvs::judge other mismatch "Netlists don't match" $second_rows {second match {circuits match uniquely}}] $::second_runs
} -result {{other fail {Netlists don't match}} 0}

test kit_lvs-second-4 {a listed mismatch where no circuit was compared stays a miss} -body {
    kit_lvs::judge ring_odd mismatch "Netlists don't match, and no circuit was compared" $second_rows
} -result {ring_odd miss {Netlists don't match, and no circuit was compared [listed: tool: no circuit]}}

# deck runs

test kit_lvs-deck-1 {a kit without the deck fails, listed or not} -body {
    set out [makeDirectory kit_lvs_nokit]
    set results {}
    foreach text [list "" "miss:kit_lvs:nmos_unit_ring the deck is missing\n"] {
        lappend results {*}[kit_lvs::check tests/cases/kit_lvs_nokit.toml [pending_file nokit.pending $text] $out]
    }
    set results
} -match glob -result {{nmos_unit_ring fail {no LVS deck for kit nokit: */nokit/libs.tech/klayout/tech/lvs/run_lvs.py is missing}} {nmos_unit_ring fail {no LVS deck for kit nokit: * is missing (listed as a miss, but the deck reached no verdict)}}}

test kit_lvs-deck-2 {a Python that cannot start fails the whole check} -setup {
    set saved [array get ::env PYTHON_EXE]
    set ::env(PYTHON_EXE) [file join [temporaryDirectory] no_python]
} -body {
    set path [makeFile "kit = \"ihp-sg13g2\"\n\[library\]\ncells = \[\"nmos_unit_ring\"\]\nlayout = \"build/gds/{cell}.gds\"\nschematic = \"build/spice/{cell}.spice\"\n" one.toml]
    kit_lvs::check [list $path] [pending_file none.pending ""] [makeDirectory kit_lvs_nopython]
} -cleanup {
    unset ::env(PYTHON_EXE)
    array set ::env $saved
} -returnCodes error -match glob -result {*one.toml: couldn't execute "*no_python": no such file or directory}

test kit_lvs-deck-3 {the kit deck on a match, a wider device and a missing top cell} -body {
    set out [makeDirectory kit_lvs_deck]
    kit_lvs::check tests/cases/kit_lvs_deck.toml [pending_file deck.pending ""] $out
} -match glob -result {{nmos_unit_ring pass {netlists match}} {pmos_unit_ring fail {Netlists don't match (*device*): Net * is not matching any net from reference netlist*}} {nmos_four_ring fail {run_lvs.py ended with exit code 1: *nmos_four_ring not found in input layout*}}}

test kit_lvs-deck-4 {a configuration without cells is a note} -body {
    set path [makeFile "kit = \"ihp-sg13g2\"\n" nocells.toml]
    set results [kit_lvs::check [list $path tests/cases/kit_lvs_nokit.toml] \
        [pending_file none.pending ""] [makeDirectory kit_lvs_nocells]]
    lmap result $results {lrange $result 1 end}
} -match glob -result {{fail {no LVS deck for kit nokit: * is missing}} {note {lists no cells, nothing to run}}}

test kit_lvs-deck-5 {no cell in any configuration is refused} -body {
    set path [makeFile "kit = \"ihp-sg13g2\"\n" nocells.toml]
    kit_lvs::check [list $path] [pending_file none.pending ""] [makeDirectory kit_lvs_nocells]
} -returnCodes error -result {no configuration lists a cell}

test kit_lvs-deck-6 {a block with layout = "" is open: a miss under unbuilt:check:kit_lvs, else a fail} -body {
    set path [makeFile "kit = \"ihp-sg13g2\"\n\[library\]\ncells = \[\"vref\"\]\nlayout = \"\"\nschematic = \"build/spice/{cell}.spice\"\n" unlaid.toml]
    set out [makeDirectory kit_lvs_unlaid]
    list [kit_lvs::check [list $path] [pending_file unlaid.pending "unbuilt:check:kit_lvs the reference has no layout\n"] $out] \
        [kit_lvs::check [list $path] [pending_file none.pending ""] $out]
} -result {{{vref miss {no layout yet [listed: unbuilt:check:kit_lvs]}}} {{vref fail {no layout yet, and signoff/pending has no unbuilt:check:kit_lvs row}}}}

test kit_lvs-deck-7 {a cell with no layout key at all is refused} -body {
    set path [makeFile "kit = \"ihp-sg13g2\"\n\[library\]\ncells = \[\"vref\"\]\nschematic = \"build/spice/{cell}.spice\"\n" nolayout.toml]
    kit_lvs::read_config $path
} -returnCodes error -match glob -result {*nolayout.toml: cell vref has no layout}

test kit_lvs-deck-8 {netgen takes a listed mismatch with a compared circuit, not ring_odd} -body {
    set wide [makeFile [join {
        {* nmos_unit_ring at twice the drawn width}
        {.subckt nmos_unit_ring D G S VSS}
        {XM1 D G S VSS sg13_lv_nmos w=2u l=2u ng=1}
        {XMD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1}
        {XMD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1}
        {.ends nmos_unit_ring}
    } \n] wide_nmos.spice]
    set path [makeFile [join [list {kit = "ihp-sg13g2"} {[library]} \
        {cells = ["nmos_unit_ring", "ring_odd"]} \
        {layout = "build/gds/{cell}.gds"} {schematic = "build/spice/{cell}.spice"} \
        {[[cell]]} {name = "nmos_unit_ring"} "schematic = \"$wide\""] \n] second.toml]
    set pending [pending_file second.pending [join {
        {miss:kit_lvs:nmos_unit_ring  tool: said to be the deck's fault}
        {miss:kit_lvs:ring_odd        tool: no circuit}
    } \n]]
    set out [makeDirectory kit_lvs_second]
    list [kit_lvs::check [list $path] $pending $out] [file exists [file join $out ring_odd netgen.log]]
} -match glob -result {{{nmos_unit_ring fail {Netlists don't match (*\[listed: tool: said to be the deck's fault\], but netgen on the deck's extraction does not match (netgen: circuits match uniquely, but property errors were found)}} {ring_odd miss {Netlists don't match, and no circuit was compared \[listed: tool: no circuit\]}}} 0}

# strings compared by hierarchy: a wrong netlist must still fail, listed or not

proc line_changes {ours theirs} {
    set ours [lrange [split [string trim $ours] \n] 1 end]
    set theirs [lrange [split [string trim $theirs] \n] 1 end]
    list [lmap line $ours {if {$line in $theirs} continue; set line}] \
        [lmap line $theirs {if {$line in $ours} continue; set line}]
}

test kit_lvs-strings-1 {the string cases are the built netlist but for their faulty lines} -body {
    set built [kit_lvs::slurp build/spice/pair_3to12_strings_nmos.spice]
    list [line_changes $built [kit_lvs::slurp tests/cases/kit_lvs_strings_gate.spice]] \
        [line_changes $built [kit_lvs::slurp tests/cases/kit_lvs_strings_short.spice]]
} -result {{{{XA_2 DA G SA VSS nmos_string4}} {{XA_2 DA DA SA VSS nmos_string4}}} {{{XM3 n2 G n3 B sg13_lv_nmos w=1u l=2u ng=1} {XM4 n3 G S B sg13_lv_nmos w=1u l=2u ng=1}} {{XM3 n2 G S B sg13_lv_nmos w=1u l=2u ng=1}}}}

test kit_lvs-strings-2 {a string instance with its gate on another net is a mismatch, and a row does not cover it} -body {
    set out [makeDirectory kit_lvs_strings_gate]
    set row "miss:kit_lvs:pair_3to12_strings_nmos  tool: said to be the deck's fault\n"
    list [kit_lvs::check tests/cases/kit_lvs_strings_gate.toml [pending_file gate.pending ""] $out] \
        [kit_lvs::check tests/cases/kit_lvs_strings_gate.toml [pending_file gate_row.pending $row] $out]
} -match glob -result {{{pair_3to12_strings_nmos fail {Netlists don't match (*)*}}} {{pair_3to12_strings_nmos fail {Netlists don't match * but netgen on the deck's extraction does not match (netgen: *)}}}}

test kit_lvs-strings-3 {a string subcircuit of 3 units against a string of 4 drawn is a mismatch, and a row does not cover it} -body {
    set out [makeDirectory kit_lvs_strings_short]
    set row "miss:kit_lvs:pair_3to12_strings_nmos  tool: said to be the deck's fault\n"
    list [kit_lvs::check tests/cases/kit_lvs_strings_short.toml [pending_file short.pending ""] $out] \
        [kit_lvs::check tests/cases/kit_lvs_strings_short.toml [pending_file short_row.pending $row] $out]
} -match glob -result {{{pair_3to12_strings_nmos fail {Netlists don't match; in subcircuit nmos_string4 (*)*}}} {{pair_3to12_strings_nmos fail {Netlists don't match; in subcircuit nmos_string4 * but netgen on the deck's extraction does not match (netgen: *)}}}}

test kit_lvs-strings-4 {the deck extracts the string instances as subcircuits of their cells} -body {
    set out [makeDirectory kit_lvs_strings_built]
    set path [makeFile [join {{kit = "ihp-sg13g2"} {[library]}
        {cells = ["pair_3to12_strings_nmos", "mirror_1to2_strings_nmos"]}
        {layout = "build/gds/{cell}.gds"} {schematic = "build/spice/{cell}.spice"}} \n] strings.toml]
    set results [kit_lvs::check [list $path] [pending_file none.pending ""] $out]
    set instances {}
    foreach cell {pair_3to12_strings_nmos mirror_1to2_strings_nmos} {
        set text [kit_lvs::slurp [file join $out $cell ${cell}_extracted.cir]]
        lappend instances [lsort [lmap {- model} [regexp -all -inline -line {^X\S+ .* (\S+)$} $text] {set model}]]
    }
    list $results [lmap list $instances {lsort -unique $list}] [lmap list $instances {llength $list}]
} -result {{{pair_3to12_strings_nmos pass {netlists match}} {mirror_1to2_strings_nmos pass {netlists match}}} {{nmos_string4 nmos_strings_4_4} nmos_string16} {9 6}}

test kit_lvs-line-1 {one printed line for each verdict} -body {
    lmap result {{a pass {netlists match}} {b miss {x [listed: y]}} {c fail z}} {kit_lvs::line $result}
} -result {{PASS  kit_lvs a: netlists match} {MISS  kit_lvs b: x [listed: y]} {FAIL  kit_lvs c: z}}

# the top cell vref: the deck compares it with the netlist of its arrays

test kit_lvs-structured-1 {vref goes to the deck with the netlist of its arrays, any other cell with its schematic} -body {
    list [kit_lvs::deck_netlist vref build/spice/vref.spice] \
         [kit_lvs::deck_netlist vref_s1 build/vref/spice/vref_s1.spice]
} -result {build/vref/spice/vref_structured.spice build/vref/spice/vref_s1.spice}

test kit_lvs-structured-2 {the built vref matches in the deck, and fails with a and x swapped at A1's inputs} -body {
    set pending [pending_file pending_vref.txt ""]
    set good [lsearch -index 0 -inline [kit_lvs::check [list tests/cases/kit_lvs_vref.toml] $pending build/kit_lvs_test] vref]
    # the same netlist with A1's input pair fed the other way round
    set text [kit_lvs::slurp [file join $root build vref spice vref_structured.spice]]
    set swapped [makeFile {} vref_swapped.spice]
    if {![regsub -line {^(Xvref_a1_input \S+ \S+ \S+) (a1o) (\S+ \S+) (x) } $text {\1 \4 \3 \2 } text]} {
        error "no Xvref_a1_input line to swap"
    }
    kit_lvs::spill $swapped $text
    set saved $kit_lvs::structured
    set kit_lvs::structured [list vref $swapped]
    set bad [lsearch -index 0 -inline [kit_lvs::check [list tests/cases/kit_lvs_vref.toml] $pending build/kit_lvs_test] vref]
    set kit_lvs::structured $saved
    list [lindex $good 1] [lindex $bad 1] [string match "*Netlists don't match*" [lindex $bad 2]]
} -cleanup {
    file delete -force [file join $root build kit_lvs_test]
} -result {pass fail 1}

cleanupTests
