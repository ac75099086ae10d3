Layout of the reference
=======================

The reference is tiled from thirteen arrays, each one primitive of
``prim`` at the counts of vref/sizes.tcl. vref/floorplan.tcl reads the
sizes file through the same reader as the schematic netlist and never
types a finger count, so a change of sizes, and the m4_quarter fault, reach
every array through ``make``. ``make arrays`` prints the floorplan's area
table, then draws each array into build/vref/mag and writes its netlist
from the same description into build/vref/spice (vref/arrays.tcl hands the
list to prims/build.tcl). Each array is a cell of signoff/vref.toml, so
signoff's drc, lvs and pex judge it on its own. vref/top.tcl places the
arrays in the top cell vref and wires them (Top cell, below); ``make
build`` draws all of it and writes the project's extraction that signoff
simulates.

Arrays
------

============== ===================================== ======================= ============ ========
array          devices (units)                       primitive                rows         check
============== ===================================== ======================= ============ ========
vref_legs      MP2 64 (diode), MP1 64, MP4 192,      mirror, strings of 8     4            mirror
               MP6 64, MP7 64, MPT1 64, MPT2 64,
               MPA 32
vref_source    M1 12, M2 48 (strings of 4)           pair, shared gate,       3            centroid
                                                     sources apart
vref_mr1       MR1 31                                long-L stack             1            none
vref_s1        M3 594, M6 12 (strings of 4)          pair, M6 at the centre   3            centroid
vref_s2        M5 32, M7 12 (strings of 4)           pair                     1            centroid
vref_m4        M4 32 (strings of 4)                  group                    2            none
vref_tail1     MTR1 32 (diode), MT1 64               mirror, strings of 16    2            mirror
vref_tail2     MTR2 32 (diode), MT2 64               mirror, strings of 16    2            mirror
vref_cascodes  M3C 16, M5C 16, MC 8                  group                    2            none
vref_a1_load   MA3 2, MA4 2 (strings of 2), MN2 32   group                    2            none
vref_a1_input  MA1 4, MA2 4 (strings of 2), MSD1 1   group, pMOS              1            none
vref_msu       MSU 48, narrow pMOS                   long-L stack             1            none
vref_startup   MSN 24 (strings of 4), MSP 32         group                    1            none
               (one string)
============== ===================================== ======================= ============ ========

Every device of the netlist lies in exactly one array. ``prim::group`` is
the primitive for devices that need no common centroid: each device's
units or strings in one run, the devices in the order given, the rows
filled in turn, and the diffusion breaks where the nets need them only
(no mirrored breaks, which would fall inside a string). A group refuses a
device on the ring's rail, so a source on VSS is the port GND (PWR for VDD
in a pMOS group), joined to the rail in the top cell.

Each array keeps its ports as the primitive names them (DA, DB, G, D1 to
D7, ...), and the floorplan maps them to the reference's nets. The legs
carry pg on G, and d1, v4, v6, vc, vt1, vt2 and a1t on D1 to D7; the loop
pairs carry n3 and v6 (vref_s1) and n5 and VREF (vref_s2) on DA and DB.

Checks
------

The floorplan names the geometry check of each array: the centroid pair
form for the three pairs, the mirror form for the legs and the two tail
mirrors, and none for MR1 and the groups. The dummy and ring checks run on
every array. ``tclsh vref/floorplan.tcl checks`` runs them on the drawn
.mag files, and ``make test`` counts each check once; a check that cannot
run on an array (a missing or unreadable file) fails. At the commit of
this page all 32 checks pass, the centroid and mirror forms at 0.0 nm.

The kit's KLayout LVS deck (the stand-in of doc/kit_lvs.rst) runs on every
array as on the primitives, and matches all thirteen.

Top cell
--------

.. figure:: pictures/vref.png

   vref, 495.6 × 81.6 µm (``make pictures``)

The arrays sit in four rows, each ring 2 µm from its neighbours:

====  ===============================================================
row   arrays, from the left
====  ===============================================================
4     vref_msu, vref_startup, vref_mr1, vref_source
3     vref_legs, vref_a1_load, vref_a1_input
2     vref_tail1, vref_m4, vref_tail2, vref_s2, vref_cascodes
1     vref_s1
====  ===============================================================

