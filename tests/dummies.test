package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prim geometry.tcl]
set cases [file join $root tests cases]
set built [file join $root build mag]
set scratch [makeDirectory dummies_scratch]

# every MOS instance that make layout writes
set mos_cells {
    nmos_unit_ring pmos_unit_ring nmos_four_ring
    pair_abba_nmos pair_abba_pmos pair_2d_nmos pair_1to16_nmos pair_1to4_nmos
    mirror_1to4_nmos mirror_legs_pmos stack_16_nmos stack_64_nmos
    pair_3to12_strings_nmos pair_96to3_centre_nmos mirror_1to2_strings_nmos stack_48_narrow_pmos
    legs_pg_pmos
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spill {name text} {
    global scratch
    set path [file join $scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

proc built {cell} {
    global built
    return [slurp [file join $built $cell.mag]]
}

proc case {name} {
    global cases
    return [slurp [file join $cases $name]]
}

# the dummy check as the command line runs it: exit code and output,
# without the line exec adds on a nonzero exit
proc dummies_cli {path} {
    global root
    set status [catch {exec tclsh [file join $root prim geometry.tcl] dummies $path 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# the use block of one instance, and the text without it
proc use_block {text instance} {
    if {![regexp "use \[a-z_]+ +${instance}(\[ \t]\[^\n]*)?\n(\[^u<]\[^\n]*\n)*" $text block]} {
        error "no use of $instance"
    }
    return $block
}

proc without_use {text instance} {
    set block [use_block $text $instance]
    set first [string first $block $text]
    return [string replace $text $first [expr {$first + [string length $block] - 1}]]
}

# a use block put before the first use (first) or after the last (last)
proc placed {text block where} {
    set lines [split $text \n]
    set uses [lsearch -all -regexp $lines {^use }]
    if {$where eq "first"} {
        set at [lindex $uses 0]
    } else {
        set at [lsearch -start [expr {[lindex $uses end] + 1}] -regexp $lines {^(use |<<)}]
    }
    return [join [linsert $lines $at {*}[split [string trimright $block \n] \n]] \n]
}

# one instance's use block moved to the first or last place
proc reordered {text instance where} {
    return [placed [without_use $text $instance] [use_block $text $instance] $where]
}

# move one instance by dx dy file units
proc moved {text instance dx dy} {
    set lines [split $text \n]
    set at [lsearch -regexp $lines "^use \[a-z_]+ +$instance\\M"]
    if {$at < 0} {
        error "no use of $instance"
    }
    set index [lsearch -start $at $lines "transform *"]
    lassign [lrange [lindex $lines $index] 1 end] a b c d e f
    lset lines $index "transform $a $b [expr {$c + $dx}] $d $e [expr {$f + $dy}]"
    return [join $lines \n]
}

proc new_use {cell instance x y box} {
    return "use $cell  $instance\ntimestamp 0\ntransform 1 0 $x 0 1 $y\nbox $box\n"
}

test dummies-pass-1 {every generated MOS instance passes} -body {
    set missed {}
    foreach cell $mos_cells {
        lassign [dummies_cli [file join $built $cell.mag]] code output
        if {$code != 0} {
            lappend missed $cell $code $output
        }
    }
    set missed
} -result {}

# The rows are 2 um high and the upper one sits 6 um up, above the five
# tracks between them. Each row is 2 dummies, 4 units and 5 contacts.
test dummies-pass-2 {the two-row pair prints one line per row} -body {
    dummies_cli [file join $built pair_2d_nmos.mag]
} -result {0 {row 1 at y 0.000 to 2.000 um: 11 leaves, dummy at both ends
row 2 at y 4.000 to 6.000 um: 11 leaves, dummy at both ends}}

test dummies-pass-3 {the hand-written row passes} -body {
    dummies_cli [file join $cases dummies_row.mag]
} -result {0 {row 1 at y 0.000 to 2.000 um: 5 leaves, dummy at both ends}}

test dummies-pass-4 {a dummy raised by half its height stays in the row} -body {
    dummies_cli [spill raised.mag [moved [case dummies_row.mag] dummy_right 0 100]]
} -result {0 {row 1 at y 0.000 to 3.000 um: 5 leaves, dummy at both ends}}

# 199 file units up leaves 10 nm of overlap, 200 up leaves the edges touching
test dummies-pass-5 {a dummy overlapping the row by 10 nm stays in the row} -body {
    dummies_cli [spill overlap_10nm.mag [moved [case dummies_row.mag] dummy_right 0 199]]
} -result {0 {row 1 at y 0.000 to 3.990 um: 5 leaves, dummy at both ends}}

# Sorted by their lower edge, the raised contact (0.3 to 1.7 um) comes just
# before the raised dummy (1.8 to 3.8 um), which reaches the row only
# through the taller leaves.
test dummies-pass-6 {a leaf joins the row through a leaf that ends higher than the one before it} -body {
    set text [moved [moved [case dummies_row.mag] cont_1 0 30] dummy_right 0 180]
    dummies_cli [spill through_taller.mag $text]
} -result {0 {row 1 at y 0.000 to 3.800 um: 5 leaves, dummy at both ends}}

test dummies-pass-7 {two dummies on the left edge pass, given first or last} -body {
    set text [case dummies_row.mag]
    lmap where {first last} {
        set extra [new_use nmos_dummy dummy_extra 0 100 {0 0 280 200}]
        lindex [dummies_cli [spill two_left_$where.mag [placed $text $extra $where]]] 0
    }
} -result {0 0}

test dummies-pass-8 {each outer dummy passes whether it comes first or last in the file} -body {
    set text [case dummies_row.mag]
    set codes {}
    foreach instance {dummy_left dummy_right} {
        foreach where {first last} {
            lappend codes [lindex [dummies_cli [spill ${instance}_$where.mag [reordered $text $instance $where]]] 0]
        }
    }
    set codes
} -result {0 0 0 0}

test dummies-left-1 {a row with its left dummy removed fails} -body {
    dummies_cli [spill no_left.mag [without_use [built nmos_four_ring] nmos_dummy_0]]
} -result {1 {dummy missing: row 1 at y 0.000 to 2.000 um starts on the left with nmos_cont nmos_cont_0}}

test dummies-narrow-1 {the narrow stack with its right dummy removed fails} -body {
    dummies_cli [spill no_narrow_right.mag [without_use [built stack_48_narrow_pmos] pmos_narrow_dummy_1]]
} -result {1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with pmos_narrow_cont pmos_narrow_cont_1}}

# rows drawn through string cells, which the check opens
proc with_strings {name text} {
    global built scratch
    foreach path [glob -directory $built *_string*.mag] {
        file copy -force $path $scratch
    }
    spill $name $text
}

test dummies-strings-1 {string rows: a dummy removed is found, the leaf at the edge named inside its string cell} -body {
    dummies_cli [with_strings no_left_strings.mag [without_use [built mirror_1to2_strings_nmos] nmos_dummy_0]]
} -result {1 {dummy missing: row 1 at y 0.000 to 2.000 um starts on the left with nmos_cont nmos_string16_0/nmos_cont_0
row 2 at y 2.400 to 4.400 um: 56 leaves, dummy at both ends}}

test dummies-strings-2 {string rows: the two strings that share a contact are one cell, read leaf by leaf} -body {
    lassign [dummies_cli [with_strings strings_right.mag [without_use [built pair_3to12_strings_nmos] nmos_dummy_5]]] code output
    list $code [lindex [split $output \n] end]
} -result {1 {dummy missing: row 3 at y 9.600 to 11.600 um ends on the right with nmos_cont nmos_strings_4_4_5/nmos_cont_2}}

test dummies-strings-3 {a string cell that cannot be read fails, named with the use that places it} -body {
    set text [built mirror_1to2_strings_nmos]
    with_strings garbled_strings.mag $text
    set path [file join $scratch nmos_string16.mag]
    spill nmos_string16.mag [string map {"rect 240 40 280 140" "rect 240 40 28O 140"} [slurp $path]]
    dummies_cli [file join $scratch garbled_strings.mag]
} -match glob -result {2 {*garbled_strings.mag:*: cell nmos_string16 of nmos_string16_0: *nmos_string16.mag:*: "28O" is not a whole number}}

test dummies-left-2 {the leftmost leaf is named whether it comes first or last in the file} -body {
    set text [without_use [case dummies_row.mag] dummy_left]
    lmap where {first last} {
        dummies_cli [spill no_left_$where.mag [reordered $text cont_0 $where]]
    }
} -result {{1 {dummy missing: row 1 at y 0.000 to 2.000 um starts on the left with nmos_cont cont_0}} {1 {dummy missing: row 1 at y 0.000 to 2.000 um starts on the left with nmos_cont cont_0}}}

test dummies-right-1 {a row with its right dummy removed fails} -body {
    dummies_cli [spill no_right.mag [without_use [built nmos_four_ring] nmos_dummy_1]]
} -result {1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with nmos_cont nmos_cont_4}}

test dummies-right-2 {the rightmost leaf is named whether it comes first or last in the file} -body {
    set text [without_use [case dummies_row.mag] dummy_right]
    lmap where {first last} {
        dummies_cli [spill no_right_$where.mag [reordered $text cont_1 $where]]
    }
} -result {{1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with nmos_cont cont_1}} {1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with nmos_cont cont_1}}}

test dummies-both-1 {a row with neither dummy names the left end first} -body {
    set text [without_use [without_use [built pair_abba_pmos] pmos_dummy_1] pmos_dummy_0]
    dummies_cli [spill no_dummies.mag $text]
} -result {1 {dummy missing: row 1 at y 0.000 to 2.000 um starts on the left with pmos_cont pmos_cont_0
dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with pmos_cont pmos_cont_4}}

# The right dummy sits at x 13.6 to 16.4 um, so a unit at 16.4 um abuts it.
test dummies-active-1 {a unit right of the right dummy fails, given first or last} -body {
    set text [built nmos_four_ring]
    lmap where {first last} {
        set extra [new_use nmos_unit unit_extra 1640 0 {0 22 200 200}]
        dummies_cli [spill unit_right_$where.mag [placed $text $extra $where]]
    }
} -result {{1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with nmos_unit unit_extra}} {1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with nmos_unit unit_extra}}}

