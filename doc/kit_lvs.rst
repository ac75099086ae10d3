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
deck runs go at once. The deck runs in its deep mode (``--run_mode=deep``),
which keeps the cell hierarchy of the layout, so that a string of units
drawn as a cell of its own is compared once, as a subcircuit (see Strings
below). In its default flat mode the layout is flattened before the
compare, whatever its cells.

What the deck is given
----------------------

The layout is the configuration's GDS (``build/gds/CELL.gds``), with top cell
CELL. This is Magic's GDS after ``prims/npn_layers.py``. Magic's own GDS in
``build/gds_magic`` is not usable for the npn cells, because the deck finds
no npn13G2 in it.

The netlist is a CDL copy of ``build/spice/CELL.spice``, written into the
run folder as ``CELL.cdl``. The simulation netlist keeps its X lines. The
deck's reader takes no X line for a kit device (it reads a schematic
without a single device), so the copy turns them into M and Q elements and
keeps the instances of subcircuits, the string cells among them, as X
lines:

========================================================  ====================================================================
simulation netlist                                        CDL copy
========================================================  ====================================================================
``XM1 D G S VSS sg13_lv_nmos w=1u l=2u ng=1``             ``M1 D G S VSS sg13_lv_nmos W=1u L=2u``
``XMD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1``      ``MD1 VSS VSS VSS VSS sg13_lv_nmos W=1u L=2u``
``XQ1_1 C1 B1 E1 VSS npn13G2 Nx=1``                       ``Q1_1 C1 B1 E1 VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1``
``XA_2 DA G SA VSS nmos_string4``                         ``XA_2 DA G SA VSS nmos_string4``
========================================================  ====================================================================

The dummies stay in the copy. The deck purges a device whose terminals all
sit on one net from the extracted netlist only (``purge_devices`` in its
``rfmos_model_mapping.lvs``), but in deep mode it extracts a dummy inside
its leaf, where the body is a pin of its own, so the dummy is not seen as
shorted and reaches the compare. In flat mode the same dummies were purged,
and the copy left them out. The npn13G2 emitter is fixed at 0.07 µm ×
0.9 µm, and the deck compares ``le`` and ``we``, so both are written. Any
other device, parameter or line is refused with its line number, and the
cell fails.

The deck runs with its default options otherwise, which compare the ports
strictly.

Results
-------

The verdict is read from KLayout's own log (``CELL.log``) and report
(``CELL.lvsdb``) in the run folder. A cell matches only when ``run_lvs.py``
exits with 0, the log holds exactly one verdict, "Congratulations! Netlists
match.", followed by its closing run time line, and the report's
cross-reference marks the top cell as matched. The log's "Netlists don't
match" with a report that agrees is a mismatch. The report is read for
every circuit that the deck compared, so a string cell that does not match
makes the cell a mismatch even where the top circuit itself is paired, and
the subcircuit is named with what did not match in it. Anything else fails: a deck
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

========================  ===================================================  =======
cell                      extracted by the deck                                result
========================  ===================================================  =======
pair_3to12_strings_nmos   3 nmos_string4 (A), 6 nmos_strings_4_4 (B)           match
pair_96to3_centre_nmos    A merged to W = 96 µm, B as 3 nmos_string4           match
mirror_1to2_strings_nmos  6 nmos_string16                                      match
stack_48_narrow_pmos      48 sg13_lv_pmos, W = 0.15 µm, L = 2 µm               match
legs_pg_pmos              76 pmos_string8                                      match
========================  ===================================================  =======

Both tables come from ``make kit_lvs`` at this page's last change, run on
2026-12-25, with the rows of more than one row facing each other (note on
primitives, Track bands and areas). On signoff/vref.toml the deck matches
all thirteen arrays of the reference (note on the layout of the
reference).

The top cell vref goes to the deck with the netlist of its arrays, not
with the flat schematic (``kit_lvs::structured``). Given the CDL copy of
build/spice/vref.spice, in which every string is a chain of one-unit
devices, the deck said "Netlists don't match" after "Matching nets $I777
vs. MT1_1_1 from an ambiguous group of nets" (the tail mirrors' strings),
and its flat extraction kept the shorted dummies as one device on each
rail (W = 38 µm on VSS, 10.3 µm on VDD) and a pin for every labelled net;
netgen on that extraction failed pin matching as well. The netlist of the
arrays (build/vref/spice/vref_structured.spice, ``tclsh vref/top.tcl
structured``) holds each array's own netlist, with its string cells and
dummies, and an instance of each array on the floorplan's nets, the
labelled nets as pins. The deck compares it by hierarchy and matches
(``make test`` in ``.ci/run`` at b0f8010, 2026-12-26), and the same netlist with x and a1o
swapped at A1's inputs fails (tests/kit_lvs.test). It is written from the
same descriptions as the layout, so the match with the independent
schematic is signoff's lvs, which passes on vref.

