# SPICE subcircuit of a description, in the kit's device order d g s b;
# the generated cells it places come first, each as a subcircuit of its
# own name

proc prim::netlist_text {desc} {
    set name [dict get $desc name]
    set lines [list "* $name, written by prim::netlist from its layout description"]
    set written {}
    subcircuit_lines $desc lines written
    return "[join $lines \n]\n"
}

proc prim::subcircuit_lines {desc linesVar writtenVar} {
    upvar 1 $linesVar lines $writtenVar written
    dict for {cell child} [dict get $desc cells] {
        if {[dict exists $written $cell]} {
            if {[dict get $written $cell] ne $child} {
                error "two different cells are named $cell"
            }
            continue
        }
        subcircuit_lines $child lines written
    }
    set name [dict get $desc name]
    dict set written $name $desc
    lappend lines ".subckt $name [join [dict get $desc ports]]"
    foreach device [dict get $desc devices] {
        lassign $device instance model terminals params
        lappend lines [join [list X$instance {*}$terminals $model {*}$params]]
    }
    lappend lines ".ends $name"
}

proc prim::netlist {desc path} {
    set text [netlist_text $desc]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}
