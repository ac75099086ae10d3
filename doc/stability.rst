Stability of A1's loop
======================

A1 holds M2's drain (x) at VREF by driving the gate of the nMOS cascode
MN2. A rise at x turns MA2 down, a1o falls, MN2's gate follows and pulls x
back down through MN2's source. The loop has one high-impedance node, A1's
output a1o, loaded mostly by MN2's gate, and its non-dominant poles are
the pole and zero of A1's nMOS load mirror (a1d) and the pole of x itself.
The β-multiplier closes its own loop through pg, which is a low-impedance
node, and answers more slowly. It also feeds A1's tail, which hangs on pg.

``char/stability.tcl`` measures the loop at tt, ss and ff, at -20, 27 and
80 °C and at 1.08 and 1.32 V, and at tt, 27 °C, 1.2 V, and writes
``char/results/stability.tcl``. ``make char`` runs it with the other
characterisation scripts (211 s for the whole ``make char`` on 8 cores
on 2026-12-25), and ``make test`` checks that it writes the same file byte
for byte. ``make bode`` draws the Bode plot below from the run folders
that ``make char`` leaves in build/char/stability.

Where the loop is broken
------------------------

The study breaks the loop at MN2's gate in a copy of the joined netlist
(the folded one with the middle nodes of parallel strings joined; see the
note on the layout of the reference for what that changes):
MN2's gate moves to a new node mg, 1e18 H joins a1o to mg so the loop stays
closed at DC, and 1e6 F drives mg from a 1 V ac source. The loop gain is
-v(a1o)/v(mg). a1o is near 1 GΩ, so a smaller inductor would leak around
the break at the low end of the sweep (10 Hz to 1 GHz, 40 points a
decade).

A plain break takes MN2's gate off a1o, and MN2's gate charge is most of
what A1 drives. We therefore add a copy of MN2 with its gate on a1o and
its source and drain on two ideal followers of x and pg, so A1 sees the
gate current that MN2 would draw. The copy exists only in the study's
netlist. Above a few MHz the injected signal couples through MN2 to x and
through the copy's gate straight back to a1o, so the loop gain flattens
near -26 dB and the phase sits near -180°. The gain margin is read where
that coupling already dominates, so it is the least reliable figure of the
table.

At tt, 27 °C, 1.2 V the study also runs the plain break and a double
injection (a 0 V source in series and a current into MN2's gate, loop gain
(Tv·Ti - 1)/(Tv + Ti + 2)) at the same gate:

.. list-table::
   :header-rows: 1

   * - break at MN2's gate
     - unity-gain frequency
     - phase margin
   * - with the copy of MN2's gate load (the study's figure)
     - 483 kHz
     - 72.4°
   * - plain, no load on a1o
     - 8.72 MHz
     - 19.4°
   * - double injection
     - 534 kHz
     - 77.7°

