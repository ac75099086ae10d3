Sizing of the reference
=======================

The reference is the circuit of Ueno, Hirose, Asai and Amemiya, "A 0.3-µW,
7 ppm/°C CMOS Voltage Reference Circuit for On-Chip Process Monitoring in
Analog Circuits" (Section II), built from lv unit fingers (W = 1 µm,
L = 2 µm). ``vref/sizing.tcl`` solves the finger counts from the measured
device data in char/results and writes ``vref/sizes.tcl``, which
``vref/netlist.tcl`` turns into ``build/spice/vref.spice``. ``make sizes``
runs the solve (23 s on 8 cores on 2026-12-25); ``make`` and ``make test`` only read the
committed sizes.tcl, and ``make test`` checks that a new solve writes the
same file byte for byte.

The circuit
-----------

Every branch carries a multiple of I_P, which is 50 nA at tt and 27 °C by
choice. The supply draws 11.5 I_P plus the start-up pull-up.

The β-multiplier closes its current loop through low-impedance nodes only.
M1 is a diode fed by the leg MP1, M2 has four times its aspect ratio and
MR1 in its source, and M2's current flows through the nMOS cascode MN2 into
the pMOS diode MP2, which sets pg for every leg. A1 compares M2's drain (x)
with VREF and drives MN2's gate, so x stays at VREF whatever VDD does. The
only high-impedance node of A1's loop is A1's output (a1o), and x, the
source of MN2, is a low-impedance node.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - group
     - role and nets
     - drawn as (vref/sizes.tcl)
   * - M1, M2
     - β-multiplier pair, K2/K1 = 4. M1 is a diode at d1, M2 has MR1 in its
       source (r) and its drain on x.
     - 3 and 12 strings of 4 units
   * - MR1
     - deep-triode stack from r to VSS, gate at VREF
     - 31 units in series
   * - MN2
     - cascode from x to pg, gate at a1o
     - 32 fingers
   * - MP2
     - pMOS diode at pg, carries M2's current
     - 8 strings of 8 units
   * - MP1 … MPT2
     - pMOS legs on pg into d1, v4 (3 I_P), v6, vc, vt1 and vt2
     - 8 strings of 8 units per I_P
   * - A1
     - pMOS pair MA1 (gate VREF) and MA2 (gate x) on tail a1t, nMOS mirror
       load MA3/MA4, output a1o; own tail leg MPA of I_P/2
     - pair 2 strings of 2 each, load 1 string of 2, tail 4 strings of 8
   * - M4
     - diode at v4, 3 I_P
     - 8 strings of 4 units
   * - M3, M6
     - first pair, common source s1. M6 is a diode at v6.
     - M3 594 fingers, M6 3 strings of 4
   * - M5, M7
     - second pair, common source s2. M7 is the diode at VREF.
     - M5 8 strings of 4, M7 3 strings of 4
   * - MT1, MT2, MTR1, MTR2
     - tail sinks of 2 I_P at s1 and s2, each mirrored from its own
       reference diode (vt1, vt2) on a leg
     - sinks 4 strings of 16 units, references 2 strings of 16
   * - M3C, M5C
     - cascodes on the M3 and M5 drains, gates at vc
     - 16 fingers each
   * - MC
     - diode in M7's feed, vc = VREF + VGS(MC), no extra current
     - 8 fingers
   * - start-up
     - the pMOS diode MSD1 and a narrow pMOS stack MSU (gates at VSS) pull
       su up; MSN, a mirror of M1 (gate d1), pulls it down once the core
       conducts; MSP (gate su) pulls pg down (doc/startup.rst)
     - MSU 48 stages of 0.15 µm × 2 µm, MSN 6 strings of 4, MSP 1 string
       of 32

