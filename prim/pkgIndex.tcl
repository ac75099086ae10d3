package ifneeded prim 0.1 [list apply {dir {
    source [file join $dir prim.tcl]
    source [file join $dir ring.tcl]
    source [file join $dir mos.tcl]
    source [file join $dir npn.tcl]
    source [file join $dir array.tcl]
    source [file join $dir string.tcl]
    source [file join $dir pair.tcl]
    source [file join $dir mirror.tcl]
    source [file join $dir stack.tcl]
    source [file join $dir netlist.tcl]
    source [file join $dir draw.tcl]
    package provide prim 0.1
}} $dir]
