# Drawing a description in Magic; runs inside magic -dnull

proc prim::um {value} {
    variable unit_um
    return [format %.3fum [expr {$value * $unit_um}]]
}

# Magic's orientation names as {a b d e} of x' = a x + b y, y' = d x + e y
proc prim::matrix {orient} {
    set matrices {0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}
                  h {-1 0 0 1} v {1 0 0 -1}}
    if {![dict exists $matrices $orient]} {
        error "unknown orientation $orient"
    }
    return [dict get $matrices $orient]
}

# where the leaf's origin goes so that its turned frame starts at x y
proc prim::origin {leaf x y orient} {
    lassign [size $leaf] width height
    lassign [matrix $orient] a b d e
    set xs {}
    set ys {}
    foreach {u v} [list 0 0 $width 0 0 $height $width $height] {
        lappend xs [expr {$a * $u + $b * $v}]
        lappend ys [expr {$d * $u + $e * $v}]
    }
    return [list [expr {$x - min(0, [tcl::mathfunc::min {*}$xs])}] \
                 [expr {$y - min(0, [tcl::mathfunc::min {*}$ys])}]]
}

# Generated cells are drawn first, beside the parent, and only once in a
# Magic session, because drawing into a loaded cell again would add to it.
proc prim::draw {desc path} {
    variable drawn
    if {![info exists drawn]} {
        set drawn [dict create]
    }
    dict for {cell child} [dict get $desc cells] {
        if {[dict exists $drawn $cell]} {
            if {[dict get $drawn $cell] ne $child} {
                error "cell $cell is drawn twice with different contents"
            }
            continue
        }
        draw $child [file join [file dirname $path] $cell.mag]
    }

    set name [dict get $desc name]
    if {[dict exists $drawn $name]} {
        error "cell $name is drawn twice"
    }
    dict set drawn $name $desc
    file delete -force $path
    ::magic::load $name -force

    foreach place [dict get $desc places] {
        lassign $place leaf x y orient
        lassign [origin $leaf $x $y $orient] origin_x origin_y
        ::magic::getcell $leaf $orient child 0 0 parent [um $origin_x] [um $origin_y]
    }
    foreach shape [dict get $desc paint] {
        lassign $shape layer x1 y1 x2 y2
        ::magic::box [um $x1] [um $y1] [um $x2] [um $y2]
        ::magic::paint $layer
    }
    set ports [dict get $desc ports]
    foreach shape [dict get $desc labels] {
        lassign $shape net layer x1 y1 x2 y2
        ::magic::box [um $x1] [um $y1] [um $x2] [um $y2]
        ::magic::label $net c $layer
        ::magic::port make [expr {[lsearch -exact $ports $net] + 1}]
    }
    ::magic::select clear
    ::magic::save $path
}