vref_s1 is the widest array (495.6 µm) and sets the block's width, so it
has the bottom row to itself. A1's two arrays sit at the legs' right end,
with the start-up and the current source above them, so that pg, x and
a1o run between neighbours, and MR1 sits beside the source on r. The
tail mirrors, M4, the pair on s2 and the cascodes sit between the legs
and the pair on s1, whose nets they carry. The rows are vref/top.tcl's
list, and nothing else chooses a place.

No array draws metal4 or metal5, so the wiring between arrays runs over
them. Every port of an array is reached on its own track: a via2 and a
via3 on the track's metal2 (on a ring, a via1 first) at a spot clear of
the array's own metal3 and of the via1 cuts under the track, a metal4
riser from there to the metal5 bus of its net, and a via4 onto the bus.
The buses run across the block at one pitch (0.8 µm), each from its
leftmost to its rightmost riser, the high-impedance nets and VREF laid
first. A riser takes the free spot nearest the middle of its net's ports
and keeps 0.4 µm from every other riser, of its own net too, so two via4
cuts on one bus never come closer than the 0.22 µm of V4.b (the first
draw put two risers of one net 0.2 µm apart, and the kit's DRC deck
found their via4 cuts).

Every net carries its label on its bus in the top cell, so every net that
a bench or study probes or sets keeps its name in an extraction under a
layout fault; VDD, VSS and VREF are the ports (``port make``, in the
schematic's order). VSS is the only net on the p-tap rings, and every
nMOS of the extraction has its body on VSS and every pMOS on VDD
(tests/top.test, top-14). Wire per net (``tclsh vref/top.tcl plan``,
buses and risers, in µm):

========  ======  ========  ======  ========  ======
net       wire    net       wire    net       wire
========  ======  ========  ======  ========  ======
pg        186.0   x         90.0    a1o       27.4
VREF      173.8   a1t       135.4   a1d       27.4
d1        199.6   n3        135.6   n5        61.4
r         66.2    s1        95.6    s2        52.8
su        60.6    u1        367.8   v4        95.2
v6        157.0   vc        137.2   vt1       43.2
vt2       35.6    VDD       388.4   VSS       732.5
========  ======  ========  ======  ========  ======

vref/top.tcl refuses an array cell that is missing, one whose outline
is not the one that its description at the given sizes has (an array drawn
from other sizes), and one with a port more or less than the floorplan
wires, each with the array's name and ``make arrays`` as the cure
(tests/top.test).

``make build`` draws the arrays, then the top cell (vref/draw_top.tcl in
Magic, from the plan of vref/top.tcl), writes the schematic and the
project's extraction, and runs no sign-off. Both faults build with it
(``make -B build``); the startup_removed patch takes MSP out of
vref/netlist.tcl and out of vref_startup's description in
vref/floorplan.tcl. tests/fault_build.test applies each fault's patch to a
copy of the project, builds it with the fault's own build command and
requires ``signoff extract signoff/vref.toml vref`` to match; a copy
patched in the netlist alone, as the fault was before this layout, does
not match, and ``make build`` itself stops on it, because its extraction
step matches first (tests/cases/startup_netlist_only.patch). The m4_quarter
copy's extraction holds 602 units on the gate v4 (M3's 594 and a quarter
of M4's 32).

The kit's KLayout deck cannot pair the parallel strings of the flat
schematic (doc/kit_lvs.rst). It compares vref with the netlist of its
arrays instead (build/vref/spice/vref_structured.spice, written by
``tclsh vref/top.tcl structured``): each array's own netlist, whose
string cells the deck matches as on the arrays alone, and an instance of
each array on the floorplan's nets. The deck matches it; the same netlist
with x and a1o swapped at A1's inputs does not (tests/kit_lvs.test). That
netlist comes from the same descriptions as the layout, so the match with
the independent schematic rests on signoff's lvs, which passes.

Extraction
----------

signoff simulates every row on an extraction of vref. Magic's
(``signoff extract``, build/extracted/vref.spice) writes each drawn finger
as its own device: 1,812 devices and 2,586 capacitors. The project signs
off its own instead (``extracted`` of vref in signoff/vref.toml):
vref/merge.tcl merges the fingers that share gate, body, length, width
and the two nets of source and drain into one kit instance of w = N µm and
ng = N, as the schematic writes them, sums their diffusion areas and
perimeters, and keeps every capacitor of Magic's as it is. That gives
1,104 instances against the schematic's 1,101 (the shorted dummies of
each rail become one instance each; signoff's lvs drops them), and all of
Magic's capacitance. tests/merge.test holds the fingers and summed widths
of each model and of every set of nets to Magic's, every capacitor line to
Magic's, and one operating point of both at tt, 27 °C within 0.1 mV of
VREF and 0.1 % of the supply current. In a run of that operating point by
hand on the layout of b0f8010, VREF read 0.4598733 V on Magic's and
0.4598732 V merged, the supply 576.68 nA on both, and the merged one took
2.4 s against 4.8 s.

Rows on the extraction
----------------------

With the layout in place, signoff simulates every row on the extraction,
and every row is met; the vref:spec rows have left signoff/pending. The
worst figure of each row and where it falls, from two runs of ``signoff
run signoff/vref.toml`` on 2026-12-26 on the layout and schematic of
b0f8010: one on Magic's extraction, before ``extracted`` was set (23 min
21 s on 8 cores), and one on the project's (13 min 14 s, SIGNOFF PASS;
the vref run inside ``.ci/run`` at b0f8010 printed the same figures):

