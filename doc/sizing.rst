Sizing of the reference
=======================

The reference is the circuit of Ueno, Hirose, Asai and Amemiya, "A 0.3-µW,
7 ppm/°C CMOS Voltage Reference Circuit for On-Chip Process Monitoring in
Analog Circuits" (Section II), built from lv unit fingers (W = 1 µm,
L = 2 µm). ``vref/sizing.tcl`` solves the finger counts from the measured
device data in char/results and writes ``vref/sizes.tcl``, which
``vref/netlist.tcl`` turns into ``build/spice/vref.spice``. ``make sizes``
runs the solve (about 1 minute on 8 cores); ``make`` and ``make test`` only
read the committed sizes.tcl, and ``make test`` checks that a new solve
writes the same file byte for byte.

The circuit
-----------

Every branch carries a multiple of I_P, which is 50 nA at tt and 27 °C by
choice. The supply draws 12 I_P plus the start-up pull-up.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - group
     - role and nets
     - drawn as (vref/sizes.tcl)
   * - M1, M2
     - β-multiplier pair, K2/K1 = 4. M1 is a diode at d1, M2 has MR1 in its
       source (r) and its drain on d2.
     - 3 and 12 strings of 4 units
   * - MR1
     - deep-triode stack from r to VSS, gate at VREF
     - 31 units in series
   * - M4
     - diode at v4, 3 I_P
     - 8 strings of 4 units
   * - M3, M6
     - first pair, common source s1. M6 is a diode at v6.
     - M3 594 fingers, M6 3 strings of 4
   * - M5, M7
     - second pair, common source s2. M7 is the diode at VREF.
     - M5 9 strings of 4, M7 3 strings of 4
   * - MT1, MT2, MTR1, MTR2
     - tail sinks of 2 I_P at s1 and s2, each mirrored from its own
       reference diode (vt1, vt2) on a leg
     - sinks 8 strings of 8 units, references 4 strings of 8
   * - M3C, M5C
     - cascodes on the M3 and M5 drains, gates at vc
     - 16 fingers each
   * - MC
     - diode in M7's feed, vc = VREF + VGS(MC), no extra current
     - 8 fingers
   * - MP1 … MPT2
     - pMOS legs on pg into d1, d2, v4 (3 I_P), v6, vc, vt1 and vt2
     - 64 fingers per I_P
   * - MP0
     - diode-connected master of pg, carries I_P/2
     - 32 fingers
   * - A1
     - pMOS pair MA1 (gate VREF) and MA2 (gate d2) on tail a1t, nMOS
       mirror load MA3/MA4, output a1o; own tail leg MPA of I_P/2
     - pair 4 fingers each, load 1 string of 8, tail 32 fingers
   * - M9, M8
     - M9 (gate a1o) sinks the master's current, M8 cascodes it (gate VREF)
     - M9 1 string of 24, M8 4 fingers
   * - CC
     - cap_cmim from d2 to a1o
     - 10 µm × 10 µm
   * - start-up
     - three pMOS diodes and an 8-unit pMOS stack (gate at VSS) pull su
       up; MSN (gate VREF) pulls it down; MSP (gate su) pulls pg down
     - 1 finger each for MSN and MSP

Devices that run as diodes, and their mirror partners, are strings of units
in series with one gate. A string of 4 is one device of 4 times the length,
so at the same current it sits 4 times denser. We need that because the lv
nMOS threshold of equation 1 is only 88 mV at ff and 80 °C (char/results),
and a weak-inversion diode at a few nA per unit finger would sit at VGS of
one or two VT, where its current already depends on VDS.

