# one good mirror and one whose ratio is not a whole number
set instances [dict create \
    mirror_good {prim::mirror mirror_good nmos {1 2}} \
    mirror_bad  {prim::mirror mirror_bad nmos {1 2.5}}]
