Noise and supply rejection
==========================

VREF's 0.1 to 10 Hz noise is 1/f noise of the devices that set it, each
reaching VREF with its own gain. ``vref/sizing.tcl`` predicts it with the
area law of Brederlow et al., "Low Frequency Noise Considerations for CMOS
Analog Circuit Design" (compact modelling and statistical effects): a
group of N unit fingers of area W L has S_Vg = S_WL / (N W L f), with S_WL
from ``char/noise1f.tcl``, and the sizing multiplies each group's power by
the worst-case factor 1 + 3 sqrt(σ / (W L N_t,f)). Parallel unit fingers
scale as 1/N by construction of the kit's instance, so the area law is
shown here only in that form; no bench with another W or L is run.

``char/noise.tcl`` runs the noise bench at tt, 27 °C with ngspice's
per-device summary and compares the sizing's groups, with the factor taken
out, with the flicker contributions of the same devices in .noise.
``make char`` on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - group
     - predicted, before the factor
     - worst-case factor (power)
     - .noise, flicker
   * - M4
     - 3.94 µV
     - 1.32
     - 5.12 µV
   * - M3
     - 0.91 µV
     - 1.08
     - 1.06 µV
   * - M6, M7
     - 6.42, 6.42 µV
     - 1.53
     - 8.65, 8.76 µV
   * - M5
     - 3.94 µV
     - 1.32
     - 5.31 µV
   * - M1, M2
     - 4.39, 2.20 µV
     - 1.53, 1.27
     - 7.27, 3.62 µV
   * - MT1, MTR1
     - 5.34, 7.55 µV
     - 1.23, 1.32
     - 4.86, 6.81 µV
   * - MT2, MTR2
     - 5.31, 7.52 µV
     - 1.23, 1.32
     - 5.14, 7.22 µV
   * - MP4
     - 3.39 µV
     - 1.06
     - 3.06 µV
   * - MP6, MP7
     - 10.66, 10.56 µV
     - 1.10
     - 10.12, 10.65 µV
   * - MPT1, MPT2
     - 10.66, 10.56 µV
     - 1.10
     - 9.40, 9.97 µV
   * - MP1, MP2
     - 3.72, 3.72 µV
     - 1.10
     - 4.54, 11.21 µV
   * - everything else (A1, MN2, cascodes, start-up)
     - not predicted
     - 
     - 1.61 µV
   * - total
     - 28.3 µV (31.0 µV with the factor)
     - 
     - 31.5 µV (all noise)

The prediction before the factor is 0.90 of the .noise total, within the
30 % that the study requires. The tails and the legs MP4 to MPT2 agree
within 14 %. The sizing's gain model is low for the β-multiplier (M1, M2,
MP1 and MP2, whose noise reaches every leg) and for M6 and M7, by 26 to
40 %; the largest miss is MP2, predicted at a third of its .noise share. The
integral of the output spectrum in tclsh, 31.50 µV, agrees with ngspice's
own total, 31.46 µV.

``benches/noise.sp`` prints vrms, the same integral, for the noise row
(50 µVrms, stretch): 31.5, 32.5 and 30.3 µV at tt, ss and ff
(``signoff sim`` on 2026-12-25). ``make test`` compares the sign-off run's
tt figure with the integral of char/results/noise.tcl within 2 %.

``benches/psrr.sp`` drives VDD with a 1 V ac source and prints db_1k, VREF
over VDD at 1 kHz, negative and listed in the bench's as_printed: -56.6,
-56.4 and -54.8 dB at tt, ss and ff against the -40 dB row (stretch).
``char/psrr.tcl`` puts a 10 mV, 1 kHz ripple on VDD in a 5 ms transient
and projects the last three periods of VREF on the ripple's sine and
cosine after removing the mean. It reads 14.5 µV, -56.78 dB, and ``make
test`` requires the bench's tt figure within 3 dB of it.