test dummies-active-2 {a right dummy moved into the middle of the row fails} -body {
    dummies_cli [spill dummy_middle.mag [moved [built nmos_four_ring] nmos_dummy_1 -700 0]]
} -result {1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with nmos_cont nmos_cont_4}}

# 1360 + 280 + 40 file units puts the right dummy 0.4 um left of the left one
test dummies-active-3 {a right dummy moved just left of the left dummy fails} -body {
    dummies_cli [spill dummy_far_left.mag [moved [built nmos_four_ring] nmos_dummy_1 -1680 0]]
} -result {1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with nmos_cont nmos_cont_4}}

test dummies-tie-1 {a contact sharing the left edge with the dummy fails, given first or last} -body {
    set text [case dummies_row.mag]
    lmap where {first last} {
        set extra [new_use nmos_cont cont_extra 0 0 {0 0 40 140}]
        dummies_cli [spill tie_left_$where.mag [placed $text $extra $where]]
    }
} -result {{1 {dummy missing: row 1 at y 0.000 to 2.000 um starts on the left with nmos_cont cont_extra}} {1 {dummy missing: row 1 at y 0.000 to 2.000 um starts on the left with nmos_cont cont_extra}}}

test dummies-tie-2 {a contact sharing the right edge with the dummy fails, given first or last} -body {
    set text [case dummies_row.mag]
    lmap where {first last} {
        set extra [new_use nmos_cont cont_extra 880 0 {0 0 40 140}]
        dummies_cli [spill tie_right_$where.mag [placed $text $extra $where]]
    }
} -result {{1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with nmos_cont cont_extra}} {1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with nmos_cont cont_extra}}}