=============  ===============  ===========================  ===========================
row            limit            Magic's extraction           project's extraction
=============  ===============  ===========================  ===========================
current        at most 1 µA     616.90 nA (ff, 80 °C)        616.90 nA (ff, 80 °C)
tc             at most 150      72.26 ppm/°C (tt)            72.26 ppm/°C (tt)
line           at most 1 %/V    0.352 %/V (ff)               0.353 %/V (ff)
tracking       0.8 to 1.2       1.0111 (tt)                  1.0111 (tt)
mismatch       at most 1.5 %    0.646 % (ff)                 0.748 % (ff)
startup        at most 500 µs   63.9 µs (ss, 80 °C)          64.1 µs (ss, 80 °C)
startup_state  at most 0.01     3.60e-4 (tt, 80 °C)          3.64e-4 (tt, 80 °C)
psrr           at most −40 dB   −49.97 dB (ss)               −50.41 dB (ss)
noise          at most 50 µV    32.48 µVrms (ss)             32.48 µVrms (ss)
area           at most 30,000   40,441 µm²                   40,441 µm²
=============  ===============  ===========================  ===========================

psrr, noise and area are stretch rows. The two extractions agree within
1 % except in two rows. The mismatch row reads 0.646 % on Magic's
extraction and 0.748 % on the project's at ff (0.894 % on the schematic in
the CI run of the parent commit). The kit draws mismatch once per
instance, so the same 40 seeds give other numbers to 1,812 single fingers
than to 1,104 merged instances, and a σ from 40 samples carries about
11 % of itself; the two differ by about 1.5 of those, and no run has
separated the draw from a real change. The ripple at 1 kHz moved by
0.44 dB between the two; on the schematic it read −54.73 dB at ff (same
CI run), so the extraction's capacitance costs 4 to 6 dB of it. The psrr
bench's deck at tt, run by hand on the project's extraction with its
capacitors edited, reads −50.64 dB as it is, −57.21 dB with every
capacitor taken out, −52.19 dB with those to VDD taken out and −55.32 dB
with only those kept. VDD to d1 (54 fF) and to vc (20 fF) carry 0.8 and
0.7 dB; the rest lies in the capacitance between the other nets, much of
it inside the arrays (v4 to v6 212 fF and n3 to s1 189 fF in vref_s1).
vref/second.tcl compared the bench with char/psrr.tcl, which runs on the
joined schematic, and that comparison failed by 6.14 dB against its 3 dB
(``.ci/run`` at b0f8010). It now takes the ripple study on the same
extraction (Studies on the extraction, below): −50.64 dB from the bench
against −50.96 dB from the transient, inside the 3 dB.

Studies on the extraction
-------------------------

