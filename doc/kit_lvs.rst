Kit LVS stand-in
================

signoff's lvs check extracts with Magic and matches with netgen, while the
specification names the kit's KLayout LVS deck. We run that deck ourselves
on every cell that a sign-off configuration lists, as part of ``make test``.
The runner is ``tests/kit_lvs/run.tcl``, and it can also be run alone::

    tclsh tests/kit_lvs/run.tcl signoff/prims.toml

The cells and their files come from the configuration's ``[library]`` and
``[[cell]]`` entries, and the kit from its ``kit`` key. Each cell gets its own
run folder ``build/kit_lvs/CELL``, which is emptied first, and at most three
deck runs go at once.

What the deck is given
----------------------

The layout is the configuration's GDS (``build/gds/CELL.gds``), with top cell
CELL. This is Magic's GDS after ``prims/npn_layers.py``. Magic's own GDS in
``build/gds_magic`` is not usable for the npn cells, because the deck finds
no npn13G2 in it.

The netlist is a CDL copy of ``build/spice/CELL.spice``, written into the
run folder as ``CELL.cdl``. The simulation netlist keeps its X lines and its
dummies. The deck's reader takes no X line for a kit device (it reads a
schematic without a single device), so the copy turns them into M and Q
elements:

========================================================  ====================================================================
simulation netlist                                        CDL copy
========================================================  ====================================================================
``XM1 D G S VSS sg13_lv_nmos w=1u l=2u ng=1``             ``M1 D G S VSS sg13_lv_nmos W=1u L=2u``
``XMD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1``      left out
``XQ1_1 C1 B1 E1 VSS npn13G2 Nx=1``                       ``Q1_1 C1 B1 E1 VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1``
========================================================  ====================================================================

A device whose terminals all sit on one net is left out, because the deck
purges such devices from the extracted netlist only (``purge_devices`` in its
``rfmos_model_mapping.lvs``). The npn13G2 emitter is fixed at 0.07 µm ×
0.9 µm, and the deck compares ``le`` and ``we``, so both are written. Any
other device, parameter or line is refused with its line number, and the
cell fails.

The deck runs with its default options, which compare the ports strictly.

Results
-------

The verdict is read from KLayout's own log (``CELL.log``) and report
(``CELL.lvsdb``) in the run folder. A cell matches only when ``run_lvs.py``
exits with 0, the log holds exactly one verdict, "Congratulations! Netlists
match.", followed by its closing run time line, and the report's
cross-reference marks the top cell as matched. The log's "Netlists don't
match" with a report that agrees is a mismatch. Anything else fails: a deck
that cannot start or exits non-zero, a missing log or report, a log or
report that is cut short or cannot be read, or a log and report that
disagree. Note that ``run_lvs.py`` exits with 0 on a mismatch, and its
closing summary prints "Status PASS" when KLayout has stopped with an error,
so neither is used.

A mismatch whose cause is neither our GDS nor our netlist is listed on
signoff/pending as ``miss:kit_lvs:CELL`` with what the deck said, starting
with "tool:" where the deck is at fault. Such a cell is printed as MISS and
counts neither as passed nor as failed. A row for a cell that matches, or
that names no listed cell, fails, and a row never covers a deck that reached
no verdict.

On signoff/prims.toml the deck gave:

===============  ============================================  =======================================================
cell             extracted by the deck                         result
===============  ============================================  =======================================================
nmos_unit_ring   one sg13_lv_nmos, W = 1 µm, L = 2 µm          match
pmos_unit_ring   one sg13_lv_pmos, W = 1 µm, L = 2 µm          match
nmos_four_ring   one sg13_lv_nmos, W = 4 µm (fingers merged)   match
ring_odd         no circuit                                    Netlists don't match, and no circuit was compared
npn_single       one npn13G2, Nx = 1, m = 1                    match
npn_1to8         npn13G2 with m = 1 (Q1) and m = 8 (Q8)        match
===============  ============================================  =======================================================

The instances at the reference's string shapes gave:

