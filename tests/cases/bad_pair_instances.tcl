# one good pair and one whose counts have no one-row centroid
set instances [dict create \
    pair_good {prim::pair pair_good nmos 2 2} \
    pair_bad  {prim::pair pair_bad nmos 3 3}]
