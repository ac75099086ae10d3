Design review table
===================

Each finding of the design review of the plan, and each case of the second
review, with the test or run that shows its fix. "Shown" names the run;
"not built yet" names the part that will carry it and its row on
signoff/pending. The runs named here are ``make test`` on 2026-12-25, which
runs the tcltest suites and ``signoff run`` on signoff/prims.toml and
signoff/vref.toml.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - #
     - fix
     - status
   * - DR-1
     - No rules/ scripts. Latch-up and metal spacing are left to the kit's
       DRC deck that signoff runs.
     - Shown: the drc items of signoff/prims.toml pass for nmos_unit_ring,
       pmos_unit_ring, nmos_four_ring and ring_odd (4 of 4).
   * - DR-2
     - Ring segments are drawn with the MOS leaves, and every instance sits
       in its own ring.
     - Shown: drc of nmos_unit_ring (p-tap ring), pmos_unit_ring (n-well
       ring tied to VDD inside a p-tap ring) and nmos_four_ring passes in
       the same run.
   * - DR-3
     - Miller capacitor CC, loop-gain study at tt, ss, ff and -20, 80 °C,
       VDD step bench.
     - Not built yet: char/stability and benches/step
       (unbuilt:study:stability).
   * - DR-4
     - Cascodes on the M3 and M5 drains; sizing predicts the line figure and
       refuses above 0.5 %/V.
     - Not built yet: vref/sizing.tcl and the line bench
       (unbuilt:study:sizing, vref:spec:line).
   * - DR-5
     - The npn leaf goes through ``signoff run --only drc,lvs`` when drawn;
       the layers the deck misses are added to the GDS in a project step.
     - Shown: signoff run signoff/prims.toml passes drc, lvs and pex for
       npn_single and npn_1to8 on the GDS that prims/npn_layers.py writes
       from Magic's. On Magic's own GDS of npn_single, ``signoff run --only
       drc,lvs`` passed lvs and failed drc with NBL.a, NBL.e, NBL.f, nSDB.e
       and CntB.g. The step closes TRANS over the base contact bar, removes
       the nBuLay that Magic writes under the base, adds the texts npn13G2
       and E with the emitter's metal2 as a pin, and adds HeatTrans. The
       note on the npn array gives each change with the rules it clears, and
       tests/npn_layers.test checks them on the built unit. The dvbe row
       passes at tt, ss and ff (slope_ratio 1.076).
   * - DR-6
     - Generators take ratios, shared or separate gates and sources, and
       lists of mirror outputs; prims/instances.tcl holds each shape the
       reference uses.
     - Shown: signoff run signoff/prims.toml passes drc, lvs and pex for
       the pairs pair_abba_nmos and pair_abba_pmos (2:2, one row),
       pair_2d_nmos (4:4, two rows), pair_1to16_nmos (2:32, two rows,
       separate gates, the shape of M3–M6 and M5–M7) and pair_1to4_nmos
       (2:8, shared gate, separate sources, the shape of M1 and M2), for the
       mirrors mirror_1to4_nmos and mirror_legs_pmos (outputs at 1, 1, 2 and
       3 times the reference, two rows, the shape of the pMOS legs) and for
       the stacks stack_16_nmos and stack_64_nmos. The kit LVS stand-in
       matches all nine. tests/pair.test and tests/mirror.test check the
       arrangements and refusals, and tests/stack.test compares the
       extracted 16-unit stack with 16 units (stack_r bench, ratio 0.99983
       at tt).
   * - DR-7
     - dc prints the magnitude of the supply current; psrr lists db_1k in
       as_printed.
     - Not built yet: the dc and psrr benches (vref:spec:current,
       unbuilt:bench:psrr).
   * - DR-8
     - Supply as ``dc {vdd} pwl(...)``, nodesets, final_error = 1 when the
       reference VREF is below 0.3 V or the current below 0.1 µA.
     - Not built yet: the startup bench (vref:spec:startup*).
   * - DR-9
     - Always-on long-L pull-up in the start-up inverter; a planted fault
       removes the pull-down.
     - Not built yet: the start-up path and its fault
       (unbuilt:fault:startup_removed).
   * - DR-10
     - M4 has a multiple of 4 fingers; the fault patches the generated
       vref/sizes.tcl.
     - Not built yet: sizing and the fault (unbuilt:fault:m4_quarter). The
       row generator already draws any finger count, 4 in nmos_four_ring.
   * - DR-11
     - The tracking command replaces the header's one corner line and checks
       VTH0(ss) − VTH0(ff).
     - Partly built: ``char::vth0`` in char/vth0.tcl takes a deck header and
       returns VTH0 and κ, and its span check (60 to 110 mV) is tested at
       59.9, 60.1, 109.9 and 110.1 mV and on corners that stayed at tt
       (tests/char.test). ``make char`` gives 91.7 mV for nMOS. The tracking
       command, which replaces the header's section line, is not built yet
       (vref:spec:tracking).
   * - DR-12
     - Pass bars, non-zero exits on a miss, a missing or an unparsed file,
       layout read alone, [[fault]] entries with command and says.
     - Shown for the ring: tests/geometry.test (closed rings pass; a removed
       segment, a one-step gap, a removed corner, a device outside, a
       missing, truncated or garbled file fail) and the ring_segment fault
       of signoff/prims.toml, which passes clean and fails patched. Shown
       for the centroids: tests/centroid.test (the five pair instances pass,
       offsets of 1.25 nm fail in x and y in both orders, swapped drains, a
       device on both drains, missing, truncated and garbled files and a
       missing leaf fail, and pair_2d_nmos prints the centroid worked by
       hand) and the centroid_swap fault, which passes clean and fails
       patched in the same run. Shown for the dummies: tests/dummies.test
       (the twelve MOS instances pass, a row without its left or right
       dummy fails, a row that ends in an active leaf fails with a dummy
       elsewhere, only the failing row of two is named, missing, truncated
       and garbled files and layouts without a MOS row exit 2) and the
       mirror_dummy fault, which passes clean and fails patched.
   * - DR-13
     - M1 and M2 cascoded; sizing refuses a saturated device below
       4 VT + 50 mV at ss, ff, -20 and 80 °C.
     - Not built yet: sizing and the temperature bench (unbuilt:study:sizing,
       vref:spec:tc).
   * - DR-14
     - The gain of about 2 of tails and feeds enters the mismatch and noise
       predictions; those devices are sized about four times larger.
     - Not built yet: sizing and the noise study (unbuilt:study:sizing,
       unbuilt:study:noise). Their device inputs are measured: A_VT of
       5.31 mV·µm (nMOS) and 3.20 mV·µm (pMOS) on the pair difference and
       S_Vg · W · L of 1.44e-10 and 5.42e-10 V²·µm²/Hz at 50 nA a unit
       (``make char``, doc/characterisation.rst).
   * - DR-15
     - The kit's KLayout LVS deck runs on every instance and on the
       reference as the stand-in; the klayout_lvs rows stay.
     - Shown for the primitives: tests/kit_lvs runs the kit deck in
       ``make test`` on every cell of signoff/prims.toml, with a CDL copy of
       each netlist. nmos_unit_ring, pmos_unit_ring, nmos_four_ring,
       npn_single and npn_1to8 match. ring_odd holds no device, which the
       deck cannot compare, and is listed as miss:kit_lvs:ring_odd (tool:).
       The simulation netlist's X lines were the cause of the first probe's
       mismatch, because the deck reads them as no device. The reference has
       no layout yet (unbuilt:check:kit_lvs). The rows klayout_lvs:prims and
       klayout_lvs:vref stay.
   * - R2-1
     - The crossing runs use the line bench with its 1 %/V limit at ss and ff
       at -20 and 80 °C down to 1.08 V, so a leg or A1's tail leaving
       saturation shows as a VREF change; the sizing script checks headroom
       at 1.08 V. Read from the plan, not simulated: the dc bench carries no
       VREF limit, and neither the line nor the tc row visits that corner.
     - Not built yet: the rule is in the rows unbuilt:study:crossings and
       unbuilt:study:sizing.
   * - R2-2
     - The reference's arrays come from vref/sizes.tcl, and the centroid,
       dummy and ring checks run on every array that the floorplan places.
       Read from the plan, not simulated: a 3:46 pair written by sizing
       would never pass through the geometry checks.
     - Not built yet: the rule is in the row unbuilt:vref:layout. The ring
       check already reads any generated .mag, and tests/geometry.test runs
       it on every file in build/mag.
