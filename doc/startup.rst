Start-up of the reference
=========================

The reference has a second equilibrium at zero current. With pg at VDD
every leg is off, M1 and M2 carry nothing, and A1, whose tail MPA hangs on
pg, is off too. The start-up path pulls pg down whenever the core carries
almost no current, and lets go once it does.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - device
     - function
     - size
   * - MSD1, MSU
     - always-on pull-up of su: a pMOS diode from VDD, then a string of
       narrow pMOS with their gates at VSS
     - MSD1 1 unit, MSU 48 stages of W = 0.15 µm, L = 2 µm
   * - MSN
     - sense: an nMOS mirror of M1 (gate d1) that sinks su to VSS once the
       core carries current; it can sink about 2 I_P
     - 6 strings of 4 units
   * - MSP
     - pull-down of pg, gate su
     - 1 string of 32 units

After the supply ramp, d1 is at VSS, so MSN is off and the pull-up lifts
su. MSP then pulls pg down, the legs turn on, and the
β-multiplier, whose loop gain is about K2/K1 at low current, runs up to
its working point on its own. A1 starts as soon as its tail on pg
conducts. Once the core current is up, MSN sinks far more than the
pull-up delivers, su falls to a few mV and MSP turns off. The same path
restarts a core that has stopped with VDD present, because d1 then sits
near VSS whatever VREF does.

Why it senses the current
-------------------------

The first start-up sensed VREF with a single nMOS unit and had three pMOS
diodes above an 8-unit pull-up stack. In the review of the first
schematic its pull-up carried 1.35 nA at tt, 27 °C and 38 pA at ss,
-20 °C, so the inverter let go while VREF was far below its working
value (near 0.08 V at tt, 27 °C on the present core). On the present core the startup bench stayed near zero current at
tt, -20 and 27 °C and at ss, -20, 27 and 80 °C (final VREF 0.09 to 0.28 V
after 1 ms, hand runs of the bench on 2026-12-25). A trip on VREF also
cannot tell a stopped core from a running one, because VREF of a stopped
core can sit near half its working value. Sensing a mirror of M1 removes
both problems: the trip follows the core current, and the pull-up only
has to beat MSN's leakage at zero current, not match a threshold.

The pull-up is narrow because its gates sit at VSS with most of the
supply across them. A first version, 256 stages of 1 µm × 2 µm, drew
62 nA from VDD at ff, 80 °C, 1.32 V, of which 29.5 nA reached su; the rest
tunnelled into its own gates. The 48 narrow stages draw 42.1 nA there and
have 14 µm² of gate instead of 512 µm²; in a probe of the stack alone
with su held at 0.6 V, 98 % of what it drew reached su.

Results
-------

``tclsh char/startup.tcl`` on 2026-12-25 writes
``char/results/startup.tcl``. It runs the startup bench at the nine
sign-off points, at the supply crossings with a 1 µs and a 100 µs ramp,
and from the stopped state, and reads the start-up path's figures from
operating points. settle_time counts from the end of the ramp (from the
release of pg in the stopped state) until VREF stays within 1 % of its
value at the end of the 1 ms run.

Every figure below is taken with the benches' load on VREF, the 1.1 pF
gate of a 10 × 10 µm sg13_lv_nmos, and no other current. The settle time
grows with the capacitance on VREF, and with 10 pF on VREF the startup row
fails at ss.

.. list-table:: Settle time after a 1 µs ramp to 1.2 V (the startup row, at most 500 µs)
   :header-rows: 1

   * - corner
     - -20 °C
     - 27 °C
     - 80 °C
   * - tt
     - 19.8 µs
     - 28.4 µs
     - 43.6 µs
   * - ss
     - 33.8 µs
     - 42.1 µs
     - **53.4 µs**
   * - ff
     - 24.7 µs
     - 19.3 µs
     - 36.7 µs

The final error against the working operating point is at most
4.3 × 10⁻⁴ (tt, 80 °C) against the startup_state row's 0.01. ``signoff sim
signoff/vref.toml startup`` gives the same figures.

.. list-table:: Crossings, slow ramp and stopped state
   :header-rows: 1

   * - case
     - settle time
     - final error
   * - ss, -20 °C, 1.08 V, 1 µs ramp
     - 61.4 µs
     - 4.3 × 10⁻⁶
   * - ss, -20 °C, 1.32 V, 1 µs ramp
     - 18.9 µs
     - 3.6 × 10⁻⁶
   * - ff, 80 °C, 1.08 V, 1 µs ramp
     - 51.4 µs
     - 8.3 × 10⁻⁷
   * - ff, 80 °C, 1.32 V, 1 µs ramp
     - 22.6 µs
     - 2.8 × 10⁻⁶
   * - ss, -20 °C, 1.08 V, 100 µs ramp
     - 51.3 µs
     - 4.5 × 10⁻⁶
   * - ss, -20 °C, 1.32 V, 100 µs ramp
     - 9.7 µs
     - 4.0 × 10⁻⁶
   * - ff, 80 °C, 1.08 V, 100 µs ramp
     - 38.6 µs
     - 8.3 × 10⁻⁷
   * - ff, 80 °C, 1.32 V, 100 µs ramp
     - 19.6 µs
     - 2.8 × 10⁻⁶
   * - stopped, ff, -20 °C, 1.2 V
     - 29.6 µs
     - 3.4 × 10⁻⁶
   * - stopped, tt, 27 °C, 1.2 V
     - 30.8 µs
     - 2.3 × 10⁻⁴

