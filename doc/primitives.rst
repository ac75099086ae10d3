Primitives
==========

The reference is tiled from a few generated primitives, each drawn from the
leaf cells and checked on its own before it is used. This page covers the
MOS arrays: pairs, mirrors and stacks. The unit finger, the leaves and the
guard ring are described in the note on leaf cells, and the npn array in
the note on the ΔVBE bench.

MOS arrays
----------

Every MOS primitive is built by ``prim::mos_array`` from rows of slots. A
slot is one unit finger (W = 1 µm, L = 2 µm) of a named device, and each
device has a drain, a gate and a source net. Along a row we turn every
finger so that neighbours share a contact wherever they have a net in
common. Where they have none, the diffusion is broken and each side gets
its own contact, 0.4 µm apart. The orientations are picked for the fewest
breaks (a short dynamic program over the row), and the breaks are then
mirrored about the middle and used in every row. The slots of all rows
therefore line up, and they sit symmetrically about the middle of the row,
so a symmetric arrangement of devices is also symmetric on silicon.

Each row starts and ends with a dummy finger on its own diffusion, tied to
the ring beside it on metal1. A row has its source and drain tracks on its
contact side and its gate tracks on the other, all on metal2 across the
whole row, one net per track at a pitch of 0.8 µm. A contact drops to its
net's track on metal1, and a gate rises to its track the same way. A net
with more than one track (one in each band, or one under and one over a
row as in a mirror's diode) is joined by a metal3 column over the units,
placed where no via1 lies below. The whole array sits in the device's guard
ring: p-tap on VSS for nMOS, and for pMOS an n-well ring on VDD with a
p-tap ring around it.

Every other row is turned upside down, so the rows face each other in
pairs: rows 1 and 2 across one band of gate tracks, rows 2 and 3 across
one band of contact tracks, and so on. A band holds the tracks of the row
below it, nearest that row first, then those of the row above, and the
farthest track of each is one track where both carry the same net (S of
two contact lists, G of two gate lists). Drops from the two rows meet only
on that track, so no drop crosses another net's drop. Two rows of a mirror
with one gate net are therefore 0.4 µm apart, with the G track between
them.

Nets named as columns leave each contact on a short metal2 stub to a metal3
column instead of a track across every row. Each row gets one stub track
on its contact side, nearest the row. A contact's stub runs to the nearest
column spot over a unit that its net already holds (counted 20 µm nearer)
or that is free, clear of the other nets' stubs on that track, and the
column runs the height of the array. A column net with tracks of its own
(G, whose gate tracks cross every column) needs nothing more; one without
(each output drain) gets one track in a band under the lowest row's tracks,
labelled there. The mirror generator draws its drains this way when it has
more than one output, so a mirror of k outputs carries one stub track a
row and k tracks in all instead of k + 1 tracks under every row.

The netlist comes from the same description, one X line per finger
(XA1, XA2, ... for device A, XM1_1, ... where the name ends in a digit, and
the bare name for a device of one unit) and one per dummy (XD1, ...), with
every terminal of a dummy on the rail. A string of units is one instance
of its own cell (see Strings below).

Besides the two unit fingers there is a narrow pMOS family (W = 0.15 µm,
L = 2 µm) for the start-up pull-up. Its contact end widens the diffusion
for the contact on one side only, so it faces its unit and a contact is
never shared by two narrow units. The array refuses such a row, and in
practice the family is used for stacks, whose inner nodes carry no
contact.

Strings
-------

The reference draws most devices as strings of units in series, which
raises their density without a longer unit. The pair and mirror
generators take a series length (``-series N``). Each unit of the
arrangement then becomes a string of N slots next to each other in one
row, joined by bare diffusion 0.4 µm long, with contacts only at its two
ends. Each string is turned so that it shares an end contact with its
neighbour where their nets allow it, and a break of the diffusion never
falls inside a string.

A string is drawn as a cell of its own, ``prim::string_cell``. The cell
nmos_string4, for example, holds a contact, four units with bare diffusion
between them and the closing contact, so every diffusion of its four
devices lies inside it. One metal1 bar over the four gate pads joins the
gates inside the cell, and the labels D, G and S name its contacts and its
gate. A string placed the other way round is the same cell mirrored, which
draws the same shapes because the cell is symmetric about its middle. The
cell is written as a subcircuit of its own name, with the ports D G S B and
its stages M1 to MN from the drain::

    .subckt nmos_string4 D G S B
    XM1 D G n1 B sg13_lv_nmos w=1u l=2u ng=1
    ...
    XM4 n3 G S B sg13_lv_nmos w=1u l=2u ng=1
    .ends nmos_string4

and the array holds one instance per string, named after its device and
its number J, counted from the bottom row (``XA_2 DA G SA VSS
nmos_string4``). Strings that share a contact in a row are drawn as one
cell instead. As cells of their own, each holding the shared contact, they
were extracted flat by the kit's KLayout deck, and the whole array with
them (see the note on the kit LVS stand-in). Two strings of 4 with a contact between them are the cell
nmos_strings_4_4, whose ports are the contacts C0, C1 and C2 from the
left, the gates G1 and G2 and the body B, and whose instance is named after
both strings (``XB_1_B_2 SB DB SB G G VSS nmos_strings_4_4``). Single units,
dummies and the long-L stacks stay flat in the array. Within a row the
array checks that every string sits in consecutive slots in order from one
end and has one gate, and refuses it otherwise.

A pMOS string cell also paints the n-well over its whole frame. The unit
and contact leaves carry their own well, the bare diffusion between them
does not, and without the paint the kit's deck gave each of the 7 gaps of
pmos_string8 a pin of its own and did not match legs_pg_pmos.

When strings became cells (8d56a2a), the cells drew exactly the shapes of
the flat arrays they replaced apart from the gate bars: a one-off
comparison, a scratch script (not kept) that flattened each .mag with the
geometry check's reader and compared the rects with those built at
6907ee6, found pair_3to12_strings_nmos, mirror_1to2_strings_nmos and
pair_96to3_centre_nmos different only by their 15, 6 and 3 gate bars, and
``signoff run signoff/prims.toml`` gave the same areas as before. The rows
have faced each other since (Track bands below), which moved the rows and
changed the areas. tests/string.test holds the areas and centroids of the
four string instances to the figures of the latest run in the tables
below.

The middle nodes of parallel strings stay apart. No strap joins them,
and every string has nodes of its own inside its cell, as drawn, so LVS
compares every stage. The reference's netlist does the same: its folded
form, the one that signs off, writes every string apart, and only its
joined form, which the schematic studies run, joins the middle nodes of
parallel strings (note on the layout of the reference).

Common-centroid pairs
---------------------

``prim::pair NAME TYPE A B ?-rows ROWS? ?-gates shared|separate?
?-sources shared|separate? ?-series N | {NA NB}?`` draws A units (or
strings) of device A against B of device B. The drains are always
separate. The defaults are one row, separate gates, a shared source and
single units, which is the shape of a differential pair.

============  ========================  =============================
option        ports                     use
============  ========================  =============================
gates         G, or GA and GB           shared for a mirror (M1, M2)
sources       S, or SA and SB           shared for the loop pairs
always        DA, DB, VSS (pMOS: VDD)   drains, rail
============  ========================  =============================

In one row the arrangement is mirror-symmetric about the middle, so A and
B share the centroid of the row. Equal counts alternate from the ends
(ABBA). Otherwise the scarcer device is spread evenly over each half and
the device with an odd count takes the middle slot. When both counts are
odd, no mirror-symmetric row exists, and the generator refuses the pair
(a 3:3 row, for example).

In more rows each row holds the same share of A and of B, so both counts
must divide by the number of rows. Each row is then arranged as above, and
with equal shares every other row swaps A and B (ABBA over BAAB). When
both shares are odd, as in 2:2 in two rows, the lower row is spread and
the next row is the lower one turned through 180 degrees, which is the
familiar cross-coupled quad. Such rows pair off, so their number must be
even. A refused pair stops ``make layout`` before any file is written.

With strings the counts are strings, and A and B may have lengths of
their own (``-series {1 4}``: single units of A, strings of four of B).
Strings of unequal length cannot swap places from row to row or turn
through 180 degrees without their ends falling out of line, so such a
pair keeps every row alike and is refused where its rows would have to
turn.

==================  ====  ======  ====  ========  ========  ===================================
cell                type  A:B     rows  gates     sources   arrangement (bottom row first)
==================  ====  ======  ====  ========  ========  ===================================
pair_abba_nmos      nmos  2:2     1     separate  shared    ABBA
pair_abba_pmos      pmos  2:2     1     separate  shared    ABBA
pair_2d_nmos        nmos  4:4     2     separate  shared    ABBA, BAAB
pair_1to16_nmos     nmos  2:32    2     separate  shared    B×8 A B×8 in both rows
pair_1to4_nmos      nmos  2:8     1     shared    separate  BBABB BBABB
==================  ====  ======  ====  ========  ========  ===================================

pair_1to16_nmos is the shape of the loop pairs M3–M6 and M5–M7, which share
a source and come out near 1:16. pair_1to4_nmos is the shape of M1 and M2,
which share a gate but not a source, so every A unit stands on its own
diffusion between two breaks.

The string pairs are drawn at the shapes of the reference's sizes:

=========================  ====  ===================  ====  ========  ========  ===========================
cell                       type  A:B                  rows  gates     sources   arrangement of each row
=========================  ====  ===================  ====  ========  ========  ===========================
pair_3to12_strings_nmos    nmos  3:12, strings of 4   3     shared    separate  B B A B B
pair_96to3_centre_nmos     nmos  96 units : 3 of 4    3     separate  shared    16 A, one B string, 16 A
=========================  ====  ===================  ====  ========  ========  ===========================

pair_3to12_strings_nmos is the shape of M1 and M2 (3 strings of 4 against
12), with one A string in the middle of each row. pair_96to3_centre_nmos
is the shape of M3 with M6: a large single-finger device with the small
one in strings of 4 at its centre, one string in the middle of each row,
so the B strings form a column at the centre of the array.

Mirrors
-------

``prim::mirror NAME TYPE RATIOS ?-reference UNITS? ?-rows ROWS?
?-series N?`` draws a diode-connected reference of UNITS units (one by
default) and one output per entry of RATIOS, each with its ratio times the
reference's units. With a series length every unit is a string of N. All
devices share the source S and the gate G, the reference's drain is G, and
output k drives Dk. A ratio may be below one (0.5 of a reference of 8
strings is 4), but the product must be a whole number. A ratio that is not
a positive number, one that gives no whole number of units, an empty list,
or a unit total that does not fill the rows evenly is refused before
anything is written.

Where the counts allow it, the rows are turned through 180 degrees onto
themselves: the slot at row r, place c holds the same device as the slot at
row R−1−r, place C−1−c (``prim::centred_rows``). Every device then has its
centroid in the middle of the array, and since every other row is drawn
upside down, the turned rows are the same rows on silicon. That needs every
count even, except that one odd count may take the middle slot of an odd
number of rows of odd length. The reference takes the slots of the lower
half nearest the middle, weighing one place along a row as 2.4 µm × N / 4
µm rows for strings of N, and the other devices are spread over the rest of
the lower half, each slot to the device furthest behind its share of the
slots so far. Where the counts do not allow it, the whole sequence is
interleaved that way and fills the rows in turn, and the centroids are not
held. The reference's drain contact reaches the gate track through a metal3
column, which is the diode. With more than one output the drains and G
leave on metal3 columns (see MOS arrays).

=========================  ====  ============================  ====  ==================================
cell                       type  outputs                       rows  slots (bottom row first)
=========================  ====  ============================  ====  ==================================
mirror_1to4_nmos           nmos  4                             1     M1 M1 R M1 M1
mirror_legs_pmos           pmos  1, 1, 2, 3                    2     M4 M3 R M1, M4 M2 M3 M4
mirror_1to2_strings_nmos   nmos  2, strings of 16              2     M1 R M1, M1 R M1 (strings)
legs_pg_pmos               pmos  1, 3, 1, 1, 1, 1, 0.5 of 8    4     19 strings of 8 a row (below)
=========================  ====  ============================  ====  ==================================

mirror_legs_pmos is an early shape of the reference's pMOS legs. Its lower
row has D3 beside G, which cannot share a contact, so both rows break in
the middle. Its odd counts cannot turn onto themselves, so it is
interleaved in order, its outputs do not share the reference's centroid,
and the mirror form of the centroid check (below) is not run on it.
mirror_1to2_strings_nmos is the shape of the tail mirrors, MTR1 of 2
strings of 16 against MT1 of 4, with the diode string in the middle of
each row.

Long-L stack
------------

``prim::stack NAME TYPE N`` puts N unit fingers in series on one gate G,
from port A to port B. Neighbouring units are joined by bare diffusion
0.4 µm long, so the row has diffusion contacts only at its two ends, and
the netlist holds N devices with inner nodes N1 to N(N−1). LVS therefore
compares every finger that is drawn. stack_16_nmos and stack_64_nmos are
the two lengths that MR1 is expected to need.

stack_48_narrow_pmos is the start-up pull-up's stack, 48 units of the
narrow pMOS in series (the count of vref/sizes.tcl), in an n-well ring tied
to VDD with the p-tap ring around it. The narrow leaves keep the 2 µm
frame of the unit fingers, so the rows, rings and ties of the array are
the same as for any other pMOS stack.

The stack stands in for a resistor, so we measure it as one. The stack_r
bench of signoff/prims.toml drives the extracted stack_16_nmos and the
extracted nmos_unit_ring with the gate at 0.48 V and both ends at 0 V, and
takes the resistance from a 1 Hz small signal around VDS = 0, the limit of
deep triode. Every unit then sits at exactly the same bias. A DC drop of
1 mV per unit read the stack about 4 % high, because the upper units stand
on a raised source, and that would leave a stack short of one unit (15/16)
inside a 5 % band. tests/stack.test requires the stack to lie within 5 % of
16 times the unit and the unit between 10 kΩ and 60 kΩ, and it shows that a
15-unit stand-in fails. Results of ``signoff sim signoff/prims.toml stack_r
--corner C``:

======  ==========  ========  =====================
corner  stack (kΩ)  unit (kΩ)  stack / (16 × unit)
======  ==========  ========  =====================
tt      359.0       22.44      0.99983
ss      467.3       29.21      0.99995
ff      289.0       18.07      0.99945
======  ==========  ========  =====================

The pMOS legs
-------------

legs_pg_pmos is the reference's array on pg at the counts of vref/sizes.tcl,
read by prims/legs.tcl through the same reader as the schematic netlist:
the diode MP2 and the legs MP1, MP4, MP6, MP7, MPT1 and MPT2 at their
multiples of the leg's strings (leg 8), A1's tail MPA at a1_tail strings,
every string of the legs' series length (8), in four rows in one n-well
ring. A change of sizes reaches it through ``make layout``.

======  ======  ======  =======  =====
port    device  drain   strings  units
======  ======  ======  =======  =====
G       MP2     pg      8        64
D1      MP1     d1      8        64
D2      MP4     v4      24       192
D3      MP6     v6      8        64
D4      MP7     vc      8        64
D5      MPT1    vt1     8        64
D6      MPT2    vt2     8        64
D7      MPA     a1t     4        32
S, VDD  source and well  VDD
======  ======  ======  =======  =====

Rows from the bottom, one string of 8 a place (R the diode, k for Dk)::

    2 1 3 4 2 5 6 2 7 R 2 1 3 2 4 5 6 2 2
    1 3 4 2 5 6 2 7 R R R 2 1 3 2 4 5 6 2
    2 6 5 4 2 3 1 2 R R R 7 2 6 5 2 4 3 1
    2 2 6 5 4 2 3 1 2 R 7 2 6 5 2 4 3 1 2

The rows turn through 180 degrees onto themselves, so the diode and every
output have their centroid at (193.000, 5.400) µm and the mirror form
passes with every offset 0.0 nm; the diode holds the middle string of
every row and the two beside it in the middle rows. Neighbouring strings
of different devices cannot share a drain contact, and the breaks that
one row needs are made in all four, so all 18 joints between strings are
breaks and every string is a cell pmos_string8 of its own (76 in all).
Strings of one device side by side would share their drains and remove
the breaks, about 14 µm of each row; the arrangement does not try that
yet.

The array is 391.2 by 25.2 µm, 9858.2 µm² in signoff's figure, against
about 16,600 µm² that the release-1 scheme would give it (nine tracks
under every row; the figure of the plan's review). By hand: 152 slots of
2.4 µm and 18 breaks of 0.8 µm put the right dummy's edge at 386.0 µm;
the rows stand at 0, 2.4, 6.4 and 8.8 µm (a gate band of one track, a
contact band of a stub track, S and a stub track), the top contact band
ends at 12.0 µm and the lowest drain track at −6.8 µm. The n-well ring
around that box with 0.6 and 1.0 µm of clearance rounds up to 323 by 18
segments of 1.2 µm, 0.8 µm wide, and the p-tap ring around it to 325 by
20 segments, 0.6 µm wide: 391.2 by 25.2 µm, 9858.24 µm² (tests/area.test,
area-10).

Track bands and areas
---------------------

Facing rows and drain columns changed the arrays of more than one row and
the mirror of four outputs; the single rows are drawn as before. Areas from
``signoff run signoff/prims.toml`` at 8d56a2a (before) and at 745dae3
(after), both on 2026-12-25 and both SIGNOFF OPEN, open only on the listed
lvs item of ring_odd; drc, lvs and pex pass on every other cell:

=========================  ============  ===========  ========
cell                       before (µm²)  after (µm²)  change
=========================  ============  ===========  ========
pair_2d_nmos               276.48        253.44       −8.3 %
pair_1to16_nmos            743.04        681.12       −8.3 %
pair_3to12_strings_nmos    1199.52       1058.40      −11.8 %
pair_96to3_centre_nmos     1982.88       1749.60      −11.8 %
mirror_legs_pmos           465.12        355.68       −23.5 %
mirror_1to2_strings_nmos   1663.20       1512.00      −9.1 %
legs_pg_pmos               (new)         9858.24
=========================  ============  ===========  ========

nmos_unit_ring, pmos_unit_ring, nmos_four_ring, ring_odd, npn_single,
npn_1to8, pair_abba_nmos, pair_abba_pmos, pair_1to4_nmos, mirror_1to4_nmos,
stack_16_nmos, stack_64_nmos and stack_48_narrow_pmos kept their areas.

Area per unit (W = 1 µm, L = 2 µm; 0.15 µm for the narrow pMOS) of each
shape, from the same run, for the floorplan's budget. The ring and the
dummies are shared by more units in a larger array, so a figure holds for
arrays of about the size of its instance:

======================  =========================  =====  ==========  ============
shape                   instance                   units  area (µm²)  µm² per unit
======================  =========================  =====  ==========  ============
pair of strings         pair_3to12_strings_nmos    60     1058.40     17.6
2-D centroid            pair_96to3_centre_nmos     108    1749.60     16.2
string mirror           mirror_1to2_strings_nmos   96     1512.00     15.8
leg array               legs_pg_pmos               608    9858.24     16.2
long-L stack            stack_64_nmos              64     1175.04     18.4
long-L stack, narrow    stack_48_narrow_pmos       48     1221.12     25.4
======================  =========================  =====  ==========  ============

``prim::area DESC`` returns the area of a description before anything is
drawn: the outline of every placed leaf (string cells by their frames) and
every painted shape, the rings included. It refuses a description without a
name, placements or paint, and a placement or shape that is not whole
numbers. ``tclsh prims/areas.tcl REPORT.json`` builds every instance of
prims/instances.tcl and compares its area with signoff's CELL.area_um2 in
the report of a run, within 2 %; ``make test`` runs it after the prims run
and counts each instance once. On the run above every instance agrees to
0.00 %, because signoff measures the same outline.

Centroid check
--------------

``tclsh prim/geometry.tcl centroid FILE.mag`` reads the generated layout and
the leaves it places, and nothing of the generator. It flattens the cells,
joins the conductors into nets through contacts and vias, and names the nets
from the port labels of the top cell. From the net labelled DA the check
walks through every channel (the nmos or pmos layer of a finger) whose
source or drain lies on that net to the net on the channel's other side,
and on through the next channel, as long as that net is bare diffusion with
no label and no contact. That is the inner node of a series string, so a
string counts with every stage and not only with the finger at its drain
end. A net with a contact is a terminal, labelled or not, and the walk
stops there. Every channel that the walk from DA reaches belongs to A, and
every one from DB to B. A channel that neither reaches is a dummy and is
left out, and one that both reach is a miss. The check weighs every
channel by its gate area, prints the centroid of A and of B and passes
when they coincide within 1 nm, the kit's GDS grid, in x and in y. It
exits with 1 on a miss and with 2 when it cannot read the layout (a
missing or truncated file, an unparsed line, a missing leaf, or no DA or
DB label).

The walk matters for the reference's string pairs, where one string of
the odd device sits on the centre with its drain-end finger 1.5 slots
aside. The check of release 1 weighed only the fingers on DA and DB, and
on pair_3to12_strings_nmos and pair_96to3_centre_nmos it read 3.6 µm
apart (run of that version on the layouts of this page); the check above
reads 0.0 nm.

Because A and B are found from the wiring, a unit that is drawn in the
right place but wired to the wrong drain moves the centroid as well. The
centroid_swap fault of signoff/prims.toml swaps the first A and the first B
unit of the lower row in the generator. LVS still matches, and the check
must fail on pair_2d_nmos.

Results of ``tclsh prim/geometry.tcl centroid build/mag/CELL.mag`` after
``make layout``, and the cell areas from ``signoff run
signoff/prims.toml`` at 745dae3 on 2026-12-25 (SIGNOFF OPEN, open only on the listed lvs item of ring_odd):

=========================  =========================  ===================  ===========
cell                       A and B centroid (µm)      offset x, y (nm)     area (µm²)
=========================  =========================  ===================  ===========
pair_abba_nmos             8.200, 0.900               0.0, 0.0             161.28
pair_abba_pmos             8.200, 0.900               0.0, 0.0             233.28
pair_2d_nmos               8.200, 3.000               0.0, 0.0             253.44
pair_1to16_nmos            24.600, 3.000              0.0, 0.0             681.12
pair_1to4_nmos             17.000, 0.900              0.0, 0.0             312.48
pair_3to12_strings_nmos    28.200, 4.967              0.0, 0.0             1058.4
pair_96to3_centre_nmos     47.400, 5.500              0.0, 0.0             1749.6
=========================  =========================  ===================  ===========

For pair_2d_nmos the test works the centroid out by hand. The channel
centres lie at x = 4.6, 7.0, 9.4 and 11.8 µm in both rows. The upper row
is turned upside down 2.0 µm above the lower one (three gate tracks GA,
GB, GA between them), so the channel centres lie at y = 0.9 µm and
5.1 µm, and A (slots 1 and 4 below, 2 and 3 above) and B (the other four)
both average to (8.2, 3.0) µm.

tests/centroid.test works two string cases by hand as well, drawn from
tests/cases/centroid_strings_instances.tcl. A 3:8 pair of strings of 4 in
one row (B B A B B A B B A B B, the shape of M7 against M5) breaks its
diffusion on both sides of every A string. Unit k of the 44 is centred at
4.6 + 2.4 k + 0.8 b µm, b being the number of breaks to its left, and the
symmetric row puts A and B at 58.6 µm. With the middle A string moved one
string slot to the right (it trades places with the B string beside it)
the generator breaks the diffusion before units 12, 16, 28 and 32, A comes
to 732.0 / 12 = 61.0 µm and B to (2543.2 − 732.0) / 32 = 56.6 µm, and the
check fails with A 4400 nm right of B.

Mirror form
~~~~~~~~~~~

``tclsh prim/geometry.tcl mirror FILE.mag`` is the same check for a
mirror. The walk starts from the gate net G, which the diode's drain
shares, and from every output drain D1, D2, ... The channels that G reaches
are the reference diode, and the centroid of each output must lie within
1 nm of the diode's in x and in y. A layout without a G label or without
an output label exits with 2, and one where two of these nets are one net
is a miss.

========================  =======================  ======================  ============  ===========
cell                      reference centroid (µm)  output centroid (µm)    offset (nm)   area (µm²)
========================  =======================  ======================  ============  ===========
mirror_1to4_nmos          10.200, 0.900            D1 10.200, 0.900        0.0, 0.0      191.52
mirror_1to2_strings_nmos  61.800, 2.200            D1 61.800, 2.200        0.0, 0.0      1512.0
legs_pg_pmos              193.000, 5.400           D1 to D7 193.000, 5.400 0.0, 0.0      9858.2
========================  =======================  ======================  ============  ===========

The hand-worked mirror cases are a 1:2 mirror of strings of 16 in one row,
M1 R M1, where the diode string holds units 16 to 31 after one break and
sits at (16 × 5.4 + 2.4 × 376) / 16 = 61.8 µm, the middle of the row, and
the same with the diode string swapped toward the left edge (R M1 M1, no
break). There the diode comes to 22.6 µm and the output to 80.2 µm, and
the check fails by 57.6 µm. The hand-written ABBABAAB row read as a mirror
(A on G, B on D1) gives the cases just past and just inside the 1 nm bar.

The mirror_centroid fault of signoff/prims.toml swaps the first string of
output 1 with the diode string in the lower row of every mirror. LVS still
matches, and the mirror form must fail on mirror_1to2_strings_nmos.

Dummy check
-----------

``tclsh prim/geometry.tcl dummies FILE.mag`` reads the placements of the
generated layout, and opens every string cell down to the leaves it places,
so a string's units and contacts count in their row as if drawn flat. Every
use of a unit, contact or dummy leaf belongs to a device row, and leaves
whose boxes overlap in y form one row. A row passes
when its leftmost and its rightmost leaf are dummy leaves, and every leaf
that shares such an edge must be a dummy as well. A miss prints a line that
starts with ``dummy missing`` and names the row and the leaf at its end.
The check exits with 2 on a layout that has no MOS row, on a cell that
places no cells and is no leaf it knows, and on a file it cannot read, a
string cell's among them, because a check that judges nothing must not
pass. The ring check opens the string cells the same way, so every unit
inside one must lie within the ring.

We need it because neither sign-off check sees a lost dummy. signoff's LVS
drops shorted dummies from both netlists, and the kit's DRC asks for no
dummy. The mirror_dummy fault of signoff/prims.toml makes the mirror
generator leave out the right dummy of its last row, and the check must
fail on mirror_1to4_nmos.

The pictures below are drawn by ``make pictures`` (``prims/picture.py`` in
KLayout, with the kit's layer colours) from the GDS that ``make layout``
writes.

.. figure:: pictures/pair_abba_nmos.png

   pair_abba_nmos

.. figure:: pictures/pair_abba_pmos.png

   pair_abba_pmos

.. figure:: pictures/pair_2d_nmos.png

   pair_2d_nmos

.. figure:: pictures/pair_1to16_nmos.png

   pair_1to16_nmos

.. figure:: pictures/pair_1to4_nmos.png

   pair_1to4_nmos

.. figure:: pictures/mirror_1to4_nmos.png

   mirror_1to4_nmos

.. figure:: pictures/mirror_legs_pmos.png

   mirror_legs_pmos

.. figure:: pictures/stack_16_nmos.png

   stack_16_nmos

.. figure:: pictures/stack_64_nmos.png

   stack_64_nmos

The instances at the reference's string shapes, with their areas from the
same sign-off run:

=========================  =====  ===========  ==========================
cell                       units  area (µm²)   shape of
=========================  =====  ===========  ==========================
pair_3to12_strings_nmos    60     1058.4       M1 and M2
pair_96to3_centre_nmos     108    1749.6       M3 with M6
mirror_1to2_strings_nmos   96     1512.0       MT1 with MTR1, MT2 with MTR2
stack_48_narrow_pmos       48     1221.1       the start-up pull-up MSU
legs_pg_pmos               608    9858.2       the pMOS legs on pg
=========================  =====  ===========  ==========================

.. figure:: pictures/pair_3to12_strings_nmos.png

   pair_3to12_strings_nmos

.. figure:: pictures/pair_96to3_centre_nmos.png

   pair_96to3_centre_nmos

.. figure:: pictures/mirror_1to2_strings_nmos.png

   mirror_1to2_strings_nmos

.. figure:: pictures/stack_48_narrow_pmos.png

   stack_48_narrow_pmos

.. figure:: pictures/legs_pg_pmos.png

   legs_pg_pmos, 391 by 25 µm
