# Primitive instances; each is a cell of signoff/prims.toml

set instances [dict create \
    nmos_unit_ring  {prim::mos_row nmos_unit_ring nmos 1} \
    pmos_unit_ring  {prim::mos_row pmos_unit_ring pmos 1} \
    nmos_four_ring  {prim::mos_row nmos_four_ring nmos 4} \
    ring_odd        {prim::ring_alone ring_odd ptap {0 0 7.3 4.1}} \
    npn_single      {prim::npn_single npn_single} \
    npn_1to8        {prim::npn_centroid npn_1to8} \
    pair_abba_nmos  {prim::pair pair_abba_nmos nmos 2 2} \
    pair_abba_pmos  {prim::pair pair_abba_pmos pmos 2 2} \
    pair_2d_nmos    {prim::pair pair_2d_nmos nmos 4 4 -rows 2} \
    pair_1to16_nmos {prim::pair pair_1to16_nmos nmos 2 32 -rows 2} \
    pair_1to4_nmos  {prim::pair pair_1to4_nmos nmos 2 8 -gates shared -sources separate} \
    mirror_1to4_nmos {prim::mirror mirror_1to4_nmos nmos 4} \
    mirror_legs_pmos {prim::mirror mirror_legs_pmos pmos {1 1 2 3} -rows 2} \
    stack_16_nmos   {prim::stack stack_16_nmos nmos 16} \
    stack_64_nmos   {prim::stack stack_64_nmos nmos 64} \
    pair_3to12_strings_nmos {prim::pair pair_3to12_strings_nmos nmos 3 12 -rows 3 \
        -gates shared -sources separate -series 4} \
    pair_96to3_centre_nmos {prim::pair pair_96to3_centre_nmos nmos 96 3 -rows 3 -series {1 4}} \
    mirror_1to2_strings_nmos {prim::mirror mirror_1to2_strings_nmos nmos 2 -reference 2 -rows 2 \
        -series 16} \
    stack_48_narrow_pmos {prim::stack stack_48_narrow_pmos pmos_narrow 48}]


# the reference's pMOS legs on pg at the committed sizes
source [file join [file dirname [file normalize [info script]]] legs.tcl]
dict set instances legs_pg_pmos [list prims::legs legs_pg_pmos \
    [file join [file dirname [file dirname [file normalize [info script]]]] vref sizes.tcl] 4]
