npn array and the ΔVBE bench
============================

The 1:8 array ``npn_1to8`` is nine npn13G2 units (Nx = 1) on a 3 × 3 grid.
The single device sits in the centre and the other eight are wired in
parallel around it, so both devices have the same centroid. A p-tap guard
ring tied to VSS surrounds the grid.

====  ==========================================
port  net
====  ==========================================
C1    collector of the single unit
B1    base of the single unit
E1    emitter of the single unit
C8    collectors of the eight units
B8    bases of the eight units
E8    emitters of the eight units
VSS   substrate and guard ring
====  ==========================================

At equal collector currents the single unit runs at eight times the current
density of the others, so VBE(1) − VBE(8) = NF·(kT/q)·ln 8, about 55 mV at
27 °C.

Bench
-----

``benches/dvbe.sp`` pushes 5 µA into each collector from an ideal current
source. An ideal unity buffer copies each collector voltage onto its base,
so VCB is exactly zero and the base current comes from the buffer. Both
emitters and VSS are grounded. The collector current is therefore exactly
the source current, and VBE is the base voltage.

The bench sweeps temperature from −20 °C to 80 °C in 1 K steps and fits a
least-squares line to ΔVBE over the 101 points. It prints three figures:

===========  ====  =====================================================
figure       unit  meaning
===========  ====  =====================================================
dvbe_27      V     ΔVBE at 27 °C
dvbe_slope   V/K   least-squares slope of ΔVBE against temperature
slope_ratio        dvbe_slope divided by (k/q)·ln 8 = 179.19 µV/K
===========  ====  =====================================================

The specification's row dvbe_slope holds slope_ratio to 0.9 to 1.1 at tt,
ss and ff.

The sweep runs in two parts, 26 °C down to −20 °C and 27 °C up to 80 °C,
which the control script joins before the fit. In a hand run of the bench
with one sweep from −20 °C, ngspice 45 printed "The temperature limiting
function received NaN" from its VBIC self-heating code on the first
solve. The base voltages at −20 °C still matched those of a sweep down
from 27 °C within 0.2 nV, but we start both parts next to 27 °C to keep
the message out of the log.

The bench uses the exact SI values k = 1.380649e-23 J/K and
q = 1.602176634e-19 C.

Why the ratio is 1.076
----------------------

For an ideal transistor the saturation current cancels between the two
devices, and ΔVBE = NF·(kT/q)·ln 8. The kit's VBIC card for npn13G2 has
NF = 1.018 and lets it move with temperature:

    NF(T) = NF·(1 + TNF·(T − TNOM)), with TNF = 1.5e-4 /K and TNOM = 27 °C

The slope of ΔVBE is then (k/q)·ln 8 times

    d(NF·T)/dT = NF·(1 + TNF·(2T − TNOM))

NF·T is a quadratic in T, so the least-squares slope over a sweep that is
symmetric about 30 °C is exactly this derivative at 30 °C. With T =
303.15 K and TNOM = 300.15 K it is 1.018 × (1 + 1.5e-4 × 306.15) = 1.0647.
The bench gives 1.0760 at tt, which is 0.0112 more.

To find the rest, ``tclsh char/dvbe_effects.tcl`` runs the same bench at
tt on the extracted netlist with a run-time copy of the card in which some
parameters are set to 0, which VBIC reads as off. It runs at reltol = 1e-6
because the cards with everything off converge loosely at the default. The
kit's own card gives the same figures there as the signoff run at tt. The
run on 2026-12-25 gave:

==============================================  ===========  ============
card                                            slope_ratio  dvbe_27 (mV)
==============================================  ===========  ============
kit                                             1.075952     55.1621
no self-heating (rth = 0)                       1.075640     55.2060
no series resistances (re rcx rci rbx rbi rbp)  1.076891     55.0366
no reverse Early effect (ver = 0)               1.065133     54.8856
no high injection (ikf = 0)                     1.075015     55.1172
all four off                                    1.064753     54.7529
all four off and tnf = 0                        1.018003     54.7529
hand figure                                     1.064749     54.7527
==============================================  ===========  ============

With all four effects off the bench lands on the hand figure, and with TNF
also at 0 it gives back NF = 1.018. The four effects add up almost exactly
(0.0111 each taken alone, against 0.0112 together):

* The reverse Early voltage (VER = 5.3 V) accounts for 0.0108. VBIC divides
  the transport current by a base charge that grows with the base-emitter
  depletion charge over VER. The single unit sits about 55 mV higher in
  VBE, so it needs about 1 % more transport current and its VBE rises by
  0.28 mV at 27 °C. This term scales with T·ΔVBE, so its slope is about
  twice its value over T (1.8 µV/K, or 0.010 of (k/q)·ln 8).
* High injection (IKF = 2.25 mA per unit) adds 0.0009, for the same reason
  at eight times the current density.
* Self-heating adds 0.0003. The single unit dissipates eight times the
  power of each of the others, into 11.4 K/mW, and runs about 0.04 K
  warmer. This lowers ΔVBE by 0.04 mV and changes little over the sweep.
* The series resistances take away 0.0009. The emitter resistance of one
  unit is 28.5 Ω, which adds 0.13 mV to ΔVBE at 5 µA, and XRE = −0.42 on
  the card makes that drop shrink as the temperature rises.

ΔVBE at 27 °C
-------------

