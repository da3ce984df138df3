channel_filter datasheet
========================

The channel_filter is a fully differential third-order Chebyshev gm-C low-pass for the zero-IF
baseband of a low-power receiver on IHP SG13G2. It has 0.5 dB of ripple and a -3 dB cutoff of
1.0 MHz after a production trim, runs from 1.08 to 1.32 V and from -20 to 85 C, and uses sg13_lv
devices only. Every figure below comes from ngspice with the ladder core drawn and extracted (the
bias generator, trim DAC and vcm generator stay schematic), unless it says otherwise, and each one
names the run that made it.

How it works
------------

The filter simulates a doubly terminated LC ladder with g1 = g3 = 1.596 and g2 = 1.097. The
inductor becomes a gyrator (G21 and G12 with C2), and the two terminations become transconductors
that read their own node (T1 and T3). The input cell Gin only sets the passband gain, which is
-6.0 dB ideally.

Each loop transconductor (gm_cell) is an NMOS pair with split source degeneration, NMOS cascodes and
long PMOS loads. The input cell (gm_input) has a wide, long pair with about three times the
degeneration and no cascode, because its inputs and outputs share vcm and its pair's V_GS cannot hold
a cascode on fast silicon. Most of the load current comes from fixed PMOS devices, and small PMOS
control devices beside them take the output of the cell's own common-mode feedback amplifier, which
compares the resistively sensed output common mode with vcm. The tails run in weak inversion, and
vcm_gen copies the loop cell's input stack above a tail level that follows the tails' V_DS,sat, so
the loads keep their headroom at 85 C, 1.08 V and the top of the trim range. A cell delivers Gm·vid/2 into each output, so a capacitor floating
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
neighbours, and then keeps measuring outward until the nearest measured code and a measured
neighbour lie on either side of 1.0 MHz. It keeps the measured code nearest 1.0 MHz. A regular part
takes six measurements, a part with a kink in its DAC law a few more, and the search stops at twelve
and says so in its record. The code is then held over supply and temperature.

Note that the input cell follows the code less than the loop cells, so the passband gain moves with
the code. In the dac sweep of the same sign-off run it goes from -5.7 dB at code 0 to -7.3 dB at
code 31 at slow_cold.

Results
-------

