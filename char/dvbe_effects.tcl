# dvbe bench at tt with parts of the npn13G2 card switched off

set root [file dirname [file dirname [file normalize [info script]]]]
set ngspice_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set work [file join $root build dvbe_effects]

# VBIC reads 0 as off for each of these: no thermal resistance, shorted
# series resistances, infinite reverse Early voltage and knee current, and
# an NF that does not move with temperature.
set variants {
    kit            {}
    self_heating   {rth}
    resistances    {re rcx rci rbx rbi rbp}
    reverse_early  {ver}
    high_injection {ikf}
    all_four       {rth re rcx rci rbx rbi rbp ver ikf}
    all_four_tnf   {rth re rcx rci rbx rbi rbp ver ikf tnf}
}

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
}

# the npn13G2 subcircuit of the card, with some parameters set to 0
proc card_without {text names} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\.subckt npn13G2 }]
    set end [lsearch -start $start -exact $lines {.ends npn13G2}]
    if {$start < 0 || $end < 0} {
        error "no subcircuit npn13G2 in the card"
    }
    set lines [lrange $lines $start $end]
    foreach name $names {
        set index [lsearch -regexp $lines "^\\+\\s*$name\\s*="]
        if {$index < 0} {
            error "no $name in npn13G2"
        }
        lset lines $index "+ $name = 0"
    }
    return [join $lines \n]
}

proc card_value {text name} {
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\[0-9.eE+-\]+)\\s*$" $text - value]} {
        error "can't read $name from the card"
    }
    return $value
}

proc printed {log name} {
    set found [regexp -all -inline -line "^$name = (\\S+)$" $log]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "$name is not printed once as a number"
    }
    return [lindex $found 1]
}

# netlist, card and typical corner
cd $root
exec signoff extract signoff/prims.toml npn_1to8 >@ stdout 2>@ stderr
set netlist [file join $root build extracted npn_1to8.spice]
set card [slurp [file join $ngspice_dir models sg13g2_hbt_mod.lib]]
set corner [slurp [file join $ngspice_dir models cornerHBT.lib]]
if {![regexp {(?s)\.LIB hbt_typ\n(.*?)\.ENDL hbt_typ} $corner - typical]} {
    error "no section hbt_typ in cornerHBT.lib"
}
set typical [join [lsearch -all -inline [split $typical \n] {.param *}] \n]
set bench [lrange [split [slurp [file join $root benches dvbe.sp]] \n] 1 end]

# The cards with everything off converge loosely at the default reltol, by
# about 5e-5 in slope_ratio, so every variant runs at 1e-6.
file delete -force $work
puts [format "%-16s %12s %14s" variant slope_ratio "dvbe_27 (mV)"]
foreach {variant names} $variants {
    set dir [file join $work $variant]
    file mkdir $dir
    file copy [file join $ngspice_dir .spiceinit] $dir
    spill [file join $dir card.lib] [card_without $card $names]\n
    spill [file join $dir run.sp] [join [list "* dvbe, $variant off" \
        ".option seed=1 reltol=1e-6" ".temp 27" $typical \
        ".include card.lib" ".include $netlist" {*}$bench] \n]
    cd $dir
    set log [exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$dir ngspice -b run.sp 2>@1]
    cd $root
    spill [file join $dir run.log] $log
    if {[regexp -nocase -line {^\s*(error|warning).*$} $log line]} {
        error "$variant: $line"
    }
    puts [format "%-16s %12.6f %14.4f" $variant [printed $log slope_ratio] \
        [expr {[printed $log dvbe_27] * 1e3}]]
}

# hand figures
set npn [card_without $card {}]
set nf [card_value $npn nf]
set tnf [card_value $npn tnf]
set tnom [expr {[card_value $npn tnom] + 273.15}]
set thermal [expr {1.380649e-23 / 1.602176634e-19}]
puts [format "%-16s %12.6f %14.4f" hand \
    [expr {$nf * (1 + $tnf * (2 * (30 + 273.15) - $tnom))}] \
    [expr {$nf * $thermal * (27 + 273.15) * log(8) * 1e3}]]
