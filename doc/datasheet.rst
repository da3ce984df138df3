channel_filter datasheet
========================

The channel_filter is a fully differential third-order Chebyshev gm-C low-pass for the zero-IF
baseband of a low-power receiver on IHP SG13G2. It has 0.5 dB of ripple and a -3 dB cutoff of
1.0 MHz after a production trim, runs from 1.08 to 1.32 V and from -20 to 85 C, and uses sg13_lv
devices only. Every figure below comes from ngspice on the schematic (no layout is drawn yet), and
each one names the run that made it.

How it works
------------

The filter simulates a doubly terminated LC ladder with g1 = g3 = 1.596 and g2 = 1.097. The
inductor becomes a gyrator (G21 and G12 with C2), and the two terminations become transconductors
that read their own node (T1 and T3). The input cell Gin only sets the passband gain, which is
-6.0 dB ideally.

Each transconductor is an NMOS pair with split source degeneration, NMOS cascodes and PMOS loads. Most
of the load current comes from fixed PMOS devices, and small PMOS control devices beside them take
the output of the cell's own common-mode feedback amplifier, which compares the resistively sensed
output common mode with vcm. A cell delivers Gm·vid/2 into each output, so a capacitor floating
between the two sides integrates at Gm/(2C), and the floating values are C = g·Gm/(2wp), where wp is
the ripple edge (0.8565 MHz). Each node also carries about 2 pF of MIM from each side to vss, which
makes the node the dominant pole of its common-mode loops.

The degeneration and the resistor of the constant-gm bias are the same composite of short rppd
segments and about 7% rsil, whose first-order temperature coefficients cancel, so Gm follows 1/R
and the cutoff follows 1/(RC). The trim DAC scales every cell's current by
(1 + u·k)/(1 - v·k) with u = 0.0257 and v = 0.0141, which keeps the cutoff step between adjacent
codes nearly constant over the 32 codes.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input, common mode at vcm, from a source of up to 1 kOhm a side
   * - outp, outn
     - output
     - differential output at vcm, for up to 1 pF a side; no resistive load below 10 MOhm differential
   * - trim0 .. trim4
     - input
     - trim code k, CMOS levels, trim0 the least significant bit
   * - vcm
     - output
     - common-mode reference for the stage in front (drives gates only)
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Production trim
---------------

The test floor trims at 27 C and 1.2 V. The procedure (``geoladder/trim.py``) measures the cutoff
at codes 0, 16 and 31, fits ln f as a quadratic in the code, measures the predicted code and its
neighbours, and keeps the measured code nearest 1.0 MHz, with at most six measurements in all. The
code is then held over supply and temperature. On the schematic the typical corner trims to code 18,
slow silicon (slow_cold models) to code 28 and fast silicon to code 8.

Note that the input cell follows the code less than the loop cells, so the passband gain moves with
the code, from -5.7 dB at code 0 to -7.3 dB at code 31 at slow_cold.

Results
-------

RESULTS

.. image:: plots/response_typical.png

The plot is the AC response of the schematic at the typical corner, at code 16 and at the trimmed
code, made by ``make typical``.