A1 keeps d2 at VREF. In the plan A1 held the drains of M1 and M2 equal,
which leaves M2 with VGS1 less the drop on MR1, two or three VT at ff and 80
°C (DR-13). With d2 at VREF, M2 keeps 0.36 to 0.47 V at 1.2 V over every
corner and temperature (the sizing's operating points), and both M1's and
M2's drain voltages are independent of VDD, which is what the line
regulation needs. The cascodes M3C and M5C take their gate from vc, one
diode above VREF, which MC makes in M7's own feed, so no leg is added.

A1's polarity
-------------

The loop must be negative. A rise at d2 turns MA2 down, MA4 (mirroring MA1)
pulls a1o down, M9 sinks less of the master's current, pg rises, and every
leg, MP2 among them, gives less current, so d2 falls. MA2, the input whose
drain is the output, therefore takes d2, and MA1, on the mirror's diode
side, takes VREF. tests/vref_netlist.test (vref-netlist-9) runs the
operating point of the netlist with the dc bench's nodesets twice: as drawn,
d2 sits within 10 mV of VREF and a1o at 0.30 V; with the two inputs
swapped, the same nodesets end with a1o at the rail (1.20 V), d2 at 1.19 V
and VREF at 0.86 V.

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

The steps are those of the paper.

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
   equations 6 and 2 again, and repeats until the sizes repeat
   (four rounds, M5 9 strings, MR1 31 units).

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
gives 1.35 at s1 and s2, while the run gives 1.229 and 1.230, because M3
runs at 0.08 nA per finger and M5, M6 and M7 at 4 to 20 nA per unit, well
below the band where the table was fitted. The lower η asks for a larger
PTAT ratio, so M5 grows from 6 strings (table) to 9 (operating point).

In the β-multiplier the body of M2 is on VSS while its source is at r, so
V_R = VT ln(K2/K1) in the EKV limit rather than η VT ln(K2/K1). The script
writes equation 2 with η12 = V_R / (VT ln(K2/K1)) from the run, 1.189 at
tt, 27 °C (1.0 in the first guess), which shortened MR1 from 33 to 31 units.

The residual of this handling, VREF and the TC with the pair bodies tied to
their sources, is measured with the temperature bench
(unbuilt:study:body_effect).

What the script refuses
-----------------------

The script exits 1 and writes nothing when any condition below fails at
any corner (tt, ss, ff), temperature (-20, 27, 80 °C) or supply (1.08, 1.2,
1.32 V). The operating points of the candidate netlist give the node
voltages and device currents.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - condition
     - worst point (make sizes)
     - value
   * - VDS of every saturated device ≥ 4 VT + 50 mV (M2, M3, M5, both
       cascodes, tail sinks, M8, M9, A1's pair and output device, every leg)
     - M5 at ff, 80 °C, 1.08 V
     - 18.0 mV to spare
   * - M1 to M7 in weak inversion, ≤ 100 nA per unit finger (strings
       counted per unit)
     - M4 at ff, 80 °C, 1.32 V
     - 78.9 nA
   * - line from the VGS shift of M3 and M5 < 0.5 %/V
     - ss, 80 °C
     - 0.284 %/V
   * - σ/μ of VREF ≤ 1.2 %
     - ff, -20 °C
     - 0.667 %
   * - 0.1 to 10 Hz noise with the worst-case factor ≤ 40 µVrms
     - tt, -20 °C
     - 31.9 µVrms
   * - supply current at ff, 80 °C, 1.32 V ≤ 0.9 µA
     - ff, 80 °C, 1.32 V
     - 0.681 µA
   * - M4 a multiple of 4
     - 
     - 8 strings

The weak-inversion bound is 100 nA per unit finger because the band η that
equation 1 uses (1.36 at tt) matches the local η of one unit within 8 % up
to 100 nA (1.47), while at 200 nA the unit is at 1.68. Diode-connected
devices (M1, M4, M6, M7, the tail references, MC, MA3, MP0) are not in the
headroom list, as their VDS is their own VGS.

The line figure is the VDS change of M3 and M5 between 1.08 and 1.32 V,
from the operating points, times the measured VGS shift per volt, over
0.24 V × VREF.

The mismatch and noise predictions carry each device's gain into VREF,
multiplied by the loop gain of MR1, 1 / (1 − η VT / (VREF − VTH_R)), about
1.2. M3 to M7 and M4 reach VREF one to one. The tails, their references and
the feeds of M6 and M7 reach it with (1 + I6/I3) η_pair / η_device, about 2,
because the current of M3 (or M5) is the tail less the feed. M1, M2 and
their legs reach it through I_P with η4 / (η2 η12 ln 4), about 0.9. σ of
each device is A_VT / sqrt(2 W L) with the A_VT of char/results, defined on
the pair difference. The noise of each device is S_Vg W L of char/results
over its area, integrated as K ln 100, times Brederlow's worst-case factor
1 + 3 sqrt(σ / (W L N_t,f)) (Brederlow et al., "Low Frequency Noise
Considerations for CMOS Analog Circuit Design", statistical effects) with
σ = 1 and N_t,f = S_Vg W L Cox² / q², 1.33 µm⁻² for nMOS and 6.5 µm⁻² for
pMOS from the kit's oxide thickness. At tt, 27 °C the largest shares are
the four gain-2 feeds and tail legs (11.4 µVrms each) and the tail
references (8.8 µVrms each).

Predictions
-----------

From ``make sizes`` (vref/sizes.tcl): VREF of equations 2 and 3 against the
operating point of the same netlist, I_P and σ/μ of the model.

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
     - 0.4631 / 0.4608 / 0.4598 V
     - 0.4636 / 0.4652 / 0.4616 V
     - 49.5 / 50.1 / 52.1 nA
     - 0.60 %
     - 31.9 / 31.4 / 30.7 µV
   * - ss
     - -20 / 27 / 80
     - 0.5096 / 0.5076 / 0.5066 V
     - 0.5095 / 0.5115 / 0.5084 V
     - 48.4 / 48.8 / 50.8 nA
     - 0.54 %
     - 31.7 / 31.4 / 30.8 µV
   * - ff
     - -20 / 27 / 80
     - 0.4173 / 0.4151 / 0.4142 V
     - 0.4185 / 0.4196 / 0.4154 V
     - 50.3 / 51.2 / 54.0 nA
     - 0.67 %
     - 31.8 / 31.2 / 30.2 µV

The equations stay within 4.5 mV of the operating point everywhere. The
operating points span 3.6 mV (tt), 3.1 mV (ss) and 4.3 mV (ff) over
-20 to 80 °C at these three temperatures. The box TC over the full range is
the temperature bench's figure, not this table's.

Second numbers
--------------

``vref/second.tcl`` compares sizes.tcl with the sign-off run of
signoff/vref.toml, and ``make test`` counts each line. The limits are 10 mV
for VREF and 10 % for the supply current at tt, 27 °C, and for σ/μ the 95 %
interval of a 40-sample σ, 0.779 to 1.221 times the prediction. The dc
bench prints the supply current, not I_P, so the script's I_P is compared
as its supply prediction, 12 I_P plus the start-up pull-up of the operating
point. From ``make test`` on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - comparison
     - sizing
     - sign-off run
     - result
   * - VREF, tt, 27 °C
     - 0.4608 V
     - 0.4647 V (dc bench)
     - −3.9 mV, within 10 mV
   * - supply current, tt, 27 °C
     - 602.3 nA
     - 603.9 nA (dc bench)
     - −0.3 %, within 10 %
   * - σ/μ, tt
     - 0.600 %
     - 0.699 % (40 samples)
     - ratio 1.165, within 0.779 to 1.221
   * - σ/μ, ss
     - 0.543 %
     - 0.633 %
     - ratio 1.165
   * - σ/μ, ff
     - 0.663 %
     - 0.775 %
     - ratio 1.169

The σ/μ prediction reads 14 to 17 % low at all three corners alike, which
points at a gain or a device that the model leaves out rather than at the
spread of 40 samples. It is inside the interval, and the 1.2 % design bar
keeps the measured worst (0.775 %) well under the 1.5 % row.

The same run measures current/schematic at 0.551 to 0.646 µA over tt, ss and
ff at -20, 27 and 80 °C (1 µA row) and mismatch/schematic at 0.633 to
0.775 % (1.5 % row). The sign-off run of signoff/vref.toml took 930 s of
wall time on 8 cores, shared with other runs.

Not met
-------

The line-regulation loop is not stable as drawn. ``vref/kick.tcl`` steps
2 nA into d2 at tt, 27 °C, and VREF then relaxes between 0.39 and 0.63 V
with a period of about 64 µs. A plain Miller capacitor from d2 to a1o does
not split the poles here, because the path from a1o to d2 (M9, the master
and the legs) does not invert, and pg carries the gates of 640 leg fingers
with a master of I_P/2. Hand trials in a copy of the netlist with CC to
ground at d2 (2 pF), a larger Miller CC (1 pF), 5 pF at a1o, 10 pF at pg
and an ideal 1 MΩ in series with CC all kept relaxing. The loop-gain study
chooses the compensation (unbuilt:study:stability), and the kick stays on
signoff/pending as miss:vref:kick until it settles.
