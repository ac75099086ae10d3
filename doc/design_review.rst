Design review table
===================

Each finding of the design review of the plan, each case of the second
review, each finding of the review of the reference's departures from
the plan (R3, one reviewer given the specification and the changed parts
only, who worked the cases on a netlist drawn from that description with
sizes of its own), and each finding of the review of the changed current
source and line regulation (R4), and each finding of the review of the
release-3 plan that has been built (R5, last table), with the test or run
that shows its fix. "Shown" names the run;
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
     - Changed fix: CC did not hold (R3-1). A1 now drives the nMOS cascode
       MN2 between M2's drain x and the pMOS diode MP2, so its loop has one
       high-impedance node, a1o, and the β-multiplier closes through
       low-impedance nodes only (doc/sizing.rst). Shown by
       ``char/stability.tcl`` in ``make char`` (doc/stability.rst): the
       loop broken at MN2's gate (the plan's break at pg belonged to the
       first schematic) at tt, ss and ff, -20, 27 and 80 °C, 1.08 and
       1.32 V, and at tt, 27 °C, 1.2 V. The least phase margin is 71.4° at
       ss, -20 °C, 1.32 V. The pulse settles at all 19 points, and the
       overshoot of x agrees with the margin's second-order damping
       (ratio 0.83 at the worst point, 0.81 at tt, 27 °C). No capacitor:
       the study chose A1's load mirror as a string of 2 instead of 8
       (58.9° with 8). ``benches/step.sp`` under ``signoff sim`` at tt,
       27 °C: overshoot 0.315 mV, settle_time 14.0 µs. The study's logic is
       tested in tests/stability.test.
   * - DR-4
     - Cascodes on the M3 and M5 drains; sizing predicts the line figure and
       refuses above 0.5 %/V.
     - Partly shown: M3C and M5C take their gates from vc, one diode above
       VREF. ``make sizes`` predicts the line figure from the VDS change of
       M3 and M5 between 1.08 and 1.32 V and the measured VGS shift per volt
       (worst 0.284 %/V at ss, 80 °C), and tests/sizing.test refuses
       0.5 %/V and passes 0.499. ``benches/line.sp`` reads 0.274, 0.255
       and 0.402 %/V at tt, ss and ff (``signoff sim``, 1 %/V row), and
       vref/second.tcl works the figure again as the least-squares slope
       of its 13 points. The operating points of ``make sizes`` give
       0.674 %/V at ff, 80 °C, over the sizing's 0.5 %/V bar
       (miss:second:line).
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
     - Shown for dc: benches/dc.sp prints abs(i(vdd)), and current/schematic
       of signoff/vref.toml passes at tt, ss and ff at -20, 27 and 80 °C in
       ``make test``. ``benches/psrr.sp`` prints db_1k, listed in the
       bench's as_printed; ``signoff sim`` reads -56.6, -56.4 and -54.8 dB
       at tt, ss and ff, and the sign-off run's tt figure is compared with a
       transient with a 10 mV, 1 kHz ripple on VDD (``char/psrr.tcl``,
       -56.78 dB) within 3 dB in ``make test``.
   * - DR-8
     - Supply as ``dc {vdd} pwl(...)``, nodesets, final_error = 1 when the
       reference VREF is below 0.3 V or the current below 0.1 µA.
     - Shown: ``benches/startup.sp`` (doc/startup.rst). tests/startup.test
       runs it on stand-ins whose operating point is 0.2999 and 0.3001 V
       and 0.0999 and 0.1001 µA (final_error 1 below, the real error above),
       and whose VREF settles 499 and 501 µs after the ramp; a stand-in
       whose transient stops at 600 µs stops the run. The fault
       startup_removed fails startup_state in ``make test``.
   * - DR-9
     - Always-on long-L pull-up in the start-up inverter; a planted fault
       removes the pull-down.
     - Shown: the pull-up is MSD1 and 48 narrow stages with gates at VSS,
       42.1 nA from VDD at ff, 80 °C, 1.32 V against one leg's 50.9 nA
       (``tclsh char/startup.tcl``). The startup bench starts the schematic
       at tt, ss and ff, -20, 27 and 80 °C within 53.4 µs (ss, 80 °C), and
       the fault startup_removed, which drops MSP, fails startup_state in
       signoff's faults check.
   * - DR-10
     - M4 has a multiple of 4 fingers; the fault patches the generated
       vref/sizes.tcl.
     - Partly shown: M4 is 8 strings of 4 units, the sizing refuses a count
       that is not a multiple of 4 (tests/sizing.test, 6 and 2 fail, 4
       passes), and ``make`` rebuilds build/spice/vref.spice from
       vref/sizes.tcl and vref/netlist.tcl alone, without the solve. The
       fault m4_quarter patches vref/sizes.tcl to 2 strings and rebuilds
       with ``make -B netlist``; in a patched copy the temperature bench read
       360.7 to 384.0 ppm/°C, and signoff's faults check fails spec:tc with
       it in ``make test``.
   * - DR-11
     - The tracking command replaces the header's one corner line and checks
       VTH0(ss) − VTH0(ff).
     - Partly built: ``char::vth0`` in char/vth0.tcl takes a deck header and
       returns VTH0 and κ, and its span check (60 to 110 mV) is tested at
       59.9, 60.1, 109.9 and 110.1 mV and on corners that stayed at tt
       (tests/char.test). ``make char`` gives 91.7 mV for nMOS.
       ``benches/tracking.tcl`` replaces the header's one section line of
       cornerMOSlv.lib, fails on a header with none or two
       (tests/tracking.test) and on a span outside 60 to 110 mV (59.9 and
       110.1 mV fail, 60.1 and 109.9 mV pass), and gives a span of 91.8 mV
       and a slope of 1.014 at tt (``signoff sim``).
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
     - Changed fix: A1 holds M2's drain x at VREF instead of at M1's drain,
       so M2 keeps 0.36 to 0.47 V over every corner and temperature at 1.2 V
       (doc/sizing.rst), and the change went through the review of R3. The
       sizing refuses any saturated device below 4 VT + 50 mV at tt, ss, ff,
       -20, 27, 80 °C and 1.08, 1.2, 1.32 V. In ``make sizes`` the tightest
       is M5 at ff, 80 °C, 1.08 V with 18.7 mV to spare. tests/sizing.test
       refuses 0.1 mV short and passes 0.1 mV over. The temperature bench
       reads 62.3 ppm/°C at ff, against 72.9 at tt and 58.8 at ss
       (``signoff sim``), so no hot-end sag shows at ff.
   * - DR-14
     - The gain of about 2 of tails and feeds enters the mismatch and noise
       predictions; those devices are sized about four times larger.
     - Partly shown: the gains enter both predictions (doc/sizing.rst). The
       tail references are 32 units and the sinks 64 against 12 for M6 and
       M7, and each pair has its own reference. The predicted σ/μ (0.54 to
       0.67 %) is compared with mismatch/schematic at tt, ss and ff by
       vref/second.tcl in ``make test`` within the 95 % interval of a
       40-sample σ. ``char/noise.tcl`` compares the noise prediction with
       .noise of the whole schematic at tt, 27 °C: 28.3 µVrms before the
       worst-case factor (31.0 with it) against 31.5 µVrms, a ratio of
       0.90 within the 30 % that the study requires. The tail groups come
       within 11 % of .noise, M6 and M7 26 % under it (doc/noise.rst).
   * - DR-15
     - The kit's KLayout LVS deck runs on every instance and on the
       reference as the stand-in; the klayout_lvs rows stay.
     - Shown for the primitives: tests/kit_lvs runs the kit deck in
       ``make test`` on every cell of signoff/prims.toml, with a CDL copy of
       each netlist. nmos_unit_ring, pmos_unit_ring, nmos_four_ring,
       npn_single and npn_1to8 match. ring_odd holds no device, which the
       deck cannot compare, and is listed as miss:kit_lvs:ring_odd (tool:).
       The deck runs in deep mode, and the string cells of the pairs and
       mirrors are compared as subcircuits; a string instance with its
       gate on another net and a string subcircuit one unit short are
       still mismatches (kit_lvs-strings-2 and -3).
       The simulation netlist's X lines were the cause of the first probe's
       mismatch, because the deck reads them as no device. The reference has
       no layout yet, so the stand-in prints it as a miss under
       unbuilt:check:kit_lvs and fails it without that row
       (tests/kit_lvs.test, kit_lvs-deck-6). The rows klayout_lvs:prims and
       klayout_lvs:vref stay.
   * - R2-1
     - The crossing runs use the line bench with its 1 %/V limit at ss and ff
       at -20 and 80 °C down to 1.08 V, so a leg or A1's tail leaving
       saturation shows as a VREF change; the sizing script checks headroom
       at 1.08 V. Read from the plan, not simulated: the dc bench carries no
       VREF limit, and neither the line nor the tc row visits that corner.
     - Shown: the sizing checks headroom at 1.08 V at every corner and
       temperature (doc/sizing.rst), and ``tclsh char/crossings.tcl`` runs
       the line bench with its 1 %/V limit at ss and ff, -20 and 80 °C,
       1.08 V, with the dc and startup benches and the pulse: the line
       reads 0.20 to 0.69 %/V, the most at ff, 80 °C (doc/crossings.rst).
   * - R2-2
     - The reference's arrays come from vref/sizes.tcl, and the centroid,
       dummy and ring checks run on every array that the floorplan places.
       Read from the plan, not simulated: a 3:46 pair written by sizing
       would never pass through the geometry checks.
     - Not built yet: the rule is in the row unbuilt:vref:layout. The ring
       check already reads any generated .mag, and tests/geometry.test runs
       it on every file in build/mag.
   * - R3-1
     - Review of the parts that depart from the plan: the line-regulation
       loop with a plain Miller CC has its right-half-plane zero inside the
       loop bandwidth (phase margin about −13° in the reviewer's model at tt
       27 °C, ss -20 °C and ff 80 °C). Suggested fix: about 3 MΩ in series
       with CC.
     - Superseded by the change of the current source. The first schematic
       relaxed between 0.39 and 0.63 V after a 2 nA kick at tt, 27 °C, and
       no capacitor could mend it, because A1 closed the main current loop
       through M9, the master diode and every leg. CC, M8, M9 and the master
       are gone; A1 drives MN2 (DR-3, R4-1 to R4-5), and the pulse of
       ``vref/kick.tcl`` settles at tt, 27 °C in ``make test``.
   * - R3-2
     - Review: the start-up pull-up (three pMOS diodes and an 8-unit stack
       with its gate at VSS) carries 1.35 nA at tt, 27 °C and 38 pA at ss,
       -20 °C, not 20 to 50 nA, so the inverter lets go at VREF of 0.15 to
       0.2 V and the reviewer's transient stays at zero current at tt and ss
       -20 °C and ss 27 °C. Suggested fix: turn the start-up off on a copy
       of the current instead of on VREF.
     - Fixed as suggested: the start-up senses a mirror of M1 (MSN, gate
       d1) instead of VREF, reviewed before it was built (R5). The old path
       left the present core near zero current at tt, -20 and 27 °C and at
       ss in hand runs of the startup bench; the new one starts it at every
       corner and temperature, at 1.08 and 1.32 V and with a 100 µs ramp
       (doc/startup.rst). The slowest case is ss, -20 °C, 1.08 V, 61.4 µs.
   * - R3-3
     - Review: with MP7 feeding vc instead of VREF, its drain no longer
       tracks MP2's, and the reviewer's netlist (A1 holding a cascode top at
       VREF) read 1.12 %/V at ss, -20 °C.
     - Not reproduced on the built netlist, where A1 holds x itself. The
       operating points of ``make sizes`` at 1.08 and 1.32 V give 0.20 to
       0.39 %/V at tt and ss and 0.27 to 0.67 %/V at ff, the most at ff,
       80 °C, from leakage on pg that follows VDD (doc/sizing.rst, Line;
       miss:second:line). The line bench reads 0.255 %/V at ss and 27 °C
       (``signoff sim``), under the 1 %/V row.
   * - R3-4
     - Review: A1's tail keeps only 0.12 V at ss, -20 °C and 1.08 V, since
       its inputs now sit at VREF.
     - Shown: MPA is in the sizing's headroom list, and every point passes
       in ``make sizes``. A1's output device MA2, whose VSD is
       VSG(MA2) − VGS(MN2) in the changed circuit, is in the list too. A1's
       pair is strings of 2 and MN2 is chosen for it (32 fingers); at ss,
       -20 °C, 1.08 V MA2 keeps 24.0 mV over the bound and MPA 35.0 mV.
   * - R3-5
     - Review: a string of 4 units paired with parallel fingers leaves 3 to
       6 mV of threshold difference in a pair, moving 2.5 mV between
       corners.
     - Shown: the sizing measures the string's offset against one unit at
       every corner and temperature (3.1 mV at tt, 27 °C) and adds it to
       the pair it belongs to, and the equations land within 4.5 mV of the
       operating point everywhere (doc/sizing.rst). Pair M5–M7 is strings on
       both sides.
   * - R3-6
     - Review: an nMOS clamp on M2's drain leaked at 80 °C and moved I_P by
       up to 49 %.
     - No clamp is drawn.
   * - R4-1
     - The start-up path cannot tell a stopped core (pg at VDD, legs at
       0.1 % of their current, VREF near half its value) from a running
       one. The start-up study also starts from that state at ff, -20 °C
       and tt, 27 °C; where it misses 500 µs, the start-up senses the core
       current.
     - Shown by ``tclsh char/startup.tcl``: from pg held at VDD and
       released, the block settles within 1 % in 29.6 µs at ff, -20 °C and
       30.8 µs at tt, 27 °C. The start-up senses the core current through
       MSN, so a stopped core fires it whatever VREF does.
   * - R4-2
     - The start-up pull-down's off-current at ff, 80 °C, 1.32 V is at most
       0.5 % of I_P; the inverter's low level stays within a few mV of VSS.
     - Shown: the sizing chooses MSP from a device run of 1 to 64 units in
       series (one unit leaks 7.16 nA at ff, 80 °C, 32 units 0.126 nA) and
       refuses a netlist whose pull-down leaks more than 0.5 % of I_P at ff,
       80 °C, 1.32 V. In ``make sizes`` MSP is a string of 32 and leaks
       0.187 nA, 0.36 % of I_P (0.188 nA, 0.37 %, in ``tclsh
       char/startup.tcl``), with su at 18.3 mV, more than a few mV because
       the sense MSN is in weak inversion there (doc/startup.rst). tests/sizing.test
       (sizing-refuse-12) refuses 0.2651 nA against a bar of 0.2650 nA and
       passes 0.2649, and sizing-pull-1 and -2 test the choice. The
       temperature bench reads 62.3 ppm/°C at ff with the pull-down in.
   * - R4-3
     - MP2 and M1 fall below the headroom bound as diodes at ff, 80 °C. The
       legs and MP2 run denser; every diode is checked against the bound or
       carries its VDS factor in the equations.
     - Shown: the legs and MP2 are 8 strings of 8 units per I_P, chosen by
       the sizing as the longest strings that keep both MP2 and MN2 15 mV
       over the bound (MP2 81.8 mV at ff, 80 °C, MN2 24.7 mV at ss, -20 °C,
       both at 1.08 V, in ``make sizes``). The tail references are strings
       of 16 and keep 30.1 mV. M1's factor f1 enters equation 2
       (tests/sizing.test, sizing-eq2-3, worked by hand), as the factors of
       M4, M6 and M7 already entered equation 3; M1 sits 56.7 mV under the
       bound at ff, 80 °C. The sizing refuses a diode
       without its factor 0.1 mV under the bound and passes it 0.1 mV over
       (sizing-refuse-11, -13). The temperature bench reads 62.3 ppm/°C at
       ff.
   * - R4-4
     - The time-domain checks cannot see A1's loop through VREF alone. The
       pulse is judged on x and on A1's output, VREF for the core's loops.
     - Shown at tt, 27 °C: ``vref/kick.tcl`` judges x, a1o and VREF, each
       within 0.1 % of its operating point from 100 µs after the pulse on,
       and checks x's rise against 2 nA / g_m(MN2) (ratio 0.91). Its
       judgement is tested in tests/kick.test (a sample just inside and just
       outside the band and the deadline, a trace cut short, missing or
       garbled). The loop-gain study runs the same pulse at all 18 points
       of corner, temperature and supply and at tt, 27 °C, 1.2 V, and x,
       a1o and VREF are back within 0.1 % by 15.0 µs at every one
       (doc/stability.rst); the overshoot of x against VREF is compared
       with the measured margin.
   * - R4-5
     - The simulation-time budget was measured on the wrong netlist: after
       layout every finger is extracted as its own device.
     - Not built yet: the first layout step times the benches on an
       extracted tile (unbuilt:vref:layout). The schematic fold is timed
       in doc/sizing.rst (whole vref run 80.8 s unit by unit, 14.3 s
       folded).

