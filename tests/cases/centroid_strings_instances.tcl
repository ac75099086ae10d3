# String pairs and mirrors for the hand-computed centroid cases. The moved
# and swapped variants take their strings in a given order, drawn as the
# generators draw theirs.

proc strings_pair {name rows} {
    lassign [prim::string_rows $rows {A {DA GA S} B {DB GB S}} {A 4 B 4}] slots devices
    prim::mos_array $name nmos {DA DB GA GB S VSS} $slots $devices {{S DA DB} {GA GB}}
}

proc strings_mirror {name rows} {
    lassign [prim::string_rows $rows {R {G G S} M1 {D1 G S}} {R 16 M1 16}] slots devices
    prim::mos_array $name nmos {G D1 S VSS} $slots $devices {{S G D1} G}
}

set instances [dict create \
    pair_3to8 {prim::pair pair_3to8 nmos 3 8 -series 4} \
    pair_3to8_moved {strings_pair pair_3to8_moved {{B B A B B B A B A B B}}} \
    mirror_1to2 {prim::mirror mirror_1to2 nmos 2 -series 16} \
    mirror_1to2_swapped {strings_mirror mirror_1to2_swapped {{R M1 M1}}}]