test dummies-rows-1 {in two rows only the upper row missing its right dummy fails} -body {
    dummies_cli [spill upper_right.mag [without_use [built pair_2d_nmos] nmos_dummy_3]]
} -result {1 {row 1 at y 0.000 to 2.000 um: 11 leaves, dummy at both ends
dummy missing: row 2 at y 4.000 to 6.000 um ends on the right with nmos_cont nmos_cont_9}}

test dummies-rows-2 {in two rows only the lower row missing its left dummy fails} -body {
    dummies_cli [spill lower_left.mag [without_use [built pair_2d_nmos] nmos_dummy_0]]
} -result {1 {dummy missing: row 1 at y 0.000 to 2.000 um starts on the left with nmos_cont nmos_cont_0
row 2 at y 4.000 to 6.000 um: 11 leaves, dummy at both ends}}

test dummies-rows-3 {a dummy that only touches the row in y is a row of its own} -body {
    dummies_cli [spill touching.mag [moved [case dummies_row.mag] dummy_right 0 200]]
} -result {1 {dummy missing: row 1 at y 0.000 to 2.000 um ends on the right with nmos_cont cont_1
row 2 at y 2.000 to 4.000 um: 1 leaf, dummy at both ends}}

test dummies-file-1 {a missing file fails} -body {
    dummies_cli [file join $scratch nothing_here.mag]
} -match glob -result {2 {*no such file*}}