At 27 °C the card's NF(T) is NF itself, so the hand figure is
1.018·(kT/q)·ln 8 = 54.753 mV. The bench gives 55.162 mV at tt, 0.75 %
more. The same table splits the 0.41 mV: 0.28 mV from the reverse Early
effect, 0.13 mV from the emitter resistance, 0.04 mV from high injection
and −0.04 mV from self-heating. ``tests/dvbe.test`` runs
``signoff sim signoff/prims.toml dvbe --corner tt`` and requires dvbe_27
to be within 1 % of the hand figure, with NF read from the kit's card
under ``$PDK_ROOT``. The same file runs the bench on a stand-in cell
(``tests/cases/dvbe_line.sp``) whose ΔVBE is a known line plus a square
term, to check the join and the fit against a slope worked out by hand.

Results
-------

The figures below come from ``signoff run signoff/prims.toml --only spec``
on 2026-12-25, on the extracted netlist. slope_ratio is the row's figure,
and dvbe_27 is read from the run logs of the same run
(``build/signoff/prims/spec/dvbe/CORNER/run.log``).

======  =====================  ===========  ============  ===================
corner  hbt                    slope_ratio  dvbe_27 (mV)  dvbe_27 over hand
======  =====================  ===========  ============  ===================
tt      typical                1.07595      55.162        +0.75 %
ss      wcs                    1.07572      55.198        +0.81 %
ff      bcs                    1.07620      55.127        +0.68 %
======  =====================  ===========  ============  ===================

The hbt corners scale IS, the base current, the series resistances and the
junction capacitances, so ΔVBE moves
only through the effects above, by less than 0.1 mV, and the ratio by
less than 0.0005.

Layout
------

The unit (``leaf/npn_unit.mag``) is drawn by hand in Magic's types for the
sg13g2 device. Its geometry follows the kit's npn13G2, whose emitter window
is fixed at 0.07 × 0.9 µm, so the kit's model applies to it unchanged.

=============  ===================  ========================================
Magic type     GDS layer            part
=============  ===================  ========================================
gemitterc      EmWind, Activ:mask   emitter window
nemitter       Activ:mask           emitter region around the window
pbase          nSD:block            base, down to the base contact bar
pbasec         Cont                 base contact bar, 1.51 × 0.16 µm
ndiff, ndiffc  Activ, Cont          collector contacts above the emitter
psubdiff       Activ, pSD           p-tap ring, 0.5 µm wide, hole 5.3 × 5.7 µm
=============  ===================  ========================================

The leaf is 6.3 × 6.7 µm. Each terminal is brought up to metal2 beside its
contacts: the base as a bar below the emitter, the emitter as a plate over
it, the collector as a bar above it. Two details are there for the kit's
rules. The base metal1 overlaps the contact bar by 50 nm (CntB.h1), and the
emitter metal sits 0.24 µm from the base bar, because the emitter plate is
wider than 0.39 µm (M2.e).

``prim::npn_grid`` tiles the units at a pitch of 5.8 × 6.2 µm, so
neighbours share one side of their p-tap ring, and puts a guard ring from
``prim::guard_ring`` 0.4 µm outside the grid. In ``npn_1to8`` metal2
bridges join the units of one device along a row, and metal3 columns
(0.3 µm wide) carry C, B and E up past the guard ring, where the port
labels sit. The outer columns take the eight units, and the middle column
takes the centre unit through the top row without touching it. The cell is
20.4 × 22.0 µm (448.8 µm² by signoff's area figure). ``npn_single`` is one
unit in the same ring, laid out the same way, which we used to take the
leaf through sign-off on its own.

GDS step
~~~~~~~~

Magic writes the sg13g2 npn in a form the kit's DRC deck refuses. On
Magic's own GDS of ``npn_single``, ``signoff run --only drc,lvs`` (with the
layout pointed at ``build/gds_magic``, 2026-12-25) passed lvs but failed
drc with NBL.a (3), NBL.e (3), NBL.f (1), nSDB.e (1) and CntB.g (1). The
build therefore runs ``prims/npn_layers.py`` on every GDS that Magic writes
and hands ``build/gds`` to signoff. The step changes only cells that hold
an emitter window, which here is the unit leaf, so every placement carries
the fix.

===================================  =============================================  ===========================
change                               why                                            rules it clears
===================================  =============================================  ===========================
TRANS closed over the base contact   Magic grows TRANS from the emitter through     CntB.g, nSDB.e, npnG2.e
bar                                  the active types only, so the bar is left in
                                     a hole of TRANS
nBuLay under the base removed        Magic writes its base type as nBuLay as well,  NBL.a, NBL.e, NBL.f
                                     and the kit's device has none
texts npn13G2 and E (63/0) at the    the deck knows an npn13G2 by these texts and   nSDB.e
emitter, emitter plate as a metal2   by a metal2 pin under the text E
pin (10/2)
HeatTrans, the emitter window        the kit's device carries it, and Magic writes  none
grown by 50 nm                       it only for its other emitter types
===================================  =============================================  ===========================

The last column comes from a probe that ran the deck with signoff's
command lines on copies of the GDS with one change left out at a time. No
deck run here needs HeatTrans; we add it so the drawn device has the
kit's layers. The step's tests (``tests/npn_layers.test``) check each
change on the built unit and that a cell without an emitter passes through
unchanged.
