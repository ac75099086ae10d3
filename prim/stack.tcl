# Long-L stack: N unit fingers in series on one gate, joined by bare
# diffusion, with contacts only at the two ends (A and B).

proc prim::stack {name type units} {
    if {![string is integer -strict $units] || $units < 1} {
        error "stack length must be a positive whole number, got \"$units\""
    }
    set devices [dict create]
    set slots {}
    for {set k 1} {$k <= $units} {incr k} {
        set source [expr {$k == 1 ? "A" : "N[expr {$k - 1}]"}]
        set drain [expr {$k == $units ? "B" : "N$k"}]
        dict set devices M$k [list $drain G $source]
        lappend slots M$k
    }
    set ports [concat A B G [rails $type]]
    return [mos_array $name $type $ports [list $slots] $devices {{A B} G}]
}
