# Primitive instances; each is a cell of signoff/prims.toml

set instances [dict create \
    nmos_unit_ring  {prim::mos_row nmos_unit_ring nmos 1} \
    pmos_unit_ring  {prim::mos_row pmos_unit_ring pmos 1} \
    nmos_four_ring  {prim::mos_row nmos_four_ring nmos 4} \
    ring_odd        {prim::ring_alone ring_odd ptap {0 0 7.3 4.1}} \
    npn_single      {prim::npn_single npn_single} \
    npn_1to8        {prim::npn_centroid npn_1to8}]