Review of the changed start-up
-------------------------------

The start-up path departs from the plan, which has it sense VREF. One
reviewer, given only the specification and the changed path (a pull-up of
MSD1 and 256 full-width stages, MSN sensing d1, MSP), worked it by runs of
the whole schematic and by hand before it was built. No case failed. The
pull-up was then made narrow (48 stages of 0.15 µm) for the gate current
found afterwards (R5-4); the other findings were not re-run on that
version except where the column says so.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - #
     - finding
     - what was done
   * - R5-1
     - A 1 µs ramp with ``tran 1u 600u`` aborts with "timestep too small"
       at tt, 27 °C and ss, -20 °C as the sense lets go.
     - The startup bench integrates with Gear's method and steps of at
       most 0.1 µs; a second probe found the NaN iterate on MSP's inner
       nodes (doc/startup.rst). The bench runs at all nine sign-off points
       in ``make test``.
   * - R5-2
     - When the sense lets go, A1 has not started yet at the cold corners,
       and pg drifts back up by 2 to 37 % of the way to the level where the
       sense releases (worst ff, 80 °C). No run re-fired or stuck; a pg
       sweep found one stable crossing in all 27 cases.
     - Noted for the extracted netlist, where more capacitance on x and pg
       raises the figure. Not re-run on the narrow pull-up.
   * - R5-3
     - At ff, 80 °C, 1.32 V su sits at 12.1 mV and the pull-down leaks
       0.33 % of I_P, under the 0.5 % bound.
     - With the narrow pull-up: su 18.3 mV, 0.37 % of I_P (``tclsh
       char/startup.tcl``), and ``make sizes`` refuses more than 0.5 %.
   * - R5-4
     - The pull-up delivers 29.5 nA at ff, 80 °C, 1.32 V and 5.97 nA at
       ss, -20 °C, 1.08 V.
     - Measured afterwards at its top, the 256 full-width stages drew
       62 nA from VDD at ff, 80 °C, 1.32 V, over one leg's current, the
       rest tunnelling into their gates. The narrow stack draws 42.1 nA
       there and 5.76 nA at ss, -20 °C, 1.08 V; ``make sizes`` now reads
       the pull-up at MSD1.
   * - R5-5
     - The 256-stage pull-up acts as a distributed RC line and sets most
       of the start-up time (su passes 0.3 V 25 to 60 µs after the ramp).
     - The narrow stack settles the block in 19 to 53 µs at the sign-off
       points, against 59 to 102 µs in the reviewer's runs.
   * - R5-6
     - The start-up takes 313 of the block's 1,970 units.
     - Now 1 + 48 narrow + 24 + 32 devices; the area row waits for the
       layout (unbuilt:vref:layout).