The plain break reads the loop 18 times too fast. The double injection
treats the gate wire as the only path around the loop, while MN2's current
also reaches A1 through pg (A1's tail) and through VREF, and the pulse
below rings more than either figure predicts. The study's limit is judged
on the break with the load copy, the lower of the two. The double injection is its
second number for the unity-gain frequency (ratio 1.11, band 0.67 to 1.5).
Its gain margin is 37.3 dB at 10.8 MHz, against 16.0 dB at 3.88 MHz with
the copy.

Margins
-------

``make char`` on 2026-12-25, A1's load mirror as strings of 2:

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VDD
     - DC gain
     - unity gain
     - phase margin
     - gain margin
     - overshoot of x
   * - tt
     - -20
     - 1.08 / 1.32 V
     - 40.7 / 41.0 dB
     - 541 / 555 kHz
     - 71.7 / 71.5°
     - 15.5 / 15.5 dB
     - 4.6 / 4.7 %
   * - tt
     - 27
     - 1.08 / 1.32 V
     - 39.0 / 39.3 dB
     - 476 / 489 kHz
     - 72.5 / 72.3°
     - 16.0 / 16.0 dB
     - 4.5 / 4.6 %
   * - tt
     - 80
     - 1.08 / 1.32 V
     - 36.9 / 37.2 dB
     - 399 / 411 kHz
     - 73.6 / 73.4°
     - 16.6 / 16.6 dB
     - 3.2 / 3.3 %
   * - ss
     - -20
     - 1.08 / 1.32 V
     - 41.3 / 41.8 dB
     - 538 / 553 kHz
     - 71.5 / **71.4°**
     - 15.4 / 15.5 dB
     - 4.6 / 4.7 %
   * - ss
     - 27
     - 1.08 / 1.32 V
     - 39.6 / 40.1 dB
     - 475 / 490 kHz
     - 72.3 / 72.1°
     - 15.9 / 15.9 dB
     - 4.5 / 4.6 %
   * - ss
     - 80
     - 1.08 / 1.32 V
     - 37.8 / 38.2 dB
     - 402 / 415 kHz
     - 73.2 / 72.9°
     - 16.5 / 16.5 dB
     - 4.3 / 4.4 %
   * - ff
     - -20
     - 1.08 / 1.32 V
     - 40.0 / 40.1 dB
     - 534 / 547 kHz
     - 71.9 / 71.7°
     - 15.5 / 15.5 dB
     - 4.6 / 4.7 %
   * - ff
     - 27
     - 1.08 / 1.32 V
     - 38.1 / 38.3 dB
     - 464 / 476 kHz
     - 72.9 / 72.7°
     - 16.1 / 16.1 dB
     - 4.2 / 4.3 %
   * - ff
     - 80
     - 1.08 / 1.32 V
     - 35.6 / 35.6 dB
     - 390 / 402 kHz
     - 74.5 / 74.3°
     - 16.8 / 16.7 dB
     - -0.7 / -0.4 %
   * - tt
     - 27
     - 1.2 V
     - 39.2 dB
     - 483 kHz
     - 72.4°
     - 16.0 dB
     - 4.6 %

The margin hardly moves, because every current in the loop is a multiple
of I_P and the gains and poles scale together. The worst point is ss,
-20 °C, 1.32 V, 71.4° against the limit of 60°.

.. figure:: pictures/stability_bode.png
   :width: 100%

   Loop gain and phase at the worst point, ss, -20 °C, 1.32 V, from
   ``make char`` on 2026-12-25 (``make bode``).

The pulse
---------

At every point the study also runs the pulse of ``vref/kick.tcl``: 2 nA for
2 µs into x, then 300 µs, judged against the operating point of the same
deck. x, a1o and VREF must each stay within 0.1 % of their operating value
from 100 µs after the pulse starts. At every one of the 19 points all three
are back within 15 µs. The latest is a1o at ff, 80 °C, 1.08 V (15.0 µs),
and the largest peak is a1o's -2.11 mV at ss, 80 °C, 1.08 V.

A second, finer transient (10 ns steps over the first 20 µs) gives the
overshoot of x against VREF after the pulse ends. We take x - VREF, A1's
own input, because x also follows VREF's slower dip of about 0.6 mV. The
overshoot is the rise past the level before the pulse after the dip, as a
share of the dip. For a second-order loop the phase margin sets the
damping ζ, and ζ sets the overshoot, exp(-πζ/√(1-ζ²)). The study compares
the damping that the measured overshoot implies with the damping that the
measured margin implies:

.. list-table::
   :header-rows: 1

   * - point
     - margin
     - overshoot predicted
     - overshoot of x
     - ζ from the margin
     - ζ from the overshoot
     - ratio
   * - ss, -20 °C, 1.32 V (worst)
     - 71.4°
     - 0.8 %
     - 4.7 %
     - 0.84
     - 0.70
     - 0.83
   * - tt, 27 °C, 1.2 V
     - 72.4°
     - 0.4 %
     - 4.6 %
     - 0.87
     - 0.70
     - 0.81

The band is 0.7 to 1.3 in ζ. The loop has more than two poles, and the
load mirror's pole and zero, x's own pole and the core's answer through pg
all add overshoot that a second-order loop lacks, so the measured damping
comes out lower. A margin misread by a factor of 2 (30° against 60° is ζ of
0.28 against 0.6) or a pulse whose sense is reversed falls outside. At ff,
80 °C the slow part through pg outweighs the ringing and x comes back from
below without overshoot (-0.7 % and -0.4 %).

Compensation
------------

No capacitor is added. With A1's load mirror MA3/MA4 as a string of 8 units
(L = 16 µm), the mirror's pole and zero sat near the unity-gain frequency
and took 12° of margin. The study runs the worst point with the mirror as
strings of 8, 4, 2 and 1:

.. list-table::
   :header-rows: 1

   * - load mirror
     - DC gain
     - unity gain
     - phase margin
     - overshoot of x
   * - strings of 8
     - 51.7 dB
     - 444 kHz
     - 58.9°
     - 13.1 %
   * - strings of 4
     - 47.5 dB
     - 517 kHz
     - 66.1°
     - 7.4 %
   * - strings of 2 (chosen)
     - 41.8 dB
     - 553 kHz
     - 71.4°
     - 4.7 %
   * - strings of 1
     - 34.0 dB
     - 607 kHz
     - 73.5°
     - 5.6 %

Strings of 2 give the least overshoot. A single unit adds little margin and
costs another 8 dB of loop gain. The string of 2 costs 10 dB against the
string of 8 and gives A1 a systematic offset, because the diode MA3 sits
at a1d (0.07 to 0.25 V) while MA4 sees a1o. x sits 4 to 9 mV under VREF in
the operating points of ``make sizes`` (9.1 mV at ff, 80 °C). x reaches
VREF only through M2's output conductance, and the sizing's headroom check
of M2 uses the real x.

A capacitor on a1o was tried in a hand probe at tt, 27 °C on the strings of
8 (0.5, 1 and 2 pF, ideal). It lowered the unity-gain frequency to 84, 47
and 25 kHz, but x then crept back after the pulse over several µs, at the
pace of the core's loop, so the mirror was mended instead. The probe is not
part of the study and its files are not kept.

The step bench
--------------

``benches/step.sp`` raises VDD by 20 mV in 100 ns at 10 µs on the closed
loop and prints the largest excursion of VREF from its final value after
the step (overshoot) and the time from the step until VREF stays within
0.01 % of its final value (settle_time). The final value is the mean over
the last 10 µs of the 110 µs run, and a run still outside the band at its
end stops with an error. ``signoff sim signoff/vref.toml step --corner tt``
on 2026-12-25 printed overshoot = 0.315 mV and settle_time = 14.0 µs at
tt, 27 °C, 1.2 V. In a hand probe of the same deck VREF jumped with the
step through the gate capacitances and returned on the core's own time
constant without ringing. No row of the specification judges the step.
