Device characterisation
=======================

The sizing script of the reference solves equations 2, 3 and 8 of Ueno,
Hirose, Asai and Amemiya, "A 0.3-µW, 7 ppm/°C CMOS Voltage Reference Circuit
for On-Chip Process Monitoring in Analog Circuits" (Section II), with
device parameters that we measure here on the kit's models, at the unit
finger that the leaves draw (W = 1 µm, L = 2 µm, W/L = 0.5). Every figure
comes from a tclsh script in ``char/`` that fills in its ngspice deck, runs
it in its own folder under ``build/char`` with the kit's .spiceinit beside
it and one thread, and reads the wrdata tables back. The models are the
sections mos_tt, mos_ss and mos_ff of cornerMOSlv.lib, and mos_tt_mismatch
for the Monte Carlo runs. The five temperatures are -20, 5, 30, 55 and
80 °C.

``make char`` runs the five scripts in turn and writes ``char/results/*.tcl``,
one generated dict per script, for the sizing script to source. It then
runs the loop-gain study of the reference, ``char/stability.tcl``
(doc/stability.rst), and its noise study and ripple transient,
``char/noise.tcl`` and ``char/psrr.tcl`` (doc/noise.rst). The files are committed, and a second run reproduces
them. The run of ``make char`` on 2026-12-25 took 45 s of wall time, 41 s
of it in the mismatch Monte Carlo, before the study was added; with the
study it took 211 s. ``make test`` re-runs the VTH0 fit at tt and compares
it with the committed table within 1 mV.

Threshold and its temperature slope
-----------------------------------

``char/vth0.tcl`` sweeps VGS in 1 mV steps at VDS = 50 mV. At each
temperature it takes VTH from the tangent at maximum gm, less VDS/2, and
fits a line against kelvin whose intercept is VTH0 and whose negative
slope is κ (equation 4). The second method is a constant-current threshold,
the gate voltage at 100 nA × W/L (50 nA for the unit), fitted over the same
temperatures. The measurement is the proc ``char::vth0``, which takes a deck
header (the model section lines) and returns VTH0 and κ, so the tracking
bench can call it on its own decks. For pMOS every voltage is a magnitude.

The script exits with 1 when κ ≤ 0 by either method, when VTH0(ss) −
VTH0(ff) lies outside 60 to 110 mV, or when the two methods' spans differ by
more than 10 mV. A deck that silently stayed at tt shows as a span near 0.

Results of ``tclsh char/vth0.tcl`` (``make char``):

====  ======  ==========  ===========  ==========  ===========
type  corner  VTH0 gm     κ gm         VTH0 cc     κ cc
                (V)         (mV/K)       (V)         (mV/K)
====  ======  ==========  ===========  ==========  ===========
nmos  tt      0.4911      0.748        0.4462      0.818
nmos  ss      0.5373      0.747        0.4919      0.813
nmos  ff      0.4455      0.746        0.4023      0.820
pmos  tt      0.5261      0.573        0.5327      0.595
pmos  ss      0.5766      0.571        0.5784      0.583
pmos  ff      0.4737      0.575        0.4834      0.606
====  ======  ==========  ===========  ==========  ===========

VTH0(ss) − VTH0(ff) is 91.7 mV by maximum gm and 89.6 mV at constant
current for nMOS, and 102.9 mV and 95.0 mV for pMOS, so the methods agree
on the corner spread within 2.1 mV and 7.9 mV.

The two methods do not give the same VTH0, and they are not meant to. For
nMOS the constant-current VTH0 lies 45 mV below the maximum-gm one. The
maximum-gm tangent extrapolates the current of moderate and strong
inversion down to zero, while 50 nA at VDS = 50 mV is reached in weak
inversion, well before that point (about 66 mV earlier at 30 °C). In weak
inversion the gate voltage for a fixed current falls faster with
temperature than the extrapolated threshold does, so κ is steeper (0.818
against 0.748 mV/K) and the line meets 0 K closer to the other method than
the room-temperature values suggest. For pMOS, with its lower current
factor, 50 nA lies right at the extrapolated threshold (within 1.3 mV at
every temperature), and the two VTH0 values differ only through κ, by
6.6 mV at tt.

Subthreshold slope, I0 and the threshold of equation 1
------------------------------------------------------

``char/subthreshold.tcl`` sweeps the nMOS unit at VDS = 0.6 V, at each
temperature and with the body held 0, 0.1, 0.2 and 0.3 V below the source
(VSB), which is where the stacked pairs M3–M6 and M5–M7 sit. η comes from
a line of ln I_D against VGS over 10 to 200 nA, the reference's currents.
With β from the triode run, I0 = β(η − 1)VT², and the threshold that makes
equation 1 fit is VTH = VGS − ηVT ln(I_D / (K I0)), taken over the band and
then fitted against kelvin.

η of the 10 to 200 nA band at tt (``tclsh char/subthreshold.tcl``):

=========  ======  =====  =====  =====  =====
VSB (V)    -20 °C  5 °C   30 °C  55 °C  80 °C
=========  ======  =====  =====  =====  =====
0          1.373   1.366  1.363  1.362  1.364
0.1        1.368   1.359  1.356  1.354  1.354
0.2        1.362   1.354  1.348  1.347  1.347
0.3        1.357   1.348  1.343  1.342  1.340
=========  ======  =====  =====  =====  =====

ss and ff lie within 0.009 of these. η falls slightly as VSB rises, and a
raised source needs more gate voltage for the same current at every
temperature, which the tests check.

The band does not hold one η. One unit is already in moderate inversion at
200 nA, and ln I_D bends 0.078 to 0.090 away from its line, against the
script's limit of 0.05. The script reports this as a miss on every
sweep, which is listed on signoff/pending (miss:char:subthreshold), and
still writes the band's figures with their fit_worst. The local η, from a
fit over a factor of 2 around each current, shows the bend (tt, VSB = 0,
30 °C):

========  =====  =====  =====  ======  ======
current   10 nA  20 nA  50 nA  100 nA  200 nA
========  =====  =====  =====  ======  ======
η         1.240  1.267  1.347  1.469   1.676
========  =====  =====  =====  ======  ======

The sizing script should therefore take η at its own current per unit
finger (``eta_local`` in the results) and keep that current at or below
about 50 nA, with more fingers in parallel where a device carries more.

Equation 1 at VSB = 0:

======  ===============  ==========  ============  =============  ================
corner  I0 at 30 °C      VTH0 eq. 1  κ eq. 1       max-gm VTH0    difference
        (nA)             (V)         (mV/K)        (V)            (mV)
======  ===============  ==========  ============  =============  ================
tt      99.1             0.4518      0.905         0.4911         -39.3
ss      94.0             0.4949      0.900         0.5373         -42.3
ff      100.5            0.4090      0.907         0.4455         -36.5
======  ===============  ==========  ============  =============  ================

I0 rises by 2.4 % from -20 to 80 °C at tt, because β falls about as fast
as (η − 1)VT² rises. The threshold of equation 1 spreads by 3.6 to 5.2 mV
over the band at a given temperature, which is the bend above seen as a
voltage. It is this threshold, and not the maximum-gm one, for which
equation 9 (VREF = VTH0) holds. At tt it lies 39 mV below the maximum-gm
VTH0 (0.452 against 0.491 V), and its κ is steeper (0.905 against
0.748 mV/K), so the sizing script must use the VTH0 and κ of equation 1,
and VREF is expected near 0.45 V at tt.

The second number is a two-point η, (VGS(200 nA) − VGS(10 nA)) / (VT
ln 20), from the same tt sweeps. tests/char_subthreshold.test requires it
within 3 % of the least-squares η at all 20 points, and it lies within
0.83 %.

Triode conductance
------------------

``char/triode.tcl`` measures the unit's conductance at VDS = 0 as a central
difference of one unit at +1 mV and one at -1 mV on the same gate, which
cancels the even terms in VDS. A line of g against VGS over 0.40 to 0.60 V
gives β_R of equation 2 (for the unit, K = 0.5, so β = 2 β_R), and its zero
crossing gives the triode threshold. The script exits with 1 when β_R ≤ 0,
when a point lies more than 3 % of the mean g off the line, or when the
8-unit run misses its 1 % band. We set the 3 % limit after the first run,
because 3 % in g is 3 % in I_P, about 1.1 mV of VREF at room temperature.
The worst point, ss at -20 °C, is 2.76 % off. Results of ``tclsh
char/triode.tcl``:

======  ====================  ========  ===========  =========  ============
corner  β_R at 30 °C          m         VTH0         κ          unit at
        (µA/V²)               (β ∝      triode (V)   (mV/K)     0.48 V,
                              T^-m)                             27 °C (kΩ)
======  ====================  ========  ===========  =========  ============
tt      200.0                 1.858     0.4780       0.726      22.44
ss      189.6                 1.786     0.5085       0.694      29.21
ff      206.8                 1.890     0.4408       0.746      18.07
======  ====================  ========  ===========  =========  ============

β_R at tt falls from 274.8 µA/V² at -20 °C to 148.1 µA/V² at 80 °C. The
triode threshold lies between the threshold of equation 1 and the
maximum-gm one.

The second number is a run of 8 units in series, driven by a small signal
around VDS = 0 so that every unit sits at the same bias. It gives 8 times
the unit's resistance within 0.014 % at every corner (ratio 0.99996 at tt),
against a band of 1 %. The unit's 22.44 kΩ at tt equals the single unit of
the stack_r bench on the extracted layout.

Mismatch
--------

``char/mismatch.tcl`` builds 200 pairs of each size in one deck, each side
1, 4 or 16 diode-connected units in parallel fed with 50 nA per unit. Every
instance draws its own mismatch when the deck is parsed, with a fixed seed
per deck (1, 2, 3 for nMOS and 4, 5, 6 for pMOS), so one operating point
solves all 200 pairs. σ(ΔVGS) is the sample σ of VGS_A − VGS_B, and A_VT
comes from a fit through the origin of σ(ΔVGS) against 1/sqrt(W·L) of one
side, so it is defined on the difference of the pair. Results of ``tclsh
char/mismatch.tcl``:

====  ==============  ==============  ===============  ===========  ==========
type  σ 1 unit (mV)   σ 4 units (mV)  σ 16 units (mV)  A_VT         σ1 / σ16
                                                       (mV·µm)
====  ==============  ==============  ===============  ===========  ==========
nmos  3.750           1.892           0.940            5.31         3.99
pmos  2.300           1.069           0.549            3.20         4.19
====  ==============  ==============  ===============  ===========  ==========

Two numbers back this up. The ratio of σ at 1 unit to σ at 16 units must be
4 within 3 standard errors of 200 samples, which is 4 ± 0.85 (the
standard error of a sample σ is σ/sqrt(2(n − 1)), 0.284 on the ratio). The
hand value of A_VT comes from the kit's own mismatch parameters, sqrt(2)
times the delvto coefficient with a small current-factor term, 5.53 mV·µm
for nMOS and 3.13 mV·µm for pMOS. The measured A_VT lies 3.9 % below and
2.4 % above it, inside a band of 3 standard errors (±11.8 %).

1/f noise
---------

``char/noise1f.tcl`` runs .noise on 1, 4 and 16 units in parallel at
50 nA per unit, |VDS| = 0.6 V and 27 °C, with the gate held by a source and
the gate-referred noise taken as the input noise of that source. The area
law of Brederlow et al., "Low Frequency Noise Considerations for CMOS
Analog Circuit Design" (equation 1), says that S_Vg · W · L stays constant.
Results of ``tclsh char/noise1f.tcl``:

====  ===================  =====================  ============  ===========
type  S_Vg(1 Hz), 1 unit   S_Vg · W · L           0.1–10 Hz,    slope
      (V²/Hz)              (V²·µm²/Hz)            1 unit (µV)   0.1–10 Hz
====  ===================  =====================  ============  ===========
nmos  7.22e-11             1.444e-10              18.2          -0.9998
pmos  2.71e-10             5.417e-10              35.3          -0.9999
====  ===================  =====================  ============  ===========

S_Vg · W · L is the same for 1, 4 and 16 units to 1e-12. That only shows
that the testbench sums and refers the noise correctly, because identical
uncorrelated instances must give exactly 1/N. It says nothing about how the
model scales with W or L. Note that one pMOS unit alone takes 35 µVrms of
the reference's 50 µVrms budget, which is why the legs and the tail sinks
need many fingers.

The second number is S_Vg(1 Hz) × ln 100 worked out in tclsh for a pure 1/f
spectrum, against ngspice's own integral over 0.1 to 10 Hz. The band is
10 %, and the ratios are 1.0001 for both types. Both numbers come from the
same run, so this catches a spectrum that is not 1/f, a misread density or
a factor of 2, not an error of the model itself.
