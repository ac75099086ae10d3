package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root prim]
package require prim

# drain of every device instance of a description, dummies last
proc drains {desc} {
    lmap device [dict get $desc devices] {list [lindex $device 0] [lindex $device 2 0]}
}

test group-1 {two devices side by side, ports the nets and the rail} -body {
    set desc [prim::group g nmos {{MA a b c 2 1} {MB d b c 1 1}}]
    list [dict get $desc ports] [drains $desc]
} -result {{a b c d VSS} {{MA1 a} {MA2 a} {MB d} {D1 VSS} {D2 VSS}}}

test group-2 {a device's units stay together; rows fill in turn} -body {
    set desc [prim::group g nmos {{MA a g s 4 1} {MB b g s 4 1}} -rows 2]
    lsort -unique [lmap place [dict get $desc places] {
        lassign $place leaf x y
        if {$leaf ne "nmos_unit"} continue
        set y
    }]
} -result {0 240}

test group-3 {a break next to a string is not mirrored into the string} -body {
    # MA1's string of 2 then MA2's, then a single unit on a net of its own:
    # the break before it, mirrored, would fall between MA1's two units
    # (the two strings share t, so they are one cell: one instance, MSD, two
    # dummies); the same row with its breaks mirrored is refused
    set desc [prim::group g pmos {{MA1 a in t 1 2} {MA2 b in t 1 2} {MSD u u PWR 1 1}}]
    list [lmap device [dict get $desc devices] {lindex $device 1}] \
        [catch {prim::mos_array g pmos {a b in t u PWR VDD VSS} {{MA1_1_1 MA1_1_2 MA2_1_1 MA2_1_2 MSD}} \
                    {MA1_1_1 {a in ma1_1_1} MA1_1_2 {ma1_1_1 in t} MA2_1_1 {b in ma2_1_1} MA2_1_2 {ma2_1_1 in t}
                     MSD {u u PWR}} {{a b t u PWR} {in u}}} message] $message
} -result {{pmos_strings_2_2 sg13_lv_pmos sg13_lv_pmos sg13_lv_pmos} 1 {g: inner net ma1_1_1 needs a contact at the end of a diffusion}}

test group-4 {a string that would cross into the next row is refused} -body {
    prim::group g nmos {{MA a g s 1 3} {MB b g s 1 3} {MC c g s 2 1}} -rows 2
} -returnCodes error -result {g: a string of MB would cross from one row into the next}

test group-5 {slots that do not fill the rows evenly are refused} -body {
    prim::group g nmos {{MA a g s 3 1}} -rows 2
} -returnCodes error -result {g: 3 slots do not fill 2 rows evenly}

test group-6 {a device on the ring's rail is refused, in both families} -body {
    list [catch {prim::group g nmos {{MA a g VSS 1 1}}} one] $one \
        [catch {prim::group g pmos {{MA VDD g s 1 1}}} two] $two
} -result {1 {g: device MA is on VSS, which is the ring's rail} 1 {g: device MA is on VDD, which is the ring's rail}}

test group-7 {bad devices and options are refused} -body {
    set out {}
    foreach {devices options} {
        {} {}
        {{MA a g s 1}} {}
        {{MA a g s 0 1}} {}
        {{MA a g s 1 x}} {}
        {{MA a g s 1 1} {MA b g s 1 1}} {}
        {{MA a g s 1 1}} {-rows 0}
        {{MA a g s 1 1}} {-columns 2}
        {{MA a g s 1 1}} {-rows}
    } {
        catch {prim::group g nmos $devices {*}$options} message
        lappend out $message
    }
    set out
} -result {{g: a group needs at least one device} {g: device "MA a g s 1" is not {name drain gate source count length}} {g: device MA has count 0 and length 1, not positive whole numbers} {g: device MA has count 1 and length x, not positive whole numbers} {g: device MA is listed twice} {-rows must be a positive whole number, got "0"} {unknown group option "-columns"} {group options come in pairs, got "-rows"}}

cleanupTests
