package require tcltest
namespace import tcltest::*

# prims/npn_layers.py on Magic's own GDS of the instances (build/gds_magic)

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set step [file join $root prims npn_layers.py]
set magic_gds [file join $root build gds_magic]
set scratch [makeDirectory npn_layers_scratch]

proc run_step {source target} {
    global python step
    set status [catch {exec $python $step $source $target 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# shapes of one cell, a line per layer: layer, then polygon count, holes and
# bbox where it has polygons, then its texts
set summary_script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
for index in sorted(layout.layer_indexes(), key=lambda i: (layout.get_info(i).layer, layout.get_info(i).datatype)):
    info = layout.get_info(index)
    region = db.Region(cell.shapes(index)).merged()
    texts = sorted(s.text_string for s in cell.shapes(index).each() if s.is_text())
    if region.is_empty() and not texts:
        continue
    words = [f"{info.layer}/{info.datatype}"]
    if not region.is_empty():
        box = region.bbox()
        words += [region.count(), sum(p.holes() for p in region.each()), box.left, box.bottom, box.right, box.top]
    print(" ".join(str(word) for word in words + texts))
}

proc summary {path cell} {
    global python summary_script
    return [split [exec $python -c $summary_script $path $cell] \n]
}

proc layer_line {lines layer} {
    return [lsearch -inline -glob $lines "$layer *"]
}

# tiny layouts written on the spot, for the refusals
set make_script {
import sys, klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("broken")
for spec in sys.argv[2:]:
    layer, datatype, x1, y1, x2, y2 = map(int, spec.split(","))
    cell.shapes(layout.layer(layer, datatype)).insert(db.Box(x1, y1, x2, y2))
layout.write(sys.argv[1])
}

proc make_gds {path args} {
    global python make_script
    exec $python -c $make_script $path {*}$args
    return $path
}

test npn-layers-1 {the unit leaf is mended: TRANS closed, no nBuLay, HeatTrans 50 nm round the emitter} -body {
    set out [file join $scratch npn_single.gds]
    lassign [run_step [file join $magic_gds npn_single.gds] $out] code output
    set lines [summary $out npn_unit]
    list $code [layer_line $lines 26/0] [layer_line $lines 32/0] [layer_line $lines 33/0] \
        [layer_line $lines 51/0]
} -result {0 {26/0 1 0 700 700 5600 6000} {} {33/0 1 0 3110 2680 3180 3580} {51/0 1 0 3060 2630 3230 3630}}

test npn-layers-2 {Magic's own GDS of the unit has TRANS open at the base contact and nBuLay under the base} -body {
    set lines [summary [file join $magic_gds npn_single.gds] npn_unit]
    list [layer_line $lines 26/0] [lindex [layer_line $lines 32/0] 1] [layer_line $lines 51/0]
} -result {{26/0 1 1 700 700 5600 6000} 1 {}}

test npn-layers-3 {the emitter plate becomes a metal2 pin, with the device texts on 63/0} -body {
    set out [file join $scratch npn_single.gds]
    run_step [file join $magic_gds npn_single.gds] $out
    set lines [summary $out npn_unit]
    list [layer_line $lines 10/2] [layer_line $lines 63/0]
} -result {{10/2 1 0 2220 2360 4070 3900} {63/0 E npn13G2}}

test npn-layers-4 {every unit of the array carries the fix through its leaf} -body {
    set out [file join $scratch npn_1to8.gds]
    lassign [run_step [file join $magic_gds npn_1to8.gds] $out] code
    set top [summary $out npn_1to8]
    list $code [layer_line $top 51/0] [layer_line [summary $out npn_unit] 51/0]
} -result {0 {} {51/0 1 0 3060 2630 3230 3630}}

test npn-layers-5 {a layout with no emitter window passes unchanged} -body {
    set source [file join $magic_gds nmos_unit_ring.gds]
    set out [file join $scratch nmos_unit_ring.gds]
    lassign [run_step $source $out] code
    list $code [expr {[summary $source nmos_unit_ring] eq [summary $out nmos_unit_ring]}]
} -result {0 1}

test npn-layers-6 {a missing input fails} -body {
    run_step [file join $scratch none.gds] [file join $scratch none_out.gds]
} -match glob -result {2 {npn_layers: *none.gds*}}

test npn-layers-7 {a file that is not GDS fails} -body {
    set path [makeFile "not a layout" garbled.gds $scratch]
    run_step $path [file join $scratch garbled_out.gds]
} -match glob -result {2 {npn_layers: *garbled.gds*}}

test npn-layers-8 {an emitter window without TRANS fails and writes nothing} -body {
    set path [make_gds [file join $scratch no_trans.gds] 33,0,0,0,70,900 10,0,-300,-300,370,1200]
    set out [file join $scratch no_trans_out.gds]
    list [run_step $path $out] [file exists $out]
} -result {{1 {npn_layers: *no_trans.gds: broken: emitter window without TRANS*}} 0} -match glob

test npn-layers-9 {an emitter window without metal2 over it fails and writes nothing} -body {
    set path [make_gds [file join $scratch no_plate.gds] 33,0,0,0,70,900 26,0,-2000,-2000,2000,2000]
    set out [file join $scratch no_plate_out.gds]
    list [run_step $path $out] [file exists $out]
} -result {{1 {npn_layers: *no_plate.gds: broken: no metal2 over the emitter window*}} 0} -match glob

cleanupTests
