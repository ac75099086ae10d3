Leaf cells and guard rings
==========================

Every primitive is tiled from a small set of hand-drawn Magic cells in
``leaf/``. The generators in ``prim/`` place them on a 0.2 µm grid, paint the
metal that joins them, and write the SPICE netlist from the same description.
No kit cell and no Magic device generator is used for the leaves. The
npn13G2 unit is described in the note on the npn array and the ΔVBE bench.

Unit finger
-----------

The unit finger of both device types is W = 1 µm, L = 2 µm (W/L = 0.5). We
chose it for these reasons:

* It is the unit of the long-L stack MR1. The plan's triode probe measured this
  size at VGS = 0.48 V (23 kΩ at tt), so MR1 becomes N of these fingers in
  series with nothing to re-characterise.
* The reference runs at I_P of about 50 nA. With W/L = 0.5 per finger the
  ratios K2/K1 and the 1:16 pairs are whole finger counts, and the devices
  stay in weak inversion.
* L = 2 µm keeps channel-length modulation and DIBL small, which is what the
  line row depends on (finding DR-4), and the gate area of 2 µm² per finger
  gives σ(VTH) of 2.8 mV (nMOS) and 1.6 mV (pMOS) per finger from the
  mismatch that the planning probe measured on the kit's models. The pairs and tails reach the mismatch and 1/f
  budgets by finger count.

The plan's threshold probe used 2 µm × 2 µm. The VTH0 bench will measure at
the unit finger's own W and L instead, so the sizing script sees the device
that is drawn.

A row shares its diffusion. A contact piece (``nmos_cont``, ``pmos_cont``)
holds one column of three contacts, and a gate piece (``nmos_unit``,
``pmos_unit``) holds the channel and the poly contact above it. A row of N
fingers is contact, gate, contact, ... contact, so every other finger is
turned round and the sources sit on the even contacts. The contact piece is
also the contact end of the row.

=================  ==============  ==========================================
leaf               frame (µm)      content
=================  ==============  ==========================================
nmos_unit          2.0 × 2.0       channel 1 × 2 µm, poly contact and metal1 pad above
nmos_cont          0.4 × 2.0       diffusion with 3 contacts, metal1 column to the bottom edge
nmos_dummy         2.8 × 2.0       a whole finger on its own diffusion, gate, source and drain tied on metal1
pmos_*             as nmos_*       the same in p+ diffusion, with n-well over the frame
pmos_narrow_unit   2.0 × 2.0       channel 0.15 × 2 µm of sg13_lv_pmos, poly contact and metal1 pad above
pmos_narrow_cont   0.4 × 2.0       one contact in diffusion widened to 0.3 µm, on the side away from its unit
pmos_narrow_dummy  2.8 × 2.0       a narrow finger between two such ends, gate, source and drain tied on metal1
strap              0.4 × 0.4       metal1, via1 and metal2; a terminal onto its metal2 bus
ptap_seg           1.2 × 0.6       p-tap with 3 contacts, metal1 over the whole frame
ptap_corner        0.6 × 0.6       L-shaped p-tap with one contact, drawn for the lower left
ntap_seg           1.2 × 0.8       n-tap with 3 contacts in n-well over the whole frame
ntap_corner        0.8 × 0.8       L-shaped n-tap, drawn for the lower left
npn_unit           6.3 × 6.7       one npn13G2 (emitter 0.07 × 0.9 µm) in its own p-tap, terminals on metal2
=================  ==============  ==========================================

A dummy has its own diffusion, because its source and drain are tied to the
rail and cannot be shared with a device terminal. It sits 0.4 µm from the row.

Narrow pMOS finger
------------------

The start-up pull-up is a stack of pMOS fingers 0.15 µm wide and 2 µm long
(vref/netlist.tcl), so it has leaves of its own. A contact needs 0.3 µm of
diffusion (0.16 µm with 0.07 µm all round), twice the channel's width, and
the widened diffusion must keep 0.07 µm from the gate poly, whose end caps
reach 0.18 µm past the channel. The diffusion therefore runs 0.07 µm at the
channel's width out of the gate before it widens, and in the 0.4 µm
contact piece that leaves room for the contact only on the side away from
the unit. The contact piece is drawn for a unit on its right and placed
mirrored for one on its left, so two narrow fingers never share a contact.
Between the fingers of a stack the diffusion stays 0.15 µm wide and
carries no contact. The metal1 column of the contact piece is 0.2 µm wide
and centred in the piece, so that it meets the drop to its track without
a jog in either orientation. The channel sits at y = 1.25 to 1.40 µm, so
the poly, its contact and the metal1 pad above are placed as in the unit
finger.

The narrow leaves keep the 2.0 µm frame of the unit fingers, so a row of
them takes the same dummies, ties and ring segments. The narrow dummy is a
narrow finger between two contact ends, and the dummy check knows it.

Guard rings
-----------

``prim::guard_ring`` draws a closed ring around any box given in µm. The
lower left corner snaps down to the 0.2 µm grid and the width and height round
up to whole 1.2 µm segments, so a box of 7.3 µm × 4.1 µm gets a ring whose
inside is 8.4 µm × 4.8 µm. The corners are the same leaf in four
orientations. A p-tap ring is tied to VSS, an n-well ring to VDD, and an
n-well ring also fills its inside with n-well. A box that is empty, negative
or not a number is refused before anything is drawn.

An nMOS row sits in a p-tap ring. A pMOS row sits in an n-well ring, and a
p-tap ring 0.4 µm outside it ties the substrate beside the well. Every
terminal leaves the row on metal2, because the metal1 of the ring is closed.

The ring check (``tclsh prim/geometry.tcl ring FILE.mag``) reads the
generated layout alone. It finds the ring leaves from their placements, lays
them on the grid of their own edges and floods the outside. The ring passes
when the pieces join along their edges as one piece, the outside does not
reach the inside, even through a corner, the inside is one box, and every
device leaf lies in it. It prints that box.