========================  ======================================  ====================================================
cell                      extracted by the deck                   result
========================  ======================================  ====================================================
pair_3to12_strings_nmos   60 sg13_lv_nmos, W = 1 µm, L = 2 µm     Netlists don't match (ambiguous nets), netgen: match
pair_96to3_centre_nmos    A merged to W = 96 µm, B as 12 units    match
mirror_1to2_strings_nmos  96 sg13_lv_nmos in 6 strings of 16      Netlists don't match (ambiguous nets), netgen: match
stack_48_narrow_pmos      48 sg13_lv_pmos, W = 0.15 µm, L = 2 µm  match
========================  ======================================  ====================================================

In pmos_unit_ring the VSS port of the p-tap ring reaches no device, and the
deck drops it on both sides, so that port is not compared.

ring_odd holds no device. The deck purges a circuit without devices, once in
``rfmos_model_mapping.lvs`` and once in the default simplification of both
netlists, so nothing is left to compare and it reports a mismatch. In a
run-time copy of the deck with that purge taken out and ``--no_simplify``
given, the same cell matched, with the warning that the layout circuit has
no pins. The ring check and a Magic extraction of one VSS net stand in for
it, as they do for signoff's lvs.

Second compare with netgen
--------------------------

Two cells are built from parallel strings of series units.
pair_3to12_strings_nmos has 3 strings of 4 units against 12 strings of 4,
and mirror_1to2_strings_nmos has 2 against 4 strings of 16. The deck reports
"Netlists don't match" on both, with messages such as "Matching nets $41
vs. A_1_2 from an ambiguous group of nets". Its own extracted netlist
(``CELL_extracted.cir`` in the run folder) is nevertheless topologically
identical to the CDL copy. A graph-isomorphism check finds them identical,
and KLayout's NetlistComparer passes or fails the same pair depending only
on the net names and the device order. The fault lies in how KLayout
resolves ambiguous nets in symmetric series strings, reported as KLayout
issue 1921, "unexpected LVS fail (with ambiguous matching warnings)", which
is still open.

Both cells are listed on signoff/pending with a reason starting with
"tool:", but the deck's word alone is not taken for them. For a listed
mismatch where the deck compared the top circuit, we run netgen on the
deck's extraction against the CDL copy, with the kit's netgen setup::

    netgen -batch lvs "RUNDIR/CELL_extracted.cir CELL" "RUNDIR/CELL.cdl CELL" \
        $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl RUNDIR/netgen.out

The listed miss stands only when netgen's report ``netgen.out`` gives the
final result "Circuits match uniquely." and does not say "Property errors
were found.". The setup merges no series MOS devices and compares W and L
within 1 %, so every unit of a string is matched on its own. The cell is
then printed as MISS, with "netgen on the deck's extraction: circuits match
uniquely" after the row's reason. Anything else fails the cell, including a
missing netgen or setup file, a non-zero exit, a report without a final
result, "Netlists do not match", a failed pin match and property errors.
Note that netgen exits with 0 when it cannot find the cell in a netlist,
and then writes no report.

The second compare never runs for an unlisted mismatch, which fails as
before. It does not run for ring_odd either, because there the deck
compared no circuit and the row stands as described above. On
signoff/prims.toml netgen matched both string cells uniquely, with 60 and 96
devices on each side.

Why the simulation netlist does not match
-----------------------------------------

A first probe handed the deck the same GDS and netlist that signoff's lvs
passes, and the deck reported a mismatch. The cause is the netlist form.
This run shows it::

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
        --layout=build/gds/nmos_unit_ring.gds \
        --netlist=build/spice/nmos_unit_ring.spice \
        --topcell=nmos_unit_ring --run_dir=build/probe_x

It ends with "ERROR : Netlists don't match", and the report's schematic
section is empty, while the extracted netlist holds the one nMOS with ports
D, G, S and VSS. With M elements and the dummies still in, the dummies
(merged into one device of W = 2 µm) are the only unmatched device. With the
CDL copy the cell matches. The pin and label layers (Metal1 and Metal2 text,
8/25 and 10/25), the port names, the top cell name and the device sizes were
the same in all three runs, and a CDL line with lower-case ``w``, ``l`` and
``ng=1`` matched too.