Devices that run as diodes, and their mirror partners, are strings of units
in series with one gate. A string of 4 is one device of 4 times the length,
so at the same current it sits 4 times denser. We need that because the lv
nMOS threshold of equation 1 is only 88 mV at ff and 80 °C (char/results),
and a weak-inversion diode at a few nA per unit finger would sit at VGS of
one or two VT, where its current already depends on VDS. The pMOS legs run
as strings of 8 at the same gate area as 64 single fingers per I_P, 64
times denser, so that MP2 keeps its VSD above the headroom bound (see
below). A1's input pair is strings of 2, which raises its VSG and with it
the room of A1's output device.

M2's drain is held at VREF rather than at M1's drain. Held at VGS1, M2 would
keep only VGS1 less the drop on MR1, two or three VT at ff and 80 °C
(DR-13). With x at VREF, M2 keeps 0.36 to 0.47 V at 1.2 V over every corner
and temperature (the sizing's operating points), and the drain voltages of
both M1 and M2 are independent of VDD. The cascodes M3C and M5C take their
gate from vc, one diode above VREF, which MC makes in M7's own feed, so no
leg is added.

Netlist form
------------

The netlist writes the parallel unit fingers of one device as one kit
instance (w = N µm, l = 2 µm, ng = N). A device of K strings of L units is
written as L instances of K fingers each, one per stage, with the middle
nodes of the K strings joined. The layout will join them too. Each stage is
then a row of K fingers on one pair of nets, which the MOS array of the
primitive library can draw like a mirror output, and which netgen and the
kit's KLayout deck both merge into one device. With the middle nodes
apart, every string would be a separate chain of L devices in LVS and in the
extracted netlist. The long-L stack primitive (bare diffusion between the
units, contacts only at the ends) stays for the single strings: MR1, the
start-up stack MSU and the pull-down MSP. The mismatch of K strings of L
units and of L stages of K fingers is the mean of the same K L units, since
the kit draws each instance's threshold and mobility offsets with σ scaled
by 1/sqrt(w l).

``tclsh vref/netlist.tcl SIZES OUT units`` writes the same circuit unit by
unit, with the strings apart, for comparison. tests/vref_netlist.test
(vref-netlist-12) requires the two to agree within 0.1 mV in VREF and 0.1 %
in the supply current at tt, 27 °C. With A1's load mirror as a string of 8
they agreed to 43 µV and 0.09 % (the timing runs below). With the string of
2 and the first start-up they agreed to 48 µV and 0.103 %, over the limit,
and the case was listed as a miss. With the start-up that senses M1 they
agree to 38 µV and 0.078 % (a hand run of the test's decks on 2026-12-25),
and the case passes again. The folded netlist held 281
kit instances, the unit-by-unit one 1,762 (252 and 1,713 in the timing runs
below, which had A1's load mirror as a string of 8 and the first start-up).
Since the arrays are drawn with every string apart, the folded netlist
writes the strings apart as well (1,101 instances), the form above is the
joined form, and the sizing and the schematic studies run the joined form;
vref-netlist-12 holds both the units and the joined form to the folded one
(note on the layout of the reference).

A1's polarity
-------------

The loop must be negative. A rise at x turns MA2 down, MA4 (mirroring MA1)
pulls a1o down, and x, MN2's source, follows a1o down. MA2, the input whose
drain is the output, therefore takes x, and MA1, on the mirror's diode side,
takes VREF. An operating point need not show the sign: with the first
start-up, .op found the equilibrium with x at VREF whichever way round the
inputs were. tests/vref_netlist.test (vref-netlist-9) runs the pulse of
``vref/kick.tcl`` on the netlist as drawn, where x settles, and with the two
inputs swapped, where x ran 0.44 V away from its operating point by the end
of the run. With the start-up that senses M1, .op of the swapped netlist
already lands in the railed state (x at 9.8 mV, a1o at 0.07 mV, VREF at
0.398 V), so x does not run 50 mV from it, as the test expects, and the
case is listed as a miss (miss:test:vref-netlist-9). The swapped netlist
still does not settle after the pulse, and the drawn one does.

A1's load mirror MA3/MA4 is one string of 2 units, chosen by the loop-gain
study (doc/stability.rst): as a string of 8 its pole and zero sat near the
loop's unity-gain frequency and left 58.9° of phase margin at the worst
point. The short mirror gives A1 a systematic offset, because MA3's drain
sits at its own gate voltage (a1d, 0.07 to 0.25 V) while MA4's sees a1o.
x sits 4 to 9 mV under VREF in the operating points of ``make sizes``, and
the headroom check of M2 uses that x.

How the sizes are solved
------------------------

The script models every device with equation 1 of the paper and the
threshold, I0 and band η that ``char/subthreshold.tcl`` measured at the unit
(the threshold of equation 1, not the maximum-gm one), and MR1 with β_R and
the triode threshold of ``char/triode.tcl``. A device run of its own at each
corner and temperature adds two figures, the VGS shift of a unit at 50 nA
between VDS = 0.2 and 0.6 V (26.5 mV/V at tt, 27 °C; char/results were taken
at 0.6 V, while M4, M6 and M7 are diodes at about 0.2 V) and the VGS of a
string of 4 against one unit at equal current per aspect (3.1 mV at tt, 27
°C). MR1 is written with the full triode law, I = β_R (VREF − VTH − V_R/2)
V_R, because at 1.4 mV per unit the V_R/2 term is 5 % of the drive.

The steps of the paper come first.

1. Equation 2 gives MR1's length for I_P = 50 nA at VREF = VTH0 (33 units).
2. M3 comes from the headroom of the first tail sink. With the pair's body
   on the substrate, s1 = VT ln(K3 I4 / (K4 I3)), so K3 is set for
   4 VT + 50 mV at -20 °C with half a VT of margin (594 fingers).
3. Equation 8 gives the product K_R1 K3 K5 ln(K2/K1) / (K4 K6 K7) = 9.36 at
   tt with the band η (the paper's factor 6 is 3 × 2, ours is 3 × 1), and
   M5 from it (3 strings).
4. Equation 6 is solved for zero slope at 300 K by bisection on K5, with
   VREF(T) from equations 2 and 3 by fixed point at 299 and 301 K. With η
   of the pairs from the η(VSB) table at their estimated source voltages,
   M5 comes to 6 strings.
5. The script then writes the netlist, runs its operating point at tt,
   27 °C, takes η of each pair and of M1 and M2 from the run, solves
   equations 6 and 2 again, and repeats until the sizes repeat (three
   rounds, M5 8 strings, MR1 31 units; M5 alternates between 8 and 9).

Three choices follow on the solved core. The operating point at tt, 27 °C
hardly moves with any of them.

6. The start-up pull-down MSP is a stack of units with its gate at su. A
   device run at ff, 80 °C with the gate at VSS and 1.32 V across the stack
   measures the leak of 1 to 64 units, and the shortest stack that leaks at
   most two thirds of 0.5 % of the designed I_P (0.167 nA) is taken. One
   unit leaks 7.16 nA, 16 units 0.246 nA and 32 units 0.126 nA, so MSP is a
   string of 32.
7. The legs and MP2 keep 64 units per I_P, as strings of 1, 2, 4 or 8. The
   longest string that keeps both MP2 and MN2 15 mV over the headroom bound
   at every corner and temperature at 1.08 V is taken. Longer strings raise
   MP2's VSD, but they lower pg and with it MN2's VDS at ss and -20 °C.
   They also narrow the drain-side stage of every leg, whose gate-drain
   leakage on pg follows VDD (see Line, below). MP2 keeps −78.2, −29.8,
   +22.8 and +81.8 mV at ff, 80 °C for strings of 1, 2, 4 and 8, and MN2
   +142.9, +106.6, +68.5 and +24.7 mV at ss, -20 °C, so the legs are
   strings of 8.
8. MN2 doubles from 16 fingers until A1's output device MA2 keeps 15 mV over
   the bound at every corner and temperature at 1.08 V. MA2's VSD is
   VSG(MA2) − VGS(MN2), so a wider MN2, deeper in weak inversion, gives it
   room. The worst point is ss at -20 °C: 16 fingers leave +8.6 mV and 32
   +26.5 mV, so MN2 has 32 fingers. Every finger of MN2 adds drain leakage
   on pg, which is why A1's pair is made denser rather than MN2 wider.

The 15 mV keeps the choices away from their bars, so that a shift of a few
mV elsewhere in the solve does not flip them. The refusals below use the
bars themselves.

Body effect
-----------

All nMOS bodies are on the substrate. In each pair both devices share the
source and the body, so their thresholds move together with VSB and cancel
in VGS6 − VGS3 and VGS7 − VGS5, which is what equation 3 needs. What the
body changes is the slope factor, which multiplies the PTAT term of each
pair, and the β-multiplier, whose M2 source sits on MR1's drop.

For the pairs the script takes η from the operating-point run, as the mean
of I_D / (g_m VT) of the two devices, each at its own VSB and current. The
η(VSB) table of char/results (band η, 10 to 200 nA) is the first guess. It
gives 1.35 at s1 and s2, while the run gives 1.229 and 1.231, because M3
runs at 0.08 nA per finger and M5, M6 and M7 at 6 to 16 nA per string of 4,
well below the band where the table was fitted. The lower η asks for a larger
PTAT ratio, so M5 grows from 6 strings (table) to 8 (operating point).

In the β-multiplier the body of M2 is on VSS while its source is at r, so
V_R = VT ln(K2/K1) in the EKV limit rather than η VT ln(K2/K1). The script
writes equation 2 with η12 = V_R / (VT ln(K2 / (K1 f1))) from the run,
1.180 at tt, 27 °C (1.0 in the first guess), which shortened MR1 from 33 to
31 units. f1 is M1's diode factor, below.

``tclsh char/body_effect.tcl`` measures what this handling leaves. It runs
the temperature bench on the netlist and on a simulation-only copy with the
bodies of every stage of M3 and M6 on s1 and of M5 and M7 on s2, their
pairs' common sources, without a new solve (char/results/body_effect.tcl,
2026-12-25):

.. list-table::
   :header-rows: 1

   * - corner
     - VREF at 30 °C, bodies on VSS / on the source
     - tc, bodies on VSS / on the source
   * - tt
     - 0.45972 / 0.46301 V
     - 72.9 / 60.1 ppm/°C
   * - ss
     - 0.50614 / 0.50905 V
     - 58.8 / 64.3 ppm/°C
   * - ff
     - 0.41303 / 0.41671 V
     - 62.3 / 102.5 ppm/°C

The body effect of the pairs is worth 2.9 to 3.7 mV of VREF. The sizes were
solved with the bodies where they are, so moving them off VSS without a new
solve makes the TC worse at ff and ss, not better; with the bodies on VSS
the TC row holds at every corner, so the kit's isolbox is not needed.

Diodes
------

A weak-inversion diode runs at VDS = VGS, and where that is only a few VT
its current carries the factor 1 − exp(−VDS/VT), which its saturated
partner does not. At ff and 80 °C, where the thresholds are lowest, this
moves the mirror ratio by several per cent at the hot end only, which shows
as TC at ff (R4-3). Every diode with a saturated partner is therefore
either kept above the headroom bound or has its factor in the equations.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - diode
     - handled by
     - worst VDS over 4 VT + 50 mV (make sizes)
   * - M1
     - f1 in equation 2, V_R = η12 VT ln(K2 / (K1 f1))
     - −56.7 mV at ff, 80 °C, 1.08 V (f1 = 0.9996 at tt, 27 °C)
   * - M4
     - its factor in the fixed point of VGS4
     - 
   * - M6, M7
     - fa and fb in the pair terms of equation 3
     - 
   * - MP2
     - legs as strings of 8, above the bound
     - +81.8 mV at ff, 80 °C, 1.08 V
   * - MTR1, MTR2
     - strings of 16, above the bound
     - +30.1 mV at ff, 80 °C, 1.08 V

MA3 only sets A1's offset, which reaches VREF through M2's output
conductance, and MC only sets the cascode gates, so neither is listed.

What the script refuses
-----------------------

The script exits 1 and writes nothing when any condition below fails at
any corner (tt, ss, ff), temperature (-20, 27, 80 °C) or supply (1.08, 1.2,
1.32 V). The operating points of the candidate netlist give the node
voltages and device currents. Worst points and values are those of
``make sizes`` (vref/sizes.tcl, checks).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - condition
     - worst point
     - value
   * - VDS of every saturated device ≥ 4 VT + 50 mV (M2, MN2, M3, M5, both
       cascodes, tail sinks, A1's pair and its output devices MA2 and MA4,
       every leg, A1's tail)
     - M5 at ff, 80 °C, 1.08 V
     - 18.8 mV to spare
   * - VDS of every diode without its factor in the equations (MP2, MTR1,
       MTR2) ≥ 4 VT + 50 mV
     - MTR1 at ff, 80 °C, 1.08 V
     - 30.1 mV to spare
   * - start-up pull-down leak ≤ 0.5 % of I_P at ff, 80 °C, 1.32 V
     - ff, 80 °C, 1.32 V
     - 0.187 nA, 0.36 % of I_P
   * - M1 to M7 in weak inversion, ≤ 100 nA per unit finger (strings
       counted per unit)
     - M4 at ff, 80 °C, 1.32 V
     - 76.8 nA
   * - line from the VGS shift of M3 and M5 < 0.5 %/V
     - ss, 80 °C
     - 0.284 %/V
   * - σ/μ of VREF ≤ 1.2 %
     - ff, -20 °C
     - 0.670 %
   * - 0.1 to 10 Hz noise with the worst-case factor ≤ 40 µVrms
     - ff, -20 °C
     - 31.4 µVrms
   * - supply current at ff, 80 °C, 1.32 V ≤ 0.9 µA
     - ff, 80 °C, 1.32 V
     - 0.654 µA
   * - M4 a multiple of 4
     - 
     - 8 strings

At ss, -20 °C and 1.08 V, where A1 is tightest, MA2 keeps 26.5 mV over the
bound and MN2 24.7 mV. The inverter's low level su is 18.3 mV at ff,
80 °C, 1.32 V, because the sense MSN is in weak inversion there
(doc/startup.rst); the pull-down's leak above stays under its bound.

The weak-inversion bound is 100 nA per unit finger because the band η that
equation 1 uses (1.36 at tt) matches the local η of one unit within 8 % up
to 100 nA (1.47), while at 200 nA the unit is at 1.68.

The line figure is the VDS change of M3 and M5 between 1.08 and 1.32 V,
from the operating points, times the measured VGS shift per volt, over
0.24 V × VREF.

The mismatch and noise predictions carry each device's gain into VREF,
multiplied by the loop gain of MR1, 1 / (1 − η VT / (VREF − VTH_R)), about
1.2. M3 to M7 and M4 reach VREF one to one. The tails, their references and
the feeds of M6 and M7 reach it with (1 + I6/I3) η_pair / η_device, about 2,
because the current of M3 (or M5) is the tail less the feed. M1, M2, MP1
and MP2 reach it through I_P with η4 / (η2 η12 ln(4 / f1)), about 0.9. σ of
each device is A_VT / sqrt(2 W L) with the A_VT of char/results, defined on
the pair difference. The noise of each device is S_Vg W L of char/results
over its area, integrated as K ln 100, times Brederlow's worst-case factor
1 + 3 sqrt(σ / (W L N_t,f)) (Brederlow et al., "Low Frequency Noise
Considerations for CMOS Analog Circuit Design", statistical effects) with
σ = 1 and N_t,f = S_Vg W L Cox² / q², 1.33 µm⁻² for nMOS and 6.5 µm⁻² for
pMOS from the kit's oxide thickness. At tt, 27 °C the largest shares are
the four gain-2 feeds and tail legs (11.1 to 11.2 µVrms each) and the tail
references (8.6 to 8.7 µVrms each).

Predictions
-----------

From ``make sizes`` (vref/sizes.tcl): VREF of equations 2 and 3 against the
operating point of the same netlist, I_P, σ/μ and noise of the model.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VREF, equations
     - VREF, operating point
     - I_P
     - σ/μ
     - noise
   * - tt
     - -20 / 27 / 80
     - 0.4586 / 0.4563 / 0.4562 V
     - 0.4589 / 0.4604 / 0.4576 V
     - 47.8 / 48.5 / 51.0 nA
     - 0.60 %
     - 31.3 / 31.1 / 30.7 µV
   * - ss
     - -20 / 27 / 80
     - 0.5050 / 0.5030 / 0.5024 V
     - 0.5045 / 0.5064 / 0.5037 V
     - 46.8 / 47.4 / 49.6 nA
     - 0.54 %
     - 31.0 / 30.9 / 30.6 µV
   * - ff
     - -20 / 27 / 80
     - 0.4128 / 0.4107 / 0.4128 V
     - 0.4137 / 0.4147 / 0.4136 V
     - 48.3 / 49.4 / 53.2 nA
     - 0.66 to 0.67 %
     - 31.4 / 31.0 / 30.4 µV

The equations stay within 4.1 mV of the operating point everywhere. The
operating points span 2.8 mV (tt), 2.7 mV (ss) and 1.1 mV (ff) over -20 to
80 °C at these three temperatures. The box TC over the full range is the
temperature bench's figure, not this table's.

The dc bench of signoff/vref.toml (``make test`` on 2026-12-25) reads the
following at 1.2 V.

.. list-table::
   :header-rows: 1

   * - corner
     - VREF at -20 / 27 / 80 °C
     - supply current at -20 / 27 / 80 °C
   * - tt
     - 0.4585 / 0.4598 / 0.4565 V
     - 0.546 / 0.576 / 0.586 µA
   * - ss
     - 0.5044 / 0.5062 / 0.5033 V
     - 0.519 / 0.552 / 0.562 µA
   * - ff
     - 0.4128 / 0.4131 / 0.4111 V
     - 0.565 / 0.590 / 0.614 µA

The bench sits up to 2.7 mV below the sizing's operating points at ff and
80 °C, and 0.6 mV at tt, 27 °C. The difference is its load, a 100 µm² lv
nMOS gate at VREF, which leaks 1.27 nA through the thin oxide at ff,
80 °C and 0.415 V (a single-device run), and every nA taken from VREF is
taken from M7's current. The sizing's runs have no load.

Line
----

The sizing's line figure is the VGS shift of M3 and M5 with their VDS
(above). The operating points at 1.08 and 1.32 V give the line of the whole
netlist, which ``make sizes`` also writes (line_op in vref/sizes.tcl).

.. list-table::
   :header-rows: 1

   * - corner
     - M3 and M5, -20 / 27 / 80 °C
     - operating points, -20 / 27 / 80 °C
   * - tt
     - 0.165 / 0.215 / 0.274 %/V
     - 0.214 / 0.271 / 0.388 %/V
   * - ss
     - 0.171 / 0.223 / 0.284 %/V
     - 0.205 / 0.254 / 0.333 %/V
   * - ff
     - 0.162 / 0.212 / 0.275 %/V
     - 0.271 / 0.396 / 0.674 %/V

The two agree at tt and ss and part at ff and 80 °C. What the model leaves
out is the leakage on pg. Every leg's drain-side stage has its gate on pg
and its drain on a node that VDD does not move, so its gate-drain
tunnelling current grows with VDD, and so does MN2's drain leakage. MP2
supplies that current on top of M2's, and every leg copies it. In a probe
with the legs and MPA on a supply of their own, stepping only that supply
from 1.08 to 1.32 V moved VREF by 0.25 %/V at ff, 80 °C (0.07 %/V at tt,
27 °C), and stepping only the cascode drains by 0.34 %/V. The first
schematic of this topology, with strings of 4 and an MN2 of 128 fingers,
read 0.98 %/V at ff, 80 °C; strings of 8, A1's pair as strings of 2 and an
MN2 of 32 fingers brought it to 0.585 %/V. With the start-up that senses M1
it reads 0.674 %/V. No run has isolated that rise; one candidate is the
pull-down's leak into pg, which grows with su and su with the pull-up
current, which grows with VDD. That is under the 1 %/V of the line row, which
holds at 27 °C, where the operating points give at most 0.40 %/V and the
line bench 0.255 to 0.402 %/V, but over the sizing's 0.5 %/V bar at ff,
80 °C. ``vref/second.tcl`` compares the two figures where the operating
points' line is greatest and requires the model to hold 0.6 to 1.4 of it.
It holds 0.41 at ff, 80 °C, which stays listed as miss:second:line.

Temperature, line and tracking
------------------------------

Three benches measure the rows that say whether the reference does its
job, on the schematic that ``vref/netlist.tcl`` writes from the committed
sizes. ``benches/temperature.sp`` sweeps the temperature from -20 to 80 °C
in 10 °C steps at the corner's supply and prints the box-method tc.
``benches/line.sp`` sweeps VDD from 1.08 to 1.32 V in 20 mV steps and
prints the sensitivity from the two end points and VREF at 1.2 V.
``benches/tracking.tcl``, a command bench that runs at tt, writes ss and ff
copies of signoff's deck header by replacing its one section line of
cornerMOSlv.lib, measures VTH0 of sg13_lv_nmos in each with the procedure
of ``char/vth0.tcl`` (maximum g_m at five temperatures, intercept at 0 K)
and VREF at 27 °C, and exits 1 unless VTH0(ss) − VTH0(ff) lies between 60
and 110 mV. ``signoff sim`` on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - corner
     - tc (150 ppm/°C row)
     - line (1 %/V row)
   * - tt
     - 72.9 ppm/°C
     - 0.274 %/V
   * - ss
     - 58.8 ppm/°C
     - 0.255 %/V
   * - ff
     - 62.3 ppm/°C
     - 0.402 %/V

The tracking slope is 1.014 (0.8 to 1.2 row), from VTH0 of 0.53727 V at ss
and 0.44552 V at ff (span 91.8 mV) and VREF of 0.50618 and 0.41314 V.
vref/second.tcl works tc again from the eleven printed points, the line
figure as the least-squares slope of the thirteen points, and the slope
from the printed VREF and VTH0, on the sign-off run in ``make test``.

The fault m4_quarter (tests/faults/m4_quarter.patch) cuts M4 from 8 strings
to 2 in vref/sizes.tcl, and ``make -B netlist`` rebuilds the netlist from
it without a new solve. In a patched copy the temperature bench read 384.0,
382.4 and 360.7 ppm/°C at tt, ss and ff, and signoff's faults check runs it
against the tc row.

Second numbers
--------------

``vref/second.tcl`` compares sizes.tcl with the sign-off run of
signoff/vref.toml, and ``make test`` counts each line. The limits are 10 mV
for VREF and 10 % for the supply current at tt, 27 °C, and for σ/μ the 95 %
interval of a 40-sample σ, 0.779 to 1.221 times the prediction. The dc
bench prints the supply current, not I_P, so the script's I_P is compared
as its supply prediction, 11.5 I_P plus the start-up pull-up of the
operating point. From ``make test`` on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - comparison
     - sizing
     - sign-off run
     - result
   * - VREF, tt, 27 °C
     - 0.4563 V
     - 0.4598 V (dc bench)
     - −3.5 mV, within 10 mV
   * - supply current, tt, 27 °C
     - 578.3 nA
     - 575.6 nA (dc bench)
     - +0.5 %, within 10 %
   * - σ/μ, tt
     - 0.602 %
     - 0.589 % (40 samples)
     - ratio 0.978, within 0.779 to 1.221
   * - σ/μ, ss
     - 0.544 %
     - 0.527 %
     - ratio 0.968
   * - σ/μ, ff
     - 0.669 %
     - 0.662 %
     - ratio 0.990
   * - line, ff, 80 °C
     - 0.275 %/V
     - 0.673 %/V (operating points)
     - ratio 0.41, outside 0.6 to 1.4, listed

The σ/μ ratios of the folded netlist sit 1 to 3 % below the prediction.
With A1's load mirror as a string of 8 and the first start-up they sat 7 to
8 % below (0.557, 0.503 and 0.621 %), and the unit-by-unit netlist of those
sizes read 0.589, 0.536 and 0.658 % in the timing run below. Each netlist
holds a different number of instances and so takes a different random
draw; every set lies inside the interval, which at ±22 % is wider than the
gaps between them.

The same run measures current/schematic at 0.519 to 0.614 µA over tt, ss and
ff at -20, 27 and 80 °C (1 µA row) and mismatch/schematic at 0.527 to
0.662 % (1.5 % row).

The pulse
---------

``vref/kick.tcl`` injects 2 nA for 2 µs into x at tt, 27 °C, after the
operating point of the same deck, and follows x, a1o and VREF for 300 µs.
Each must be back within 0.1 % of its operating point 100 µs after the
pulse starts and stay there to the end of the run. VREF alone cannot show
A1's loop, because x reaches VREF only through M2's output conductance, so
x and a1o are judged too (R4-4). A sustained step is not used, because it
moves the operating point itself. From ``make test`` on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - node
     - operating point
     - peak deviation
     - last outside 0.1 %
   * - x
     - 0.4545 V
     - −1.426 mV
     - 7.6 µs after the pulse starts
   * - a1o
     - 0.5849 V
     - −1.890 mV
     - 9.6 µs
   * - VREF
     - 0.4598 V
     - −0.629 mV
     - 7.4 µs

x first rises while the pulse is on, then falls below its operating point
when the pulse ends and A1 has already moved a1o. The rise is the kick's
second number: x sits on MN2's source, so before A1 acts it steps by about
2 nA / g_m(MN2) = 1.266 mV, with g_m from the same operating point. It rose
1.130 mV, a ratio of 0.89. A1 and the core's own loop move the step by tens
of per cent within 2 µs, so the script accepts 0.6 to 1.4, which a pulse of
the wrong sense or a factor of 2 leaves. The loop-gain study runs the pulse
at every corner, temperature and supply (doc/stability.rst).

Simulation cost
---------------

The unit-by-unit netlist and the folded one of the same sizes, timed on this
8-core machine in one sitting on 2026-12-25. The dc operating point is the
run.sp that signoff writes for tt, 27 °C, run again by hand five times; a
single run's time is the gap between signoff's command file and its log in
build/signoff/vref/spec/dc; the whole run is ``time signoff run
signoff/vref.toml``.

.. list-table::
   :header-rows: 1

   * - netlist
     - instances
     - dc operating point, tt, 27 °C
     - longest single run
     - mean of the 129 runs
     - whole vref run
   * - unit by unit
     - 1,713
     - 1.33 to 1.82 s
     - 15.1 s (ss, -20 °C)
     - 4.8 s
     - 80.8 s
   * - folded
     - 252
     - 0.30 to 0.36 s
     - 2.2 s (tt, -20 °C)
     - 0.76 s
     - 14.3 s

With the dc bench's nodesets near the new operating point, 5 of the 129
runs step gmin in either netlist. The slowest sample is the ss sample with
seed 30 unit by unit (12.8 s) and the ss sample with seed 2 folded
(1.87 s). The budget is 20 minutes for the whole vref run. Before the dc
bench's nodesets were moved to the new operating point, the unit-by-unit
netlist of an earlier solve (strings of 4, MN2 of 128) spent 88.7 s on the
ss sample with seed 27 and 141 s on the whole run. The netlist of the first
schematic (1,715 instances, master diode and M9) took 9.3 s for one
operating point at tt, 27 °C in the same sitting.

After layout every row runs on the extracted netlist, where Magic extracts
each drawn finger as its own device, so these times hold for the schematic
only (R4-5, the first layout step).