test dummies-file-2 {a file cut before its end marker fails} -body {
    set text [built pair_2d_nmos]
    dummies_cli [spill truncated.mag [string range $text 0 [string first "<< end >>" $text]-1]]
} -match glob -result {2 {*truncated, no end marker*}}

test dummies-file-3 {a garbled line fails} -body {
    set text [string map {"transform 1 0 640 0 1 0" "transform 1 0 64O 0 1 0"} [case dummies_row.mag]]
    dummies_cli [spill garbled.mag $text]
} -match glob -result {2 {*"64O" is not a whole number*}}

test dummies-file-4 {layouts with no MOS row fail} -body {
    lmap cell {ring_odd npn_1to8} {
        dummies_cli [file join $built $cell.mag]
    }
} -match glob -result {{2 {*ring_odd.mag places no MOS row, so the dummy check has nothing to judge}} {2 {*npn_1to8.mag places no MOS row, so the dummy check has nothing to judge}}}

test dummies-file-5 {a placed cell that places no cells and is no known leaf fails} -body {
    spill odd_leaf.mag "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 40 40\n<< end >>\n"
    set text [placed [case dummies_row.mag] [new_use odd_leaf odd_0 0 400 {0 0 40 40}] last]
    dummies_cli [spill not_leaf.mag $text]
} -match glob -result {2 {*cell odd_leaf of odd_0 is no leaf the dummy check knows}}

test dummies-file-8 {a placed cell whose file is missing fails} -body {
    set text [placed [case dummies_row.mag] [new_use no_such_cell gone_0 0 400 {0 0 40 40}] last]
    dummies_cli [spill gone_cell.mag $text]
} -match glob -result {2 {*cell no_such_cell of gone_0: no such file: *no_such_cell.mag}}

test dummies-file-6 {a row leaf of no area fails} -body {
    set text [placed [case dummies_row.mag] [new_use nmos_dummy flat_0 0 400 {0 0 280 0}] last]
    dummies_cli [spill flat.mag $text]
} -match glob -result {2 {*nmos_dummy flat_0 has no area}}

test dummies-file-7 {an unknown check name fails} -body {
    set status [catch {exec tclsh [file join $root prim geometry.tcl] dummy [file join $cases dummies_row.mag] 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] 2] [string match "usage: *" $output]
} -result {1 2 1}

cleanupTests