Checked and found sound by the reviewer, on the 256-stage version: no
intermediate equilibrium (pg forced and swept in 2 mV steps at tt, ss
and ff, -20, 27 and 80 °C, 1.08, 1.2 and 1.32 V), the zero state (the
pull-down sinks 0.6 to 1.2 µA with pg at VDD), the stopped state at
ff, -20 °C, tt, 27 °C and ss, -20 °C (restart within 2 µs, settled in
26.5 to 30.9 µs), and the load that MSN puts on d1 (VREF moved by 3 µV
or less, no peaking at pg or VREF, PSRR at 1 kHz changed by 0.6 dB or
less, noise unchanged).

Review of the release-3 plan
----------------------------

Before release 3, one reviewer read the plan's layout, extraction and
verification parts against the specification, signoff's help and the
generators of release 1. Its findings are numbered R5-1 to R5-5 in the
plan's review. They share their numbers with the start-up review above
but are separate findings, and each row is added here as the part it
concerns is built.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - #
     - fix
     - status
   * - R5-1
     - Facing rows share their bands of gate and contact tracks, and the
       drains of a mirror with more than one output leave on short stubs to
       metal3 columns, with one track each in a band under the array.
       ``prim::area`` gives an array's area from its description before it
       is drawn.
     - Shown for the primitives. ``signoff run signoff/prims.toml`` passes
       drc, lvs and pex on legs_pg_pmos, the leg array at the counts of
       vref/sizes.tcl (608 units in strings of 8 in four rows): 9858.2 µm²
       against the review's 16,600 µm², with the mirror form at 0.0 nm for
       all seven outputs and a dummy at both ends of every row; the kit's
       deck matches it. The arrays of more than one row shrank by 8 to
       24 % (doc/primitives.rst, Track bands and areas). make test compares
       prim::area with signoff's figure of every instance within 2 %
       (prims/areas.tcl; 0.00 % on every instance in the prims run at
       745dae3), and
       tests/area.test holds the stack and the leg array to areas worked by
       hand. vref/floorplan.tcl builds the reference's thirteen arrays from
       vref/sizes.tcl and prints their areas before drawing: 29,636.6 µm²
       of arrays, 37,045.8 µm² with a quarter for wiring, over the
       stretch row by 23.5 % (doc/layout.rst, with the M3 trade as the
       next step). signoff's figure of every array equals the floorplan's
       (``signoff run signoff/vref.toml``; make test compares them within
       2 %). The top cell, with its wiring on metal4 and metal5 over the
       arrays, takes 495.6 by 81.6 µm, 40,441 µm² (signoff's
       vref.area_um2), over the stretch row by 35 % (doc/layout.rst).
   * - R5-2
     - The centroid check follows each series string from its drain-end
       finger through the bare-diffusion nodes of the string and weighs
       every stage by its gate area. A mirror form holds each output's
       centroid to the reference diode's within the same 1 nm.
     - Shown for the primitives. ``signoff run signoff/prims.toml`` passes
       drc, lvs and pex on pair_3to12_strings_nmos (the shape of M1 and
       M2), pair_96to3_centre_nmos (M3 with M6), mirror_1to2_strings_nmos
       (the tail mirrors) and stack_48_narrow_pmos (the start-up pull-up).
       Both pairs pass the centroid check at 0.0 nm, where the release-1
       check read 3.6 µm, and the mirror passes the mirror form at
       0.0 nm. The dummy and ring checks pass on all four. tests/centroid.test
       holds the hand-worked string cases (a 3:8 pair of strings of 4,
       passing, and with its middle A string moved, failing by 4.4 µm; a
       1:2 mirror of strings of 16, passing, and with the diode string at
       the edge, failing by 57.6 µm) and the mirror form's cases just past
       and just inside 1 nm and with a missing, truncated or garbled file.
       The mirror_centroid fault is caught by the mirror form. The kit's
       KLayout deck matches all four, with each string drawn as a cell of
       its own and compared as a subcircuit (doc/kit_lvs.rst).
       tests/string.test (string-10) holds the centroid and mirror figures
       and the areas of the four to the latest prims run; the rows that
       face each other since R5-1 moved the y centroids and kept every
       offset at 0.0 nm. The legs at the reference's counts pass the
       mirror form as well, and a copy with one string of D3 left out
       fails it (tests/legs.test). vref/floorplan.tcl names the check of
       every array of the reference (the pair form for M1 with M2, M3 with
       M6 and M5 with M7, the mirror form for the legs and the two tail
       mirrors, none for MR1 and the groups; dummies and ring on all), and
       make test runs them on the drawn arrays: all 32 pass, and a check
       that cannot run fails (tests/floorplan.test).
   * - R5-3
     - ``make build`` builds all that signoff reads (the primitives, the
       reference's arrays, the top cell vref, the schematic and the
       project's extraction) and runs no sign-off; both faults build with
       ``make -B build``. The startup_removed patch takes MSP out of
       vref/netlist.tcl and out of vref_startup in vref/floorplan.tcl.
     - tests/fault_build.test applies each fault's patch to a copy of the
       project, builds it with the fault's own build command and requires
       ``signoff extract signoff/vref.toml vref`` to match: both match, and
       a copy with MSP taken out of the netlist alone fails the match and
       stops ``make build`` (tests/cases/startup_netlist_only.patch); the
       m4_quarter copy's
       extraction holds 602 units on the gate v4, M3's 594 and 8 of M4.
       In ``signoff run signoff/vref.toml`` (2026-12-26, the run named in
       doc/layout.rst) both faults are caught on the extraction: m4_quarter
       by tc at 385.5 ppm/°C (tt; 363.1 to 385.5 at the three corners),
       startup_removed by startup_state at 0.747 (ss, 27 °C; six of the
       nine points over 0.01).
   * - R5-4
     - Timed on the real extraction: ``make test`` as a whole on 8 cores
       and pinned to 2, and the vref run's spec and faults, before and
       after the layout (doc/layout.rst, Run times). signoff simulates the
       project's extraction (vref/merge.tcl), Magic's with the parallel
       fingers merged and every capacitor kept. ``make studies`` runs
       studies on that netlist outside ``make char`` and writes each result
       with the netlist's SHA-256 (char/extracted.tcl); so far the psrr
       ripple run, the noise total, the loop-gain study with its pulse
       at 19 points (least margin 70.48°, every pulse settled) and the
       crossings, the start-up study to follow.
     - On Magic's extraction one vref run took 23 min 21 s on 8 cores,
       over the 20 minutes; on the project's it took 13 min 14 s.
       tests/merge.test holds the merged netlist's fingers and summed
       widths, model by model and on every set of nets, and every
       capacitor to Magic's, and one operating point of both at tt, 27 °C
       to 0.1 mV of VREF (0.1 µV apart); signoff matches it with the
       schematic. The vref run took 766 s on 8 cores and 2,164 s pinned to
       2, against 792 and 2,005 s on the schematic before, and ``make
       test`` 1,345 and 2,895 s against 1,287 and 2,650 s, inside 20 and
       60 minutes (``.ci/run`` at b0f8010 and 5dbade8; doc/layout.rst,
       Run times). ``make test`` checks the checksum of every committed
       result against the extraction it builds; tests/extracted.test holds
       a changed extraction, which fails with both checksums printed, and
       a missing, garbled or checksum-less result, each of which fails.