``make studies`` runs studies on the netlist that signs off
(build/vref/extracted/vref.spice) outside ``make char``, and writes each
result into char/extracted with the SHA-256 of that netlist. ``make
test`` checks every committed result's checksum against the extraction
it has just built, and a result that ran on another netlist fails with
both checksums printed (tests/extracted.test). vref/second.tcl compares
the noise and psrr benches with these results, since they run on the
same netlist. So far the target holds the ripple run of the psrr study,
the noise study's total, and the loop-gain study with its pulse at the 18
points and the nominal one (MN2, which the study breaks and probes, is
found in the extraction by its nets and named XMN2 in the study's copy),
and the crossings of doc/crossings.rst, all met (doc/crossings.rst, On
the extraction). The start-up study follows. ``make studies`` exits 1
when a study misses its own limits, and ``make test`` fails such a
result as well. From ``make studies`` on the extraction of 88b68aa
(checksum a41f20b0…; the loop-gain study took 9 min 2 s on 8 cores,
the other two 20 s):

=====================================  ==========================  ==========================
figure                                 joined schematic            project's extraction
=====================================  ==========================  ==========================
ripple at 1 kHz, tt, 27 °C             −56.78 dB                   −50.96 dB
noise, 0.1 to 10 Hz, tt, 27 °C         31.46 µVrms                 31.44 µVrms
least phase margin (limit 60°)         71.40° (ss, −20 °C, 1.32 V) 70.48° (ss, −20 °C, 1.32 V)
unity-gain frequency, 19 points        390 to 555 kHz              238 to 328 kHz
least gain margin                      15.4 dB                     20.9 dB
greatest overshoot of x over VREF      4.7 %                       9.2 %
pulse settled (0.1 % by 100 µs)        19 of 19                    19 of 19
=====================================  ==========================  ==========================

The schematic column is char/results (``make char``). The extraction's
capacitance on a1o and x lowers the unity-gain frequency by about 40 %
and takes the margin down by 0.77° to 1.33° at the 19 points, and the gain
margin up.

Strings in the netlist
----------------------

Every string is drawn as a cell with its middle nodes of its own, so the
netlist that signs off, vref/netlist.tcl's folded form
(build/spice/vref.spice), writes every string apart: string j of a device
is NAME_j_1 to NAME_j_LENGTH from the drain, one unit each. Only the
parallel fingers of the devices without strings (M3, MN2, M3C, M5C, MC,
MSD1) are folded into one instance. That took the folded netlist from 281
to 1,101 instances, and a start-up transient of 500 µs at tt from 8.8 s to
32.9 s on one core (one deck on both netlists).

The schematic studies of ``make char`` (loop gain and pulse, noise, PSRR)
and the sizing would take five times as long on it: ``make char`` on the
drawn netlist ran 935 s on 8 cores against 176 s. They therefore run on
the joined form, in which the middle nodes of parallel strings are joined
and each stage is one instance, the netlist of the earlier releases. The
joined form is not the drawn circuit. On the drawn netlist, in that one
``make char`` run (results not kept), the phase margin came out 0.46° to
0.56° lower at every one of the 19 points (worst 70.84° at ss, −20 °C,
1.32 V against 71.40°), the 0.1 to 10 Hz noise 31.47 against 31.46 µVrms,
and the ripple at 1 kHz −56.82 against −56.78 dB. The noise study's
per-device shares read zero on the drawn netlist, because it names the
stages of the joined form. At the operating point at tt, 27 °C, VREF of the
joined form lies 37 µV above the folded one (0.459787 V against
0.459750 V at the end of the start-up transient above; the units form
gives 0.459751 V), and tests/vref_netlist.test (vref-netlist-12) holds
both the units and the joined form to the folded one within 0.1 mV of VREF
and 0.1 % of the supply current. Every sign-off row runs on the folded
form on the schematic and on the project's extraction after layout.

The mismatch row moved most. With strings apart its 40 samples gave
σ/μ of VREF of 0.804, 0.729 and 0.894 % at tt, ss and ff on the schematic
(``.ci/run`` at 2743787, within the row's 1.5 %), 1.34 times the sizing's
prediction at each corner, where the joined netlist sat 1 to 3 % below
it, and vref/second.tcl's band of 0.779 to 1.221 failed. On the project's
extraction the same samples give 0.677, 0.617 and 0.748 % (``.ci/run`` at
b0f8010 on 8 cores), 1.12 to 1.14 times the sizing, inside the band, and
the listed miss has left signoff/pending. The kit draws its offsets once
per instance, and the extraction orders its instances otherwise than the
schematic, so the 40 seeds fall on other devices; no run has separated
that from a change of the circuit.

Before the layout, the vref sign-off run took 11 min 27 s on 8 cores (``time signoff run
signoff/vref.toml``, 2026-12-26), inside the 20 minutes of the plan, and
``.ci/run`` on 2 cores went from 910 s to 2,597 s; the start-up bench with
its nine points and the startup_removed fault's nine are most of it
(note on start-up, the bench's current tolerance).

Run times
---------

The plan's budget is a whole vref sign-off run within 20 minutes on
8 cores and ``make test`` within 60 minutes on 2 cores. Before is the
parent commit 2743787 (every row on the schematic), after is b0f8010 and
5dbade8 of this change (every row on the extraction); each ``make test`` ran through ``.ci/run`` on a clean clone with
an empty HOME, on 8 cores or pinned to 2 (``taskset -c 0,1``), and the
sign-off runs are those inside it (wall time from their logs; spec and
faults as signoff prints them):

=======================  ===============  ===============  ===============  ===============
run                      before, 8 cores  before, 2 cores  after, 8 cores   after, 2 cores
=======================  ===============  ===============  ===============  ===============
vref sign-off, spec      378 s            940 s            380 s            997 s
vref sign-off, faults    413 s            1,064 s          387 s            1,166 s
vref sign-off, whole     792 s            2,005 s          766 s            2,164 s
prims sign-off, whole    17 s             27 s             19 s             26 s
make test                1,287 s          2,650 s          1,345 s          2,895 s
=======================  ===============  ===============  ===============  ===============

Before: ``.ci/run`` at 2743787 on 8 cores (2026-12-26, 781 passed) and
pinned to 2 cores (2026-12-26, 781 passed). After: ``.ci/run`` at b0f8010
on 8 cores (2026-12-26, 809 passed and 4 failed: the mismatch second
number passed under its listed miss and the psrr one failed, both mended
on signoff/pending in the next commit, with no change to what runs) and
pinned to 2 cores at 5dbade8 (2026-12-26, 812 passed, 0 failed). On Magic's
own extraction, with every finger a device, one vref run on 8 cores took
23 min 21 s (spec 698 s, faults 702 s), over the budget; the project's
extraction with the fingers merged (Extraction, above) brought it to
13 min 14 s standing alone (spec 362 s, faults 431 s). In those runs
both budgets hold: the vref run in 12 min 46 s of its 20 minutes on
8 cores, and ``make test`` in 48 min 15 s of its 60 on 2 cores, where the vref run
takes 36 min of it. Scaled by the ratio of the two 8-core vref runs
(1,400 s on Magic's extraction against 793 s), the 2-core ``make test``
on Magic's extraction would come to about 76 minutes. The studies on
the extraction run in a target of their own (``make studies``, above);
``make test`` only checks their checksums. A later ``.ci/run`` at
c4f1fa9, pinned to 2 cores while the crossings and loop-gain studies ran
on the other six, took 3,165 s (824 passed, 0 failed; vref run 2,360 s),
still inside the 60 minutes. The runs beside it are the likely cause
of the 270 s more (its vref run took 196 s more with the same rows); the
checks that it added take seconds.

A later machine ran the same tests slower, and on it neither budget
holds. ``.ci/run`` at ae688bb, which changes documents only, gave
825 passed, 0 failed in 2,252 s on 8 cores (vref run 1,391 s, spec 629 s,
faults 761 s) and in 5,458 s pinned to 2 cores (vref run 4,342 s,
spec 2,048 s, faults 2,293 s), both on 2026-12-26. The vref run takes
23 min 11 s against its 20 minutes on 8 cores, and ``make test`` 91 min
against its 60 on 2. The netlist and the rows are those of 8f0e914, so
the difference lies with the machine. On it the psrr and noise studies on
the extraction took 26 s against 20 s on the earlier one, and no run
looked further into the cause.

Area
----

The floorplan computes each array's area from its description before
anything is drawn (``prim::area``), adds a quarter of the arrays' area for
the wiring between them, and prints the total against the stretch row of
the specification (30,000 µm² for vref.area_um2). The quarter was a
budget for channels between the arrays, made before the top cell was
drawn. ``tclsh vref/floorplan.tcl area``:

================  ==========  ==========  ==================  ============
array             units       area (µm²)  outline (µm)        µm² per unit
================  ==========  ==========  ==================  ============
vref_legs         608         9858.2      391.2 × 25.2        16.2
vref_source       60          1058.4      58.8 × 18.0         17.6
vref_mr1          31          604.8       84.0 × 7.2          19.5
vref_s1           606         8920.8      495.6 × 18.0        14.7
vref_s2           44          1008.0      120.0 × 8.4         22.9
vref_m4           32          518.4       48.0 × 10.8         16.2
vref_tail1        96          1512.0      126.0 × 12.0        15.8
vref_tail2        96          1512.0      126.0 × 12.0        15.8
vref_cascodes     40          846.7       58.8 × 14.4         21.2
vref_a1_load      36          907.2       54.0 × 16.8         25.2
vref_a1_input     9           459.4       34.8 × 13.2         51.0
vref_msu          48          1221.1      127.2 × 9.6         25.4
vref_startup      56          1209.6      144.0 × 8.4         21.6
arrays            1762        29636.6
wiring 25 %                   7409.2
total                         37045.8
================  ==========  ==========  ==================  ============

The total with its allowance is over the stretch row by 7,045.8 µm²
(23.5 %). The arrays alone come to 29,636.6 µm², just under it, so there is
no room left for wiring.

The drawn top cell takes 495.6 by 81.6 µm, 40,441 µm² (signoff's
vref.area_um2 in the vref run at the commit of this page), over the
stretch row by 10,441 µm² (35 %); signoff prints it as a missed stretch
row, which gates nothing. The wiring itself takes no area, because it
runs on metal4 and metal5 over the arrays. The loss is the packing: the
arrays fill 73 % of the box. vref_s1 sets the width at 495.6 µm, the
other rows reach 486.8, 484.0 and 420.0 µm, every row is as high as its
highest array (18.0, 14.4, 25.2 and 18.0 µm), and the three 2 µm gaps
between rows add 6 µm. The M3 trade below would take vref_s1 from
8,920.8 to about 3,400 µm² (by hand), so that the rows could be packed to
a width near the legs' 391 µm.

signoff's figures, from ``signoff run signoff/vref.toml`` at the commit of
this page, equal the floorplan's for every array (vref_legs 9858.2,
vref_source 1058.4, vref_mr1 604.8, vref_s1 8920.8, vref_s2 1008.0,
vref_m4 518.4, vref_tail1 and vref_tail2 1512.0 each, vref_cascodes 846.72,
vref_a1_load 907.2, vref_a1_input 459.36, vref_msu 1221.1, vref_startup
1209.6 µm²); ``make test`` compares every array's ``prim::area`` with
signoff's figure within 2 %.

The next step: the M3 trade
~~~~~~~~~~~~~~~~~~~~~~~~~~~

M3 alone is 594 of the 1,762 units and vref_s1 is 30 % of the arrays'
area, because M3's width sets the headroom of the first tail sink
(doc/sizing.rst). The sizes are not changed here. The trade, to be solved
again with the sizing, is either a wider M3 finger or another way to hold
that headroom. By hand, for a finger of W = 4 µm at the same L: it takes
the same 2.4 µm along a row and 5.0 µm of row height (4 µm of channel and
1 µm of contact ends) against 2.0 µm for W = 1 µm, and vref_s1 spends
3.2 µm of bands a row. That is 2.4 × (5.0 + 3.2) = 19.7 µm² for 4 µm of
width, 4.9 µm² per µm, about 5.4 µm² per µm with the ring and dummies,
against 15.0 µm² per µm now (8920.8 µm² over 594 µm, M6 included). M3 at
594 µm would take about 3,200 µm² and vref_s1 about 3,400 µm² with M6,
some 5,500 µm² less. The total with its allowance would come to about
30,100 µm², at the stretch row; joining the legs' strings of one device
side by side (about 14 µm of each 391 µm row, some 360 µm²) would take
it just under. A W = 4 µm finger is a new leaf, and it changes M3's
mismatch and noise, so the sizing must run again with it.

Pictures
--------

Drawn by ``make pictures`` from the GDS that ``make arrays`` writes.

.. figure:: pictures/vref_legs.png

   vref_legs

.. figure:: pictures/vref_source.png

   vref_source

.. figure:: pictures/vref_mr1.png

   vref_mr1

.. figure:: pictures/vref_s1.png

   vref_s1

.. figure:: pictures/vref_s2.png

   vref_s2

.. figure:: pictures/vref_m4.png

   vref_m4

.. figure:: pictures/vref_tail1.png

   vref_tail1 (vref_tail2 is the same array)

.. figure:: pictures/vref_cascodes.png

   vref_cascodes

.. figure:: pictures/vref_a1_load.png

   vref_a1_load

.. figure:: pictures/vref_a1_input.png

   vref_a1_input

.. figure:: pictures/vref_msu.png

   vref_msu

.. figure:: pictures/vref_startup.png

   vref_startup
