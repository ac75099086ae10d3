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
signoff's drc, lvs and pex judge it on its own. The top cell vref has no
layout yet: the arrays are not placed or wired.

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
form; the studies on the netlist that signs off come with the extraction.

The mismatch row moved most. With strings apart its 40 samples give
σ/μ of VREF of 0.804, 0.729 and 0.894 % at tt, ss and ff (``make test``
at the commit of this page, within the row's 1.5 %), 1.34 times the
sizing's prediction at each corner, where the joined netlist sat 1 to 3 %
below it. vref/second.tcl's band of 0.779 to 1.221 fails, and the case is
listed on signoff/pending (miss:second:mismatch). The kit draws width and
length offsets once per instance without area scaling, which the one-unit
stages of the folded form draw far more often than the stages of the
joined form; that is the likely cause, and it has not been shown by a run.

The vref sign-off run took 11 min 27 s on 8 cores (``time signoff run
signoff/vref.toml``, 2026-12-26), inside the 20 minutes of the plan, and
``.ci/run`` on 2 cores went from 910 s to 2,597 s; the start-up bench with
its nine points and the startup_removed fault's nine are most of it
(note on start-up, the bench's current tolerance).

Area
----

The floorplan computes each array's area from its description before
anything is drawn (``prim::area``), adds a quarter of the arrays' area for
the wiring between them, and prints the total against the stretch row of
the specification (30,000 µm² for vref.area_um2). The quarter is a budget
for the channels between thirteen arrays, not a measured figure; the top
cell will give the real one. ``tclsh vref/floorplan.tcl area``:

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
