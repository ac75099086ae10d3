Crossings
=========

The specification binds its rows at 1.2 V at tt, ss and ff, with the
start-up and current rows at -20, 27 and 80 °C. ``tclsh char/crossings.tcl``
runs the dc, line and startup benches and the pulse of ``vref/kick.tcl`` at
the crossings that its ranges allow but no row visits: the slow and fast
corners at both temperature ends at 1.08 V, ff at 80 °C and 1.32 V, and
the resistor and capacitor sections against the transistors (ss with res
and cap bcs, ff with wcs). The line bench always sweeps 1.08 to 1.32 V;
the supply of a point sets the other three. Each figure is judged against
the specification's limit (1 µA, 1 %/V, 500 µs, 0.01) and the pulse
against its own band. From the run on 2026-12-25
(char/results/crossings.tcl):

.. list-table::
   :header-rows: 1

   * - point
     - VREF
     - supply current
     - line
     - start-up settle
     - pulse back within 0.1 %
   * - ss, -20 °C, 1.08 V
     - 0.5042 V
     - 0.513 µA
     - 0.204 %/V
     - 61.4 µs
     - 6.6 µs
   * - ss, 80 °C, 1.08 V
     - 0.5031 V
     - 0.556 µA
     - 0.357 %/V
     - 72.6 µs
     - 10.4 µs
   * - ff, -20 °C, 1.08 V
     - 0.4126 V
     - 0.554 µA
     - 0.272 %/V
     - 21.1 µs
     - 9.2 µs
   * - ff, 80 °C, 1.08 V
     - 0.4107 V
     - 0.603 µA
     - 0.688 %/V
     - 51.4 µs
     - 15.0 µs
   * - ff, 80 °C, 1.32 V
     - 0.4114 V
     - 0.626 µA
     - 0.694 %/V
     - 22.6 µs
     - 14.8 µs
   * - ss, 27 °C, 1.2 V, res and cap bcs
     - 0.5062 V
     - 0.552 µA
     - 0.255 %/V
     - 42.1 µs
     - 8.4 µs
   * - ff, 27 °C, 1.2 V, res and cap wcs
     - 0.4131 V
     - 0.590 µA
     - 0.402 %/V
     - 19.3 µs
     - 11.8 µs

Every crossing meets every limit, so nothing was mended and nothing is
listed. The largest line figure is at ff and 80 °C, 0.69 %/V, from the
leakage on pg that follows VDD (doc/sizing.rst, Line). The reference holds
no resistor or capacitor of the kit, so the passive sections reproduce the
ss and ff figures at 27 °C of the sign-off run to the printed digits; the
run shows that the decks load those sections without error. The two ff,
80 °C points read the line 0.9 % apart although both sweep the same
supplies. Their decks differ only in the supply parameter, which the
nodesets use; the cause was not run down.

On the extraction
-----------------

``make studies`` runs the same points on the project's extraction of the
layout (char/extracted/crossings.tcl, on the extraction of 88b68aa,
checksum a41f20b0…; 9 min 32 s on 6 cores). Every crossing meets every
limit there too. The worst figures: supply current 0.629 µA (ff, 80 °C,
1.32 V), line 0.581 %/V (ff, 80 °C, 1.08 V; 0.688 %/V on the schematic),
start-up 88.3 µs (ss, 80 °C, 1.08 V; 72.6 µs on the schematic), final
error at most 2.9e-5, and the pulse settled at every point by 15.6 µs.
VREF moved by at most 0.4 mV. The extraction's capacitance slows the
start-up by 10 to 19 µs at the three ss points and at ff, −20 °C, and by
at most 4 µs at the others, and lowers the line figure at ff and 80 °C by
about 0.1 %/V.
