# one good instance and one whose ring box is negative
set instances [dict create \
    ring_good {prim::ring_alone ring_good ptap {0 0 2.4 1.2}} \
    ring_bad  {prim::ring_alone ring_bad ptap {0 0 -2.4 1.2}}]