The sign-off run of commit dba679c by ``.ci/run`` gave these figures (copied from its
``spec/table.md``), with the ladder core drawn and extracted and bias_gen, trim_dac and vcm_gen as
schematics, which is why signoff labels each status "on the schematic". Where names a corner and the
conditions changed from it, and the trimmed code is the one the production trim procedure picked at
27 C and 1.2 V. The cell gain row simulates the transconductors' own schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - Cutoff (-3 dB) at trim code 16, typical corner
     - at least 0.9, at most 1.1
     - 0.98021
     - MHz
     - typical code=16
     - met on the schematic
   * - Cutoff (-3 dB) at trim code 16, untrimmed, every corner
     - at least 0.7, at most 1.4
     - 0.80685
     - MHz
     - slow_cold code=16
     - met on the schematic
   * - Cutoff error from 1.0 MHz after trim at 27 C
     - at most 3
     - 0.59808
     - %
     - fast_hot temp=27 vdd=1.2
     - met on the schematic
   * - Cutoff error from 1.0 MHz with the 27 C code held over supply and temperature
     - at most 10
     - 3.0862
     - %
     - fast_hot temp=-20 vdd=1.08
     - met on the schematic
   * - Passband ripple at the trimmed code
     - at most 1
     - 0.59827
     - dB
     - fast_hot temp=85 vdd=1.32
     - met on the schematic
   * - Passband ripple at the trimmed code, mismatch samples
     - at most 1
     - 0.60137
     - dB
     - typical sample 2
     - met on the schematic
   * - Attenuation at 3 MHz relative to DC at the trimmed code
     - at least 26
     - 34.304
     - dB
     - slow_cold temp=-20 vdd=1.32
     - met on the schematic
   * - Integrated input-referred noise, 1 kHz to 1 MHz, at 85 C
     - at most 150
     - 119.6
     - uVrms
     - slow_cold temp=85
     - met on the schematic
   * - Integrated input-referred noise, stretch goal
     - at most 100
     - 119.6
     - uVrms
     - slow_cold temp=85
     - missed on the schematic (stretch)
   * - THD at 200 mVppd and 200 kHz
     - at most -40
     - -50.692
     - dBc
     - slow_cold
     - met on the schematic
   * - THD at 200 mVppd and 200 kHz, mismatch samples
     - at most -40
     - -51.596
     - dBc
     - typical sample 3
     - met on the schematic
   * - Common-mode feedback phase margin, worst ladder node
     - at least 55
     - 65.485
     - deg
     - fast_hot code=31
     - met on the schematic
   * - Time from the supply ramp's end until bias and output common mode settle
     - at most 50
     - 28.506
     - us
     - slow_cold code=0
     - met on the schematic
   * - Supply power at the highest trim code, typical corner
     - at most 1
     - 0.73103
     - mW
     - typical code=31
     - met on the schematic
   * - Largest cutoff step between adjacent trim codes
     - at most 2.5
     - 2.4107
     - %
     - slow_cold
     - met on the schematic
   * - Largest cutoff step between adjacent trim codes, mismatch samples
     - at most 2.5
     - 2.298
     - %
     - typical sample 5
     - met on the schematic
   * - Cutoff at code 0 over the cutoff at code 16, typical corner
     - at most 0.75
     - 0.73293
     - 
     - typical
     - met on the schematic
   * - Cutoff at code 31 over the cutoff at code 16, typical corner
     - at least 1.25
     - 1.2875
     - 
     - typical
     - met on the schematic
   * - Verilog-A model cutoff against the transistors' cutoff
     - at most 3
     - 
     - %
     - 
     - not measured
   * - THD at 200 mVppd and 200 kHz, fast part trimmed at 27 C and used at -20 C
     - at most -40
     - -43.616
     - dBc
     - fast_hot temp=-20
     - met on the schematic
   * - Differential gain (Gm over output conductance) of the loop transconductor gm_cell, on its schematic, with CMFB closed and next-stage load
     - at least 100
     - 95.669
     - 
     - fast_hot code=31 temp=85 vdd=1.08
     - missed on the schematic

.. image:: plots/response_typical.png

The plot is the AC response of the schematic at the typical corner, at code 16 and at the trimmed
code, from the first build (with estimated wire loads, before the headroom rework). It is generated by
``make typical`` (``geoladder/demo.py``) and has not been redrawn for the extracted core yet.

Layout
------

.. image:: plots/ladder_core.png

The ladder core (seven transconductors in a row, the routing channel above them and the three
capacitor arrays on top) is drawn by ``layout/ladder_core.py`` from the kit's PCells and extracted
for every figure above. It measures 1781 um by 497 um, has zero DRC errors and an LVS match in
the same run, and carries 31.2 pF of extracted wiring capacitance in all.

Known limits of this version
----------------------------

- The integrated noise is 104 to 120 uVrms, within the specification's 150 uVrms but above the
  100 uVrms stretch goal.
- The input cell has no cascode, so its own gain (Gm over output conductance) is only 19 to 40. Node 1
  is terminated, and this adds about 3% to the termination, which the ripple figures include.
- On fast silicon at 85 C the loop cells' cascodes sit up to 36 mV inside triode at code 0 (the cell
  bench's margin), while the cell gain stays above 120 there.
- gm_cell's gain is 95.7 at fast silicon, 85 C, 1.08 V and code 31, against the 100 aimed at (a
  fast part trims to codes 4 to 10), and 89.9 at slow MOS with bcs passives at 85 C, 1.08 V and code
  31 (``doc/crossings.rst``).
- The behavioural model and its agreement figure are not built yet.