In pmos_unit_ring the VSS port of the p-tap ring reaches no device, and the
deck drops it on both sides, so that port is not compared.

ring_odd holds no device. The deck purges a circuit without devices, once in
``rfmos_model_mapping.lvs`` and once in the default simplification of both
netlists, so nothing is left to compare and it reports a mismatch. In a
run-time copy of the deck with that purge taken out and ``--no_simplify``
given, the same cell matched, with the warning that the layout circuit has
no pins. The ring check and a Magic extraction of one VSS net stand in for
it, as they do for signoff's lvs.

Strings
-------

Until the strings were drawn as cells, pair_3to12_strings_nmos (3 strings
of 4 units against 12) and mirror_1to2_strings_nmos (2 strings of 16
against 4) failed in the deck with "Netlists don't match" and messages
such as "Matching nets $41 vs. A_1_2 from an ambiguous group of nets". The
deck's flat extraction was topologically the CDL copy, and KLayout resolves
the middle nodes of symmetric parallel strings by their names and order
(KLayout issue 1921, "unexpected LVS fail (with ambiguous matching
warnings)", still open). Both cells were listed with 'tool:' rows and
netgen stood in.

Each string is now a cell of its own (see the note on primitives), written
as a subcircuit of the same name, and the deck compares the string once and
the array by hierarchy, where no middle node is left. Three things had to
hold for that, each found by a run of the deck on pair_3to12_strings_nmos:

* Deep mode. In flat mode the string cells are flattened with everything
  else and the compare fails as before.
* Strings that share a contact are one cell. With every string in a cell of
  its own, two neighbours that share a contact both hold it, and the deck
  built all 60 devices in the top circuit, the strings that shared nothing
  as well. The run of strings that share contacts is therefore one cell
  (nmos_strings_4_4 for the B strings on both sides of each A string).
* One gate inside the cell. Without the metal1 bar over the gate pads each
  unit's gate is joined only by the metal2 track in the array, and the deck
  gave nmos_string4 a pin for every gate.
* The n-well over a whole pMOS string. The unit and contact leaves carry
  their own well and the bare diffusion between them had none inside the
  cell, so on legs_pg_pmos the deck gave pmos_string8 a pin for each of its
  7 middle nodes ("layout only: 7 nets, 7 pins") and did not match. With
  the well painted over the cell's frame it matches.

The labels inside a string cell name its contacts and gate in the
extraction (D, G and S, or C0 to Ck and G1 to Gk), the ports of the
subcircuit. A string is symmetric end to end, and the names keep the deck
from pairing its D with the schematic's S.

The hierarchical compare still catches a wrong netlist. tests/kit_lvs.test
runs the deck on pair_3to12_strings_nmos as built against two cases.
tests/cases/kit_lvs_strings_gate.spice puts the gate of string A_2 on DA,
and the deck reports "Netlists don't match (paired, not matching: 2 nets, 1
subcircuit)". In tests/cases/kit_lvs_strings_short.spice the string
subcircuit nmos_string4 holds 3 units against the 4 drawn, and the deck
pairs the top circuit but not the string, which the stand-in reports as
"Netlists don't match; in subcircuit nmos_string4 (layout only: 1 net, 1
device; paired, not matching: 2 nets, 1 device)". Both fail, and both still
fail with a miss:kit_lvs row for the cell, because netgen on the deck's
extraction does not match them either. A test holds each case to the built
netlist but for its faulty lines, so that it cannot go stale unnoticed.

Second compare with netgen
--------------------------

For a listed mismatch where the deck compared the top circuit, we run
netgen on the deck's own extraction (``CELL_extracted.cir`` in the run
folder) against the CDL copy, with the kit's netgen setup::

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
compared no circuit and the row stands as described above. No cell of
signoff/prims.toml is listed for it now. It stays for any cell whose
string shape the deck cannot compare, which the reference's arrays may
bring.

Why the simulation netlist does not match
-----------------------------------------

A first probe, in flat mode, handed the deck the same GDS and netlist that
signoff's lvs passes, and the deck reported a mismatch. The cause is the netlist form.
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
