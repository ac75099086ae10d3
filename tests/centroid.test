package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prim geometry.tcl]
set cases [file join $root tests cases]
set built [file join $root build mag]
set scratch [makeDirectory centroid_scratch]

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# A case text written to scratch. Its leaf path is made absolute, because
# scratch does not sit two levels below the repository like tests/cases.
proc spill {name text} {
    global root scratch
    set text [string map [list " ../../leaf\n" " [file join $root leaf]\n"] $text]
    set path [file join $scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# a geometry check as the command line runs it: exit code and output,
# without the line exec adds on a nonzero exit
proc geometry_cli {check path} {
    global root
    set status [catch {exec tclsh [file join $root prim geometry.tcl] $check $path 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

proc centroid_cli {path} {
    geometry_cli centroid $path
}

proc mirror_cli {path} {
    geometry_cli mirror $path
}

proc case {name} {
    global cases
    return [slurp [file join $cases $name]]
}

# move the named instances by dx dy file units
proc shifted {text instances dx dy} {
    set lines [split $text \n]
    foreach instance $instances {
        set at [lsearch -regexp $lines "^use \[a-z_]+ +$instance\\M"]
        if {$at < 0} {
            error "no use of $instance"
        }
        set index [lsearch -start $at $lines "transform *"]
        lassign [lrange [lindex $lines $index] 1 end] a b c d e f
        lset lines $index "transform $a $b [expr {$c + $dx}] $d $e [expr {$f + $dy}]"
    }
    return [join $lines \n]
}

# one piece of text swapped for another; it must occur exactly once
proc replaced {text old new} {
    set first [string first $old $text]
    if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
        error "\"$old\" does not occur exactly once"
    }
    return [string map [list $old $new] $text]
}

# the unit of group g in centroid_row8.mag with both its contacts
proc group {g} {
    return [list drain_$g unit_$g source_$g]
}

# The units are 2 um by 1 um channels, 200 by 100 in the file's 10 nm
# units. A sits at x 40..240 and 760..960, so at (140 + 860) / 2 = 500.
# B is mirrored about x = 480 and x = 720, so at 280..480 and 520..720,
# which is (380 + 620) / 2 = 500 as well. Every channel spans y 40..140.
test centroid-pass-1 {the hand-written ABBA row passes at the centroid worked by hand} -body {
    centroid_cli [file join $cases centroid_abba.mag]
} -result {0 {A centroid 5.000 0.900 um, 2 devices
B centroid 5.000 0.900 um, 2 devices
offset 0.0 0.0 nm
2 devices reach neither drain and are left out}}

# Groups are 3200 nm apart and a channel runs from 400 to 2400 nm in its
# group, so its middle is at 3200 g + 1400. A is in groups 0 3 5 6,
# (1400 + 11000 + 17400 + 20600) / 4 = 12600, and B in groups 1 2 4 7,
# (4600 + 7800 + 14200 + 23800) / 4 = 12600. The channels span y 400..1400.
test centroid-pass-2 {the hand-written ABBABAAB row in 1 nm units passes} -body {
    centroid_cli [file join $cases centroid_row8.mag]
} -result {0 {A centroid 12.600 0.900 um, 4 devices
B centroid 12.600 0.900 um, 4 devices
offset 0.0 0.0 nm
0 devices reach neither drain and are left out}}

# Turned through 90 degrees, x' = -y and y' = x, so (5000, 900) nm goes
# to (-900, 5000) nm. The DA and DB label boxes are turned the same way.
test centroid-pass-3 {the ABBA row placed turned by a parent cell} -body {
    set path [spill turned.mag [join [list magic "tech ihp-sg13g2" \
        "use centroid_abba  pair_0 $cases" "timestamp 0" "transform 0 -1 0 1 0 0" \
        "box -320 -280 1320 240" "<< labels >>" \
        "rlabel metal2 80 0 120 40 0 DA" "rlabel metal2 160 480 200 520 0 DB" "<< end >>" ""] \n]]
    centroid_cli $path
} -result {0 {A centroid -0.900 5.000 um, 2 devices
B centroid -0.900 5.000 um, 2 devices
offset 0.0 0.0 nm
2 devices reach neither drain and are left out}}

test centroid-pass-4 {every pair instance of prims/instances.tcl passes} -body {
    set missed {}
    foreach cell {pair_abba_nmos pair_abba_pmos pair_2d_nmos pair_1to16_nmos pair_1to4_nmos
                  pair_3to12_strings_nmos pair_96to3_centre_nmos} {
        lassign [centroid_cli [file join $built $cell.mag]] code output
        if {$code != 0} {
            lappend missed $cell $output
        }
    }
    set missed
} -result {}

# pair_2d_nmos, ABBA over BAAB. Units start at x = 3.6 um with a pitch of
# 2.4 um and no break, and the channel spans 0 to 2 um in x and 0.4 to
# 1.4 um in y of the unit, so the channel centres lie at 4.6, 7.0, 9.4 and
# 11.8 um. The upper row is turned upside down above a gate band of three
# tracks (GA, GB, GA) 2.0 um high, so it starts at y = 4.0 um and its
# channel spans 0.6 to 1.6 um of the row: the centres lie at y = 0.9 and
# 5.1 um.
# A: (4.6 + 11.8 + 7.0 + 9.4) / 4 = 8.2 um, (0.9 + 0.9 + 5.1 + 5.1) / 4 = 3.0 um
# B: (7.0 + 9.4 + 4.6 + 11.8) / 4 = 8.2 um, the same 3.0 um
test centroid-pass-5 {the two-row 1:1 instance prints the centroids worked by hand} -body {
    centroid_cli [file join $built pair_2d_nmos.mag]
} -result {0 {A centroid 8.200 3.000 um, 4 devices
B centroid 8.200 3.000 um, 4 devices
offset 0.0 0.0 nm
4 devices reach neither drain and are left out}}

# One of four A units moved by 5 nm moves the A centroid by 5 / 4 = 1.25 nm.
test centroid-offset-1 {A 1.25 nm right of B fails} -body {
    set path [spill a_right.mag [shifted [case centroid_row8.mag] [group 0] 5 0]]
    centroid_cli $path
} -result {1 {A centroid 12.601 0.900 um, 4 devices
B centroid 12.600 0.900 um, 4 devices
offset 1.3 0.0 nm
0 devices reach neither drain and are left out
centroid miss: in x, A lies 1.250 nm right of B (limit 1 nm)}}

test centroid-offset-2 {B 1.25 nm right of A fails} -body {
    set path [spill b_right.mag [shifted [case centroid_row8.mag] [group 7] 5 0]]
    centroid_cli $path
} -result {1 {A centroid 12.600 0.900 um, 4 devices
B centroid 12.601 0.900 um, 4 devices
offset -1.3 0.0 nm
0 devices reach neither drain and are left out
centroid miss: in x, A lies 1.250 nm left of B (limit 1 nm)}}

test centroid-offset-3 {A 1.25 nm above B fails} -body {
    set path [spill a_above.mag [shifted [case centroid_row8.mag] [group 3] 0 5]]
    centroid_cli $path
} -result {1 {A centroid 12.600 0.901 um, 4 devices
B centroid 12.600 0.900 um, 4 devices
offset 0.0 1.3 nm
0 devices reach neither drain and are left out
centroid miss: in y, A lies 1.250 nm above B (limit 1 nm)}}

test centroid-offset-4 {B 1.25 nm above A fails} -body {
    set path [spill b_above.mag [shifted [case centroid_row8.mag] [group 4] 0 5]]
    centroid_cli $path
} -result {1 {A centroid 12.600 0.900 um, 4 devices
B centroid 12.600 0.901 um, 4 devices
offset 0.0 -1.3 nm
0 devices reach neither drain and are left out
centroid miss: in y, A lies 1.250 nm below B (limit 1 nm)}}

# 4 nm over four units is exactly 1.0 nm
test centroid-offset-5 {an offset of exactly 1.0 nm in x passes} -body {
    set path [spill one_x.mag [shifted [case centroid_row8.mag] [group 5] 4 0]]
    centroid_cli $path
} -result {0 {A centroid 12.601 0.900 um, 4 devices
B centroid 12.600 0.900 um, 4 devices
offset 1.0 0.0 nm
0 devices reach neither drain and are left out}}

test centroid-offset-6 {an offset of exactly 1.0 nm in y passes} -body {
    set path [spill one_y.mag [shifted [case centroid_row8.mag] [group 1] 0 4]]
    centroid_cli $path
} -result {0 {A centroid 12.600 0.900 um, 4 devices
B centroid 12.600 0.901 um, 4 devices
offset 0.0 -1.0 nm
0 devices reach neither drain and are left out}}

# 5 / 4 = 1.25 nm and 6 / 4 = 1.5 nm; the centroid at 901.5 nm rounds up
test centroid-offset-7 {a miss in both axes names the larger, y, first} -body {
    set path [spill worse_y.mag [shifted [case centroid_row8.mag] [group 6] 5 6]]
    centroid_cli $path
} -result {1 {A centroid 12.601 0.902 um, 4 devices
B centroid 12.600 0.900 um, 4 devices
offset 1.3 1.5 nm
0 devices reach neither drain and are left out
centroid miss: in y, A lies 1.500 nm above B (limit 1 nm)
centroid miss: in x, A lies 1.250 nm right of B (limit 1 nm)}}

test centroid-offset-8 {a miss in both axes names the larger, x, first} -body {
    set path [spill worse_x.mag [shifted [case centroid_row8.mag] [group 6] 6 5]]
    centroid_cli $path
} -result {1 {A centroid 12.602 0.901 um, 4 devices
B centroid 12.600 0.900 um, 4 devices
offset 1.5 1.3 nm
0 devices reach neither drain and are left out
centroid miss: in x, A lies 1.500 nm right of B (limit 1 nm)
centroid miss: in y, A lies 1.250 nm above B (limit 1 nm)}}

# Group 0 now drains to DB and group 1 to DA. A is in groups 1 3 5 6,
# (4600 + 11000 + 17400 + 20600) / 4 = 13400, and B in groups 0 2 4 7,
# (1400 + 7800 + 14200 + 23800) / 4 = 11800, 1600 nm apart.
test centroid-swap-1 {one A and one B drain swapped fails} -body {
    set text [case centroid_row8.mag]
    set text [replaced $text "rect 120 -800 280 200\n" "rect 120 -1600 280 200\n"]
    set text [replaced $text "rect 3320 -1600 3480 200\n" "rect 3320 -800 3480 200\n"]
    set text [shifted $text drain_strap_0 0 -800]
    set text [shifted $text drain_strap_1 0 800]
    centroid_cli [spill swapped.mag $text]
} -result {1 {A centroid 13.400 0.900 um, 4 devices
B centroid 11.800 0.900 um, 4 devices
offset 1600.0 0.0 nm
0 devices reach neither drain and are left out
centroid miss: in x, A lies 1600.000 nm right of B (limit 1 nm)}}

# The source of group 2 (a B unit) goes down to the DA bus instead of up
# to S. B is left with groups 1 4 7, (4600 + 14200 + 23800) / 3 = 14200.
test centroid-both-1 {a device on both DA and DB fails and is named by its position} -body {
    set text [case centroid_row8.mag]
    set text [replaced $text "rect 8920 1200 9080 2800\n" "rect 8920 -800 9080 200\n"]
    set text [shifted $text source_strap_2 0 -4000]
    centroid_cli [spill both.mag $text]
} -result {1 {A centroid 12.600 0.900 um, 4 devices
B centroid 14.200 0.900 um, 3 devices
offset -1600.0 0.0 nm
0 devices reach neither drain and are left out
centroid miss: device at 6.800 0.400 8.800 1.400 um reaches both DA and DB
centroid miss: in x, A lies 1600.000 nm left of B (limit 1 nm)}}

# The DA bus runs at y -120..-80 and the S bus at -40..0 (10 nm units).
test centroid-label-1 {a label on one net and against another names the one it lies on} -body {
    set text [replaced [case centroid_abba.mag] "rlabel metal2 0 -120 40 -80 0 DA" "rlabel metal2 300 -100 340 -40 0 DA"]
    lindex [centroid_cli [spill label_on_da.mag $text]] 0
} -result 0

test centroid-label-2 {the same label moved onto S against DA names S} -body {
    set text [replaced [case centroid_abba.mag] "rlabel metal2 0 -120 40 -80 0 DA" "rlabel metal2 300 -80 340 -20 0 DA"]
    centroid_cli [spill label_on_s.mag $text]
} -result {1 {A centroid 5.000 0.900 um, 2 devices
2 devices reach neither drain and are left out
centroid miss: device at 2.800 0.400 4.800 1.400 um reaches both DA and DB
centroid miss: device at 5.200 0.400 7.200 1.400 um reaches both DA and DB
centroid miss: no device reaches DB}}

test centroid-label-3 {a label only against two nets fails} -body {
    set text [replaced [case centroid_abba.mag] "rlabel metal2 0 -120 40 -80 0 DA" "rlabel metal2 300 -80 340 -40 0 DA"]
    centroid_cli [spill label_between.mag $text]
} -match glob -result {2 {*label DA on metal2 meets 2 separate nets*}}

test centroid-label-4 {DA and DB on one net fails} -body {
    set text [replaced [case centroid_abba.mag] "480 -200 520 -160 0 FreeSans" "0 -120 40 -80 0 FreeSans"]
    centroid_cli [spill one_drain.mag $text]
} -match glob -result {1 {*centroid miss: DA and DB are one net*}}

# the two A units join the dummies on neither drain
test centroid-label-5 {a DA label on the gate bus leaves no A device} -body {
    set text [replaced [case centroid_abba.mag] "rlabel metal2 0 -120 40 -80 0 DA" "rlabel metal2 200 200 240 240 0 DA"]
    centroid_cli [spill da_on_gate.mag $text]
} -result {1 {B centroid 5.000 0.900 um, 2 devices
4 devices reach neither drain and are left out
centroid miss: no device reaches DA}}

test centroid-label-6 {DA labels on two separate nets fail} -body {
    set text [replaced [case centroid_abba.mag] "rlabel metal2 240 -40 280 0 0 S" "rlabel metal2 240 -40 280 0 0 DA"]
    centroid_cli [spill two_da.mag $text]
} -match glob -result {1 {*centroid miss: the DA labels sit on 2 separate nets*}}

test centroid-label-7 {a label on no conductor fails} -body {
    set text [replaced [case centroid_abba.mag] "rlabel metal2 120 200 160 240 0 G" "rlabel metal2 2000 2000 2040 2040 0 G"]
    centroid_cli [spill label_off.mag $text]
} -match glob -result {2 {*label G on metal2 lands on no conductor*}}

test centroid-label-8 {rlabel, flabel with and without the sticky flag, and the old point label are read} -body {
    set path [spill labels.mag [join {magic "tech ihp-sg13g2" "<< labels >>"
        "rlabel metal1 s 0 0 4 2 0 ONE" "flabel metal2 1 2 3 4 0 FreeSans 80 0 0 0 TWO"
        "flabel metal3 s 4 3 2 1 0 FreeSans 80 90 1 -1 THREE" "label poly 5 6 0 FOUR" "<< end >>" ""} \n]]
    lmap label [dict get [prim::geometry::read_mag $path] labels] {
        list [dict get $label layer] [dict get $label box] [dict get $label text]
    }
} -result {{metal1 {0 0 40 20} ONE} {metal2 {10 20 30 40} TWO} {metal3 {20 10 40 30} THREE} {poly {50 60 50 60} FOUR}}

test centroid-file-1 {a missing file fails} -body {
    centroid_cli [file join $scratch nothing_here.mag]
} -match glob -result {2 {*no such file*}}

test centroid-file-2 {a file cut before its end marker fails} -body {
    set text [case centroid_abba.mag]
    centroid_cli [spill truncated.mag [string range $text 0 [string first "<< end >>" $text]-1]]
} -match glob -result {2 {*truncated, no end marker*}}

test centroid-file-3 {a garbled line fails} -body {
    set text [replaced [case centroid_row8.mag] "rect 120 -800 280 200" "rect 120 -800 28O 200"]
    centroid_cli [spill garbled.mag $text]
} -match glob -result {2 {*"28O" is not a whole number*}}

test centroid-file-4 {a leaf that cannot be found fails} -body {
    set text [replaced [case centroid_abba.mag] "use nmos_unit  unit_0 ../../leaf" "use nmos_unit  unit_0 ../../nowhere"]
    centroid_cli [spill no_leaf.mag $text]
} -match glob -result {2 {*cell nmos_unit of unit_0: no such file*nowhere/nmos_unit.mag*}}

test centroid-file-5 {a file without a DA label fails} -body {
    set text [replaced [case centroid_abba.mag] "rlabel metal2 0 -120 40 -80 0 DA\n" ""]
    centroid_cli [spill no_da.mag $text]
} -match glob -result {2 {*has no DA label*}}

test centroid-file-6 {a file without a DB label fails} -body {
    set text [replaced [case centroid_abba.mag] "flabel metal2 s 480 -200 520 -160 0 FreeSans 80 0 0 0 DB\n" ""]
    centroid_cli [spill no_db.mag $text]
} -match glob -result {2 {*has no DB label*}}

test centroid-file-7 {a generated layout that is not a pair fails} -body {
    centroid_cli [file join $built npn_1to8.mag]
} -match glob -result {2 {*npn_1to8.mag has no DA label*}}

test centroid-file-8 {a layer the check does not know fails} -body {
    set text [replaced [case centroid_abba.mag] "<< metal2 >>\n" "<< metal9 >>\nrect 0 0 10 10\n<< metal2 >>\n"]
    centroid_cli [spill metal9.mag $text]
} -match glob -result {2 {*layer metal9 is not one the centroid check knows*}}

test centroid-file-9 {a cell that places itself fails} -body {
    set path [spill self.mag [join {magic "tech ihp-sg13g2" "use self  self_0 ." "transform 1 0 0 0 1 0"
        "box 0 0 1 1" "<< labels >>" "rlabel metal1 0 0 1 1 0 DA" "rlabel metal1 0 0 1 1 0 DB" "<< end >>" ""} \n]]
    centroid_cli $path
} -match glob -result {2 {*cell self places itself*}}

test centroid-file-10 {a transform that is not an orientation fails} -body {
    set text [replaced [case centroid_abba.mag] "transform 1 0 760 0 1 0" "transform 2 0 760 0 1 0"]
    centroid_cli [spill stretched.mag $text]
} -match glob -result {2 {*transform of unit_3 is not a Manhattan orientation*}}

test centroid-file-11 {overlapping channels fail} -body {
    set text [replaced [case centroid_abba.mag] "use nmos_dummy  dummy_0" \
        "use nmos_unit  unit_9\ntransform 1 0 100 0 1 0\nbox 0 22 200 200\nuse nmos_dummy  dummy_0"]
    centroid_cli [spill overlap.mag $text]
} -match glob -result {2 {*nmos channels overlap at*}}

# string pairs and mirrors

# the cases of tests/cases/centroid_strings_instances.tcl, drawn by Magic
# into scratch on first use
proc strings_case {name} {
    global root scratch
    set out [file join $scratch strings]
    if {![file exists [file join $out mag $name.mag]]} {
        set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
        exec env PDK=ihp-sg13g2 \
            PRIMS_INSTANCES=[file join $root tests cases centroid_strings_instances.tcl] \
            PRIMS_BUILD=$out magic -dnull -noconsole -rcfile $magicrc \
            [file join $root prims build.tcl] < /dev/null >& [file join $scratch strings.log]
    }
    return [file join $out mag $name.mag]
}

# One row of 11 strings of 4 units, B B A B B A B B A B B, with a break of
# the diffusion on both sides of each A string. Units start at 3.6 um with
# a pitch of 2.4 um, each break adds 0.8 um, and a channel centre lies
# 1 um into its unit, so unit k (0 to 43) with b breaks before it is
# centred at 4.6 + 2.4 k + 0.8 b um. The row is mirror-symmetric about
# its middle, (4.6 + 4.6 + 2.4 * 43 + 0.8 * 6) / 2 = 58.6 um, and every
# channel spans y 0.4 to 1.4 um. Each of the 12 A and 32 B stages counts.
test centroid-strings-1 {a 3:8 pair of strings of 4 passes at the centroid worked by hand} -body {
    centroid_cli [strings_case pair_3to8]
} -result {0 {A centroid 58.600 0.900 um, 12 devices
B centroid 58.600 0.900 um, 32 devices
offset 0.0 0.0 nm
2 devices reach neither drain and are left out}}

# The middle A string trades places with the B string to its right:
# B B A B B B A B A B B. The generator then breaks the diffusion before
# units 12, 16, 28 and 32. A holds units 8-11 (no break before them),
# 24-27 (two) and 32-35 (four):
#   4 * 4.6 + 2.4 * 38 = 109.6, 4 * 6.2 + 2.4 * 102 = 269.6,
#   4 * 7.8 + 2.4 * 134 = 352.8, so A = 732.0 / 12 = 61.0 um.
# All 44 centres add up to 44 * 4.6 + 2.4 * 946 + 0.8 * 88 = 2543.2 um, so
# B = (2543.2 - 732.0) / 32 = 56.6 um, and A lies 4.4 um right of B.
test centroid-strings-2 {the odd string moved one string slot fails by the offset worked by hand} -body {
    centroid_cli [strings_case pair_3to8_moved]
} -result {1 {A centroid 61.000 0.900 um, 12 devices
B centroid 56.600 0.900 um, 32 devices
offset 4400.0 0.0 nm
2 devices reach neither drain and are left out
centroid miss: in x, A lies 4400.000 nm right of B (limit 1 nm)}}

# M1 R M1 in strings of 16, the diffusion broken on both sides of R, so R
# holds units 16-31 with one break before them:
# (16 * 5.4 + 2.4 * 376) / 16 = 61.8 um, the middle of the symmetric row.
test centroid-mirror-1 {a 1:2 mirror of strings of 16 passes at the centroid worked by hand} -body {
    mirror_cli [strings_case mirror_1to2]
} -result {0 {reference centroid 61.800 0.900 um, 16 devices
D1 centroid 61.800 0.900 um, 32 devices
D1 offset 0.0 0.0 nm
2 devices reach no labelled drain and are left out}}

# R M1 M1 shares every contact, so there is no break: R holds units 0-15,
# (16 * 4.6 + 2.4 * 120) / 16 = 22.6 um, and D1 units 16-47,
# (32 * 4.6 + 2.4 * 1008) / 32 = 80.2 um, 57.6 um to the right.
test centroid-mirror-2 {the reference string swapped toward an edge fails by the offset worked by hand} -body {
    mirror_cli [strings_case mirror_1to2_swapped]
} -result {1 {reference centroid 22.600 0.900 um, 16 devices
D1 centroid 80.200 0.900 um, 32 devices
D1 offset 57600.0 0.0 nm
2 devices reach no labelled drain and are left out
centroid miss: in x, D1 lies 57600.000 nm right of the reference (limit 1 nm)}}

test centroid-mirror-3 {the mirror instances drawn for a common centroid pass} -body {
    set missed {}
    foreach cell {mirror_1to4_nmos mirror_1to2_strings_nmos legs_pg_pmos} {
        lassign [mirror_cli [file join $built $cell.mag]] code output
        if {$code != 0} {
            lappend missed $cell $output
        }
    }
    set missed
} -result {}

# The hand-written row read as a mirror: A drains to the reference net G
# and B to D1, so groups 0 3 5 6 are the reference and 1 2 4 7 output D1.
proc as_mirror {text} {
    set text [replaced $text "rlabel metal2 0 2000 400 2400 0 G" "rlabel metal2 0 2000 400 2400 0 GATE"]
    set text [replaced $text "rlabel metal2 0 -1200 400 -800 0 DA" "rlabel metal2 0 -1200 400 -800 0 G"]
    return [replaced $text "rlabel metal2 0 -2000 400 -1600 0 DB" "rlabel metal2 0 -2000 400 -1600 0 D1"]
}

test centroid-mirror-4 {one output 1.25 nm off fails, reference moved right or output moved right} -body {
    list [mirror_cli [spill m_ref_right.mag [shifted [as_mirror [case centroid_row8.mag]] [group 0] 5 0]]] \
        [mirror_cli [spill m_out_right.mag [shifted [as_mirror [case centroid_row8.mag]] [group 7] 5 0]]]
} -result {{1 {reference centroid 12.601 0.900 um, 4 devices
D1 centroid 12.600 0.900 um, 4 devices
D1 offset -1.3 0.0 nm
0 devices reach no labelled drain and are left out
centroid miss: in x, D1 lies 1.250 nm left of the reference (limit 1 nm)}} {1 {reference centroid 12.600 0.900 um, 4 devices
D1 centroid 12.601 0.900 um, 4 devices
D1 offset 1.3 0.0 nm
0 devices reach no labelled drain and are left out
centroid miss: in x, D1 lies 1.250 nm right of the reference (limit 1 nm)}}}

test centroid-mirror-5 {an output exactly 1.0 nm off passes} -body {
    mirror_cli [spill m_one.mag [shifted [as_mirror [case centroid_row8.mag]] [group 5] 0 4]]
} -result {0 {reference centroid 12.600 0.901 um, 4 devices
D1 centroid 12.600 0.900 um, 4 devices
D1 offset 0.0 -1.0 nm
0 devices reach no labelled drain and are left out}}

test centroid-mirror-6 {a layout without G or without an output label fails} -body {
    list [mirror_cli [file join $built pair_abba_nmos.mag]] [mirror_cli [file join $built pair_1to4_nmos.mag]]
} -match glob -result {{2 {*pair_abba_nmos.mag has no G label, so it is not a mirror instance}} {2 {*pair_1to4_nmos.mag has no output label D1, D2, ..., so it is not a mirror instance}}}

test centroid-mirror-7 {a missing, truncated or garbled file fails} -body {
    set text [as_mirror [case centroid_row8.mag]]
    list [mirror_cli [file join $scratch nothing_here.mag]] \
        [mirror_cli [spill m_cut.mag [string range $text 0 [string first "<< end >>" $text]-1]]] \
        [mirror_cli [spill m_garbled.mag [replaced $text "rect 120 -800 280 200" "rect 120 -800 28O 200"]]]
} -match glob -result {{2 {*no such file*}} {2 {*truncated, no end marker*}} {2 {*"28O" is not a whole number*}}}

test centroid-mirror-8 {a reference and an output on one net fail} -body {
    set text [replaced [as_mirror [case centroid_row8.mag]] "rlabel metal2 0 -2000 400 -1600 0 D1" "rlabel metal2 0 -1200 400 -800 0 D1"]
    mirror_cli [spill m_one_net.mag $text]
} -match glob -result {1 {*centroid miss: G and D1 are one net*}}

# A string's inner nodes are bare diffusion; a net with a contact stops
# the walk, so a source left unlabelled joins no drain to another.
test centroid-walk-1 {the walk follows bare diffusion and stops at a contact} -body {
    set layout [dict create named {DA 1 DB 2} bare {3 4} \
        reach {{1 3} {3 4} {4 5} {5 6} {6 2}} \
        devices {{nmos {{0 0 10 10}}} {nmos {{20 0 30 10}}} {nmos {{40 0 50 10}}} {nmos {{60 0 70 10}}} {nmos {{80 0 90 10}}}}]
    lassign [prim::geometry::drain_groups $layout {DA DB}] groups left misses
    list [llength [dict get $groups DA]] [llength [dict get $groups DB]] $left $misses
} -result {3 1 1 {}}

test centroid-walk-2 {a bare net that two drains reach is a miss for its devices} -body {
    set layout [dict create named {DA 1 DB 2} bare {3} reach {{1 3} {3 2}} \
        devices {{nmos {{0 0 10 10}}} {nmos {{20 0 30 10}}}}]
    lindex [prim::geometry::drain_groups $layout {DA DB}] 2
} -result {{centroid miss: device at 0.000 0.000 0.010 0.010 um reaches both DA and DB} {centroid miss: device at 0.020 0.000 0.030 0.010 um reaches both DA and DB}}

cleanupTests