.. list-table:: The start-up path in the working state
   :header-rows: 1

   * - point
     - pull-up from VDD
     - I_P (M2)
     - su
     - pull-down off-current
   * - ss, -20 °C, 1.08 V
     - 5.76 nA
     - 44.3 nA
     - 1.9 mV
     - 0.05 pA
   * - ss, -20 °C, 1.2 V
     - 11.4 nA
     - 44.4 nA
     - 3.8 mV
     - 0.06 pA
   * - tt, 27 °C, 1.2 V
     - 20.4 nA
     - 48.5 nA
     - 7.5 mV
     - 4.8 pA
   * - ff, 80 °C, 1.2 V
     - 32.1 nA
     - 50.7 nA
     - 13.2 mV
     - 165 pA
   * - ff, 80 °C, 1.32 V
     - 42.1 nA
     - 50.9 nA
     - 18.3 mV
     - 188 pA (0.37 % of I_P)

The pull-up stays under one leg's current, I_P, at ff, 80 °C, 1.32 V (42.1
against 50.9 nA), and the pull-down leaks 0.37 % of I_P there, under the
sizing's bound of 0.5 %. The results file holds all eleven points. su
rises to 18 mV at the hot fast end, more than the few mV we aimed for,
because MSN is in weak inversion there and needs that much drain voltage
to sink 42 nA. It costs nothing while the pull-down's leakage stays under
its bound, which ``make sizes`` checks.

.. figure:: pictures/startup.png
   :width: 100%

   VREF and the supply current after a 1 µs ramp at ss, 80 °C, 1.2 V, the
   slowest sign-off point, from ``tclsh char/startup.tcl`` on 2026-12-25
   (``tclsh char/startup.tcl plot``).

VREF first rises to about 75 mV with the supply while su charges. At
about 17 µs MSP has pulled pg far enough for the legs to conduct, the core
runs up with a peak of 0.8 µA of supply current, and MSN releases su.

The bench
---------

``benches/startup.sp`` writes VDD as ``dc {vdd} pwl(0 0 1u {vdd})``, so
the operating point of the deck is the working state (the dc bench's
nodesets steer it there) and the transient starts from 0 V. It prints
final_error, VREF at the end of the 1 ms run against that operating point,
and 1 whenever the operating point has VREF under 0.3 V or the supply
under 0.1 µA, and settle_time. A transient cut short stops the run with an
error. The bench integrates with Gear's method and steps of at most
0.1 µs. With the default method or steps of 1 µs, ngspice stopped with
"timestep too small" at most corners as MSP turned on. The Newton iterate
goes to NaN on MSP's inner nodes and ngspice names vref, the first node
it checks. In a probe on an earlier version of the start-up path (a
64-unit pull-up of full-width units) the remedy completed the run at all
20 points of tt, ss, ff, sf and fs at -40, -20, 27 and 85 °C, and where
the default settings ran through, the final VREF agreed to 10 µV and
settle_time to 0.5 µs, the default run's step.

The bench sets a current tolerance (abstol) of 100 pA, 2 ‰ of I_P, against
ngspice's 1 pA. Since the netlist writes every string apart as drawn
(note on the layout of the reference), the middle nodes of the legs'
strings float while the legs are off, and the startup_removed fault, which
rests with the legs off, took 92,514 Newton iterations for 11,870 time
points and 508 s at tt, 27 °C on one core, and 20,059 iterations for
10,008 points and 144 s with the tolerance, final_error 0.632 in both. On the working circuit at tt, 27 °C the tolerance left
settle_time at 27.25 µs and moved final_error from 1.2e-6 to 4.7e-6, with
the run from 139 s to 116 s (hand runs of signoff's deck, 2026-12-26).

tests/startup.test runs the bench itself on stand-ins for the
reference, whose VREF and supply current are sources: an operating point
at 0.2999 and 0.3001 V and at 0.0999 and 0.1001 µA, VREF settling 499 and
501 µs after the ramp, and a stand-in whose transient cannot pass 600 µs.

The fault startup_removed (tests/faults/startup_removed.patch) drops MSP
from the netlist writer. signoff's faults check plants it in a copy,
rebuilds the netlist and runs the startup_state row, which must fail.
