# duffle-ref

duffle-ref is a threshold-voltage reference for IHP SG13G2, built from the
thin-oxide devices sg13_lv_nmos and sg13_lv_pmos. Its output sits near the
nMOS threshold voltage extrapolated to 0 K (about 0.48 V at tt), so it moves
with the die's process corner and stays flat over temperature, and the SiGe
front ends read it to learn which corner the die landed on. The layout is
tiled from a Tcl library of Magic primitives (unit fingers, dummies, guard
rings and, later, matched pairs, mirrors, stacks and an npn array) that
later blocks reuse.

## Commands

    make         # builds every layout and netlist into build/ and runs signoff
                 # on signoff/prims.toml and signoff/vref.toml
    make test    # tcltest suites and the same sign-off runs, then prints
                 # signoff/pending; the last line is "N passed, N failed"

Both need PDK_ROOT in the environment; the Makefile sets PDK=ihp-sg13g2.

## Tools

Magic and netgen, KLayout, ngspice, tclsh 8.6 and `signoff`, the sign-off
command of the team. Only SIGNOFF PASS, the last line of a `signoff run`, is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which holds every unmet row and every part not built yet.

## Folders

| folder | content |
|---|---|
| leaf/ | hand-drawn Magic leaf cells |
| prim/ | Tcl package `prim`: placement helper, guard ring, MOS row, netlist writer, geometry checks |
| prims/ | the list of primitive instances and the Magic script that draws them |
| signoff/ | configurations, locked limits, pending list |
| tests/ | tcltest suites, cases/, faults/ |
| doc/ | design notes and the design review table |
