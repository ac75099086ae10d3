# duffle-ref

duffle-ref is a threshold-voltage reference for IHP SG13G2, built from the
thin-oxide devices sg13_lv_nmos and sg13_lv_pmos. Its output sits near the
nMOS threshold voltage extrapolated to 0 K (0.460 V at tt and 27 °C on the
schematic, dc bench), so it moves with the die's process corner and stays
flat over temperature, and the SiGe front ends read it to learn which
corner the die landed on. VREF drives gates only. Every figure in these
documents holds with the benches' load on VREF, a 10 × 10 µm sg13_lv_nmos
gate (1.1 pF), and no other current. More capacitance slows start-up, and
with 10 pF on VREF the startup row fails at ss. Every nA drawn from VREF,
gate leakage included, is taken from M7's current and lowers VREF. The
layout is tiled from a Tcl library of Magic primitives (unit fingers,
dummies, guard rings, an npn13G2 unit and its 1:8 array, common-centroid
pairs, mirrors and stacks) that later blocks reuse. The reference is a
schematic netlist written from generated sizes (doc/sizing.rst) and a
layout of thirteen arrays, each signed off on its own, placed and wired in
the top cell vref (doc/layout.rst); every row of the specification is
simulated on its extraction.

## Commands

    make          # builds every layout and netlist into build/ and runs signoff
                  # on signoff/prims.toml and signoff/vref.toml
    make build    # all that signoff reads, without running it: the layouts,
                  # the top cell vref, the schematic and the project's
                  # extraction of vref; the faults build with make -B build
    make test     # tcltest suites, make char and make sizes against the
                  # committed results, the same sign-off runs, the sizing's
                  # second numbers, the geometry checks of the reference's
                  # arrays, the areas of the primitives and arrays against the
                  # sign-off runs, the checksums of the studies on the extraction,
                  # the current pulse into the reference and the
                  # kit's KLayout LVS deck on every cell, the top cell vref
                  # included, then prints
                  # signoff/pending; the last line is "N passed, N failed"
    make arrays   # the floorplan's area table, then the reference's arrays and
                  # their netlists into build/vref (doc/layout.rst)
    make top      # the top cell vref: the arrays placed and wired
                  # (vref/top.tcl); tclsh vref/top.tcl plan prints its wire
    make extracted  # Magic's extraction of vref with its parallel fingers
                    # merged (vref/merge.tcl), which signoff simulates
    make studies  # studies on that extraction into char/extracted, each with
                  # the netlist's checksum, which make test compares
    make kit_lvs  # the kit's KLayout LVS deck alone (doc/kit_lvs.rst)
    make pictures # PNGs of the primitive layouts, the arrays and the top cell
                  # for doc/primitives.rst and doc/layout.rst
    make char     # device characterisation, the loop-gain study, the noise study and
                  # the psrr transient into char/results (doc/characterisation.rst,
                  # doc/stability.rst, doc/noise.rst)
    make bode     # Bode plot of the study's worst point, after make char
    tclsh char/startup.tcl   # start-up beyond the sign-off rows, run by hand
                             # (doc/startup.rst); "plot" draws its figure
    tclsh char/body_effect.tcl  # the pairs' body-effect residual, run by hand
                                # (doc/sizing.rst)
    tclsh char/crossings.tcl    # benches and pulse at the range crossings, run
                                # by hand (doc/crossings.rst)
    make sizes    # solves vref/sizes.tcl from char/results (doc/sizing.rst)
    make netlist  # build/spice/vref.spice from the committed vref/sizes.tcl,
                  # parallel fingers folded into one instance, strings apart
                  # as drawn (doc/layout.rst)

Both need PDK_ROOT in the environment; the Makefile sets PDK=ihp-sg13g2.

## Tools

Magic and netgen, KLayout with its Python module ($PYTHON_EXE, else
python3), ngspice, tclsh 8.6 with tcllib and `signoff`, the sign-off command
of the team. Only SIGNOFF PASS, the last line of a `signoff run`, is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which holds every unmet row and every part not built yet.

## Folders

| folder | content |
|---|---|
| leaf/ | hand-drawn Magic leaf cells |
| prim/ | Tcl package `prim`: placement helper, guard ring, MOS row, MOS array with its track bands and drain columns, string cells, common-centroid pair and mirror, npn grid, area before drawing, netlist writer, geometry checks |
| prims/ | the list of primitive instances (with the reference's pMOS legs read from vref/sizes.tcl), the Magic script that draws them, the area comparison with signoff's figures, the npn GDS step and the picture script |
| vref/ | the reference: sizing script, generated sizes, netlist writer, floorplan of its arrays, top cell placement and wiring with its Magic script, the merge of the extraction, second-number and pulse checks |
| benches/ | ngspice decks that signoff runs (dvbe, stack_r, dc, step, startup, temperature, line, psrr, noise) and the tracking command |
| char/ | device characterisation and the loop-gain study (`make char`) with their decks and committed results, the studies on the extraction (`make studies`, results in char/extracted), the plot script for the docs, and studies run by hand |
| signoff/ | configurations, locked limits, pending list |
| tests/ | tcltest suites, cases/, fixtures/ (excerpts of tool output), faults/, kit_lvs/ (the kit LVS stand-in) |
| doc/ | design notes and the design review table |
