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
the ring beside it on metal1. The source and drain tracks run under the row
and the gate tracks over it, all on metal2 across the whole row, one net per
track at a pitch of 0.8 µm. A contact drops to its net's track on metal1,
and a gate rises to its track the same way. A net with more than one track
(one in each row, or one below and one above as in a mirror's diode) is
joined by a metal3 column over the units, placed where no via1 lies
below. The whole array sits in the device's guard ring: p-tap on VSS for
nMOS, and for pMOS an n-well ring on VDD with a p-tap ring around it.

The netlist comes from the same description, one X line per finger
(XA1, XA2, ... for device A, XM1_1, ... where the name ends in a digit, and
the bare name for a device of one unit) and one per dummy (XD1, ...), with
every terminal of a dummy on the rail.

Common-centroid pairs
---------------------

``prim::pair NAME TYPE A B ?-rows 1|2? ?-gates shared|separate?
?-sources shared|separate?`` draws A units of device A against B units of
device B. The drains are always separate. The defaults are one row,
separate gates and a shared source, which is the shape of a differential
pair.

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

In two rows each row holds half of A and half of B, so both counts must be
even. Each row is then arranged as above, and with equal counts the upper
row swaps A and B (ABBA over BAAB). When both halves are odd, as in 2:2,
the lower row is spread and the upper row is the lower one turned through
180 degrees, which is the familiar cross-coupled quad. A refused pair
stops ``make layout`` before any file is written.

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

Mirrors
-------

``prim::mirror NAME TYPE RATIOS ?-reference UNITS? ?-rows ROWS?`` draws a
diode-connected reference of UNITS units (one by default) and one output
per entry of RATIOS, each with its ratio times the reference's units. All
devices share the source S and the gate G, the reference's drain is G, and
output k drives Dk. A ratio that is not a positive whole number, an empty
list, or a unit total that does not fill the rows evenly is refused before
anything is written.

The units are interdigitated along the whole array: each slot goes to the
device that is furthest behind its share of the slots so far, so every
device is spread over the row and the reference of a 1:4 mirror lands in
the middle (M1 M1 R M1 M1). In more than one row the sequence fills the
rows in turn. The reference's drain contact reaches the gate track through
a metal3 column, which is the diode.

=================  ====  ============  ====  ==================================
cell               type  outputs       rows  slots (bottom row first)
=================  ====  ============  ====  ==================================
mirror_1to4_nmos   nmos  4             1     M1 M1 R M1 M1
mirror_legs_pmos   pmos  1, 1, 2, 3    2     M4 M3 R M1, M4 M2 M3 M4
=================  ====  ============  ====  ==================================

mirror_legs_pmos is the shape of the reference's pMOS legs. Its lower row
has D3 beside G, which cannot share a contact, so both rows break in the
middle.

Long-L stack
------------

``prim::stack NAME TYPE N`` puts N unit fingers in series on one gate G,
from port A to port B. Neighbouring units are joined by bare diffusion
0.4 µm long, so the row has diffusion contacts only at its two ends, and
the netlist holds N devices with inner nodes N1 to N(N−1). LVS therefore
compares every finger that is drawn. stack_16_nmos and stack_64_nmos are
the two lengths that MR1 is expected to need.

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

Centroid check
--------------

``tclsh prim/geometry.tcl centroid FILE.mag`` reads the generated layout and
the leaves it places, and nothing of the generator. It flattens the cells,
joins the conductors into nets through contacts and vias, and names the nets
from the port labels of the top cell. Every channel (the nmos or pmos layer
of a finger) whose source or drain reaches the net labelled DA belongs to A,
and one that reaches DB belongs to B. A channel that reaches neither is a
dummy and is left out, and one that reaches both is a miss. The check
prints the area-weighted centroid of the A channels and of the B channels
and passes when they coincide within 1 nm, the kit's GDS grid, in x and in
y. It exits with 1 on a miss and with 2 when it cannot read the layout (a
missing or truncated file, an unparsed line, a missing leaf, or no DA or DB
label).

Because A and B are found from the wiring, a unit that is drawn in the
right place but wired to the wrong drain moves the centroid as well. The
centroid_swap fault of signoff/prims.toml swaps the first A and the first B
unit of the lower row in the generator. LVS still matches, and the check
must fail on pair_2d_nmos.

Results of ``tclsh prim/geometry.tcl centroid build/mag/CELL.mag`` after
``make layout``, and the cell areas from ``signoff run
signoff/prims.toml``:

==================  =========================  ===================  ===========
cell                A and B centroid (µm)      offset x, y (nm)     area (µm²)
==================  =========================  ===================  ===========
pair_abba_nmos      8.200, 0.900               0.0, 0.0             161.28
pair_abba_pmos      8.200, 0.900               0.0, 0.0             233.28
pair_2d_nmos        8.200, 3.900               0.0, 0.0             276.48
pair_1to16_nmos     24.600, 3.900              0.0, 0.0             743.04
pair_1to4_nmos      17.000, 0.900              0.0, 0.0             312.48
==================  =========================  ===================  ===========

For pair_2d_nmos the test works the centroid out by hand. The channel
centres lie at x = 4.6, 7.0, 9.4 and 11.8 µm in both rows and at y = 0.9 µm
and 6.9 µm, so A (slots 1 and 4 below, 2 and 3 above) and B (the other
four) both average to (8.2, 3.9) µm.

Dummy check
-----------

``tclsh prim/geometry.tcl dummies FILE.mag`` reads the placements of the
generated layout. Every use of a unit, contact or dummy leaf belongs to a
device row, and leaves whose boxes overlap in y form one row. A row passes
when its leftmost and its rightmost leaf are dummy leaves, and every leaf
that shares such an edge must be a dummy as well. A miss prints a line that
starts with ``dummy missing`` and names the row and the leaf at its end.
The check exits with 2 on a layout that has no MOS row, on a cell it does
not know and on a file it cannot read, because a check that judges nothing
must not pass.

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
