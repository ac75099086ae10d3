# SPICE subcircuit of a description, in the kit's device order d g s b

proc prim::netlist_text {desc} {
    set name [dict get $desc name]
    set lines [list "* $name, written by prim::netlist from its layout description" \
                    ".subckt $name [join [dict get $desc ports]]"]
    foreach device [dict get $desc devices] {
        lassign $device instance model terminals params
        lappend lines "X$instance [join $terminals] $model [join $params]"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc prim::netlist {desc path} {
    set text [netlist_text $desc]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}
