channel_filter datasheet
========================

The channel_filter is a fully differential third-order Chebyshev gm-C low-pass for the zero-IF
baseband of a low-power receiver on IHP SG13G2. It has 0.5 dB of ripple and a -3 dB cutoff of
1.0 MHz after a production trim, runs from 1.08 to 1.32 V and from -20 to 85 C, and uses sg13_lv
devices only. It is built for low input-referred noise, 85 to 95 uVrms from 1 kHz to 1 MHz at 85 C
over the three corners, because noise in the baseband sets the receiver's sensitivity.

Every figure below comes from ngspice with the ladder core drawn and extracted (capacitance only) and
the bias generator, trim DAC and vcm generator on their schematics, unless it says otherwise, and each
one names the run that made it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Input common mode
     - vcm, the filter's own output pin
   * - Source
     - up to 1 kOhm a side
   * - Load
     - up to 1 pF a side, no resistive load below 10 MOhm differential
   * - Signal
     - 200 mVppd differential for THD below -40 dBc
   * - Trim
     - 5-bit code, set once at 27 C and 1.2 V and held
   * - Supply current
     - 0.63 mA at code 31, typical corner (0.75 mW at 1.2 V)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input, common mode at vcm
   * - outp, outn
     - output
     - differential output, common mode at vcm
   * - trim0 .. trim4
     - input
     - trim code k, CMOS levels, trim0 the least significant bit
   * - vcm
     - output
     - common-mode reference for the stage in front (drives gates only)
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

How it works
------------

The filter simulates a doubly terminated LC ladder with g1 = g3 = 1.596 and g2 = 1.097. The
inductor becomes a gyrator (G21 and G12 with C2), and the two terminations become transconductors
that read their own node (T1 and T3). The input cell Gin only sets the passband gain. With Gin equal
to the terminations it would be -6.0 dB, and the built Gin gives -5.2 dB at the typical corner and
code 16 (the table under production trim below).

Each loop transconductor (gm_cell) is an NMOS pair with split source degeneration, NMOS cascodes and
long PMOS loads. The input cell (gm_input) has a wide, long pair with about three times the loop
cells' T and no cascode, because its inputs and outputs share vcm and its pair's V_GS cannot hold a
cascode on fast silicon. It carries 13 tail units against the loop cells' 8.5, so the passband gain
is higher than a plain ladder's and every later cell's noise is referred to the input through it.
Most of the noise comes from the loop cells' PMOS loads and control devices, and this gain is what
brings it under 100 uVrms. The price is distortion in the loop cells, which see more swing. Most of the load current comes from fixed PMOS devices, and small PMOS
control devices beside them take the output of the cell's own common-mode feedback amplifier, which
compares the resistively sensed output common mode with vcm. The tails run in weak inversion, and
vcm_gen copies the loop cell's input stack above a tail level that follows the tails' V_DS,sat, so
the loads keep their headroom at 85 C, 1.08 V and the top of the trim range.

A cell delivers Gm·vid/2 into each output, so a capacitor floating between the two sides integrates
at Gm/(2C), and the floating values are C = g·Gm/(2wp), where wp is the ripple edge (0.8565 MHz).
Each node also carries MIM from each side to vss, 3.07 pF on nodes 1 and 3 (``cells/cap_c1.spice``)
and 5.11 pF on node 2 (``cells/cap_c2.spice``), which makes the node the dominant pole of its
common-mode loops.

The degeneration and the resistor of the constant-gm bias are the same composite of short rppd
segments and about 7% rsil, whose first-order temperature coefficients cancel, so Gm follows 1/R
and the cutoff follows 1/(RC). The trim DAC scales every cell's current by (1 + u·k)/(1 - v·k) with
u = 0.0257 and v = 0.0141, which keeps the cutoff step between adjacent codes nearly constant over
the 32 codes.

.. image:: plots/response_corners.png

The response at each corner at codes 0, 16 and 31 and at the code that the production trim picks
(``make response`` on the extracted core of commit 4abfdd7). The trimmed curve is drawn at the
corner's own supply and temperature with the code found at 27 C and 1.2 V.

Production trim
---------------

The test floor trims at 27 C and 1.2 V. The procedure (``geoladder/trim.py``) measures the cutoff
at codes 0, 16 and 31, fits ln f as a quadratic in the code, measures the predicted code and its
neighbours, and then keeps measuring outward until the nearest measured code and a measured
neighbour lie on either side of 1.0 MHz. It keeps the measured code nearest 1.0 MHz and holds it over
supply and temperature. Each of the 25 trims of the trim bench in the sign-off run took six measurements. A part whose
target lies above code 31 stops after the three fit codes, and the search stops at twelve
measurements and says so in its record.

For example, a typical part measures about 0.70, 0.96 and 1.23 MHz at codes 0, 16 and 31 and settles
at code 18 (0.994 MHz, ``make response`` at 4abfdd7). A fast part with bcs passives trims to code 8 and a slow part with wcs
passives to code 28 (sign-off run of the results table). The capacitor unit is sized so that code 16
sits about 4% below 1.0 MHz at typical, because a fast part's loop pairs sit deep in weak inversion
at the lowest codes, and each code lost there costs THD in the cold (about 0.75 dB a code on the
design before the THD rework, see the design notes).

.. image:: plots/records_cutoff.png

The cutoff of all 32 codes at each corner, with the band 0.97 to 1.03 MHz, from ``make records`` at
commit 475bb91. A typical part holds its code 18 within 2.9% over supply and temperature, a slow
part its code 28 within 3.3% and a fast part its code 8 within 2.5%. In the sign-off run of the
results table the held cutoff stays within 3.3% at the three corners. In that record's sweep at
slow_cold, -20 C and 1.32 V, code 19 reads 0.43 MHz with 2.2 dB of ripple, because the operating
point solver landed on an unstable equilibrium that a transient leaves within 0.1 us (design notes).

Over 100 mismatch samples with slow_cold's models, trimmed at 27 C and 1.2 V and held at 85 C and
1.08 V, the trim picks codes 26 to 31, and 99 samples trim within 2.5% of 1.0 MHz. One sample (seed
26) runs out of range at code 31 and trims 3.37% low, outside the 3% of the trim row, and it is
listed as open in ``signoff/pending``. The held cutoff lies within 4.7% in every sample (same run).

The passband gain falls by about 1.5 dB over the trim range, because the loop cells' Gm follows the
code more closely than the input cell's. gm_input's DAC output is given a steeper law than the
others, so that a part trimmed low (a fast part) does not also get the most gain and the most
distortion. The ac bench on the extracted core gives this DC gain at each corner's own supply and
temperature (``signoff sim signoff/channel_filter.toml ac --corner C --at code=0,8,16,24,31
--samples 0`` at commit 475bb91):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 8
     - Code 16
     - Code 24
     - Code 31
   * - typical
     - -4.70 dB
     - -4.82 dB
     - -5.17 dB
     - -5.65 dB
     - -6.15 dB
   * - slow_cold
     - -4.56 dB
     - -4.63 dB
     - -4.97 dB
     - -5.45 dB
     - -5.97 dB
   * - fast_hot
     - -4.80 dB
     - -4.95 dB
     - -5.29 dB
     - -5.74 dB
     - -6.21 dB

A fast part trimmed to code 8 therefore has about -4.9 dB and a slow part at code 28 about -5.7 dB.

Results
-------

The table is spec/table.md of the sign-off run of commit 126cafc by ``.ci/run`` on a clean clone
(the run of 4abfdd7 gave the same table),
with its margin to each limit added by ``geoladder/results.py``. A positive margin is the
distance inside the limit, in the row's unit. Where names the worst corner and the conditions
changed from it, and the trimmed code is the one the production trim picked at 27 C and 1.2 V. signoff
labels every status "on the schematic", because bias_gen, trim_dac and vcm_gen stay schematic in
every run. The cell gain row simulates the transconductors' own schematics, and the model row
compares the behavioural model with the transistors.

.. results start

.. Generated by geoladder/results.py from the spec/table.md of the clean-clone .ci/run of commit 126cafc; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Margin
     - Status
   * - Cutoff (-3 dB) at trim code 16, typical corner
     - at least 0.9, at most 1.1
     - 0.9596
     - MHz
     - typical code=16
     - 0.05959
     - met on the schematic
   * - Cutoff (-3 dB) at trim code 16, untrimmed, every corner
     - at least 0.7, at most 1.4
     - 0.7885
     - MHz
     - slow_cold code=16
     - 0.08849
     - met on the schematic
   * - Cutoff error from 1.0 MHz after trim at 27 C
     - at most 3
     - 0.5745
     - %
     - typical temp=27 vdd=1.2
     - 2.425
     - met on the schematic
   * - Cutoff error from 1.0 MHz with the 27 C code held over supply and temperature
     - at most 10
     - 3.335
     - %
     - slow_cold temp=85 vdd=1.08
     - 6.665
     - met on the schematic
   * - Passband ripple at the trimmed code
     - at most 1
     - 0.632
     - dB
     - fast_hot temp=85 vdd=1.32
     - 0.368
     - met on the schematic
   * - Passband ripple at the trimmed code, mismatch samples
     - at most 1
     - 0.6339
     - dB
     - typical sample 8
     - 0.3661
     - met on the schematic
   * - Attenuation at 3 MHz relative to DC at the trimmed code
     - at least 26
     - 34.2
     - dB
     - slow_cold temp=-20 vdd=1.32
     - 8.204
     - met on the schematic
   * - Integrated input-referred noise, 1 kHz to 1 MHz, at 85 C
     - at most 150
     - 94.97
     - uVrms
     - slow_cold temp=85
     - 55.03
     - met on the schematic
   * - Integrated input-referred noise, stretch goal
     - at most 100
     - 94.97
     - uVrms
     - slow_cold temp=85
     - 5.031
     - met on the schematic (stretch)
   * - THD at 200 mVppd and 200 kHz
     - at most -40
     - -48.7
     - dBc
     - slow_cold
     - 8.7
     - met on the schematic
   * - THD at 200 mVppd and 200 kHz, mismatch samples
     - at most -40
     - -50.14
     - dBc
     - typical sample 4
     - 10.14
     - met on the schematic
   * - Common-mode feedback phase margin, worst ladder node
     - at least 55
     - 60.7
     - deg
     - fast_hot code=31
     - 5.702
     - met on the schematic
   * - Time from the supply ramp's end until bias and output common mode settle
     - at most 50
     - 31.19
     - us
     - slow_cold code=0
     - 18.81
     - met on the schematic
   * - Supply power at the highest trim code, typical corner
     - at most 1
     - 0.7502
     - mW
     - typical code=31
     - 0.2498
     - met on the schematic
   * - Largest cutoff step between adjacent trim codes
     - at most 2.5
     - 2.361
     - %
     - slow_cold
     - 0.1391
     - met on the schematic
   * - Largest cutoff step between adjacent trim codes, mismatch samples
     - at most 2.5
     - 2.31
     - %
     - typical sample 5
     - 0.1897
     - met on the schematic
   * - Cutoff at code 0 over the cutoff at code 16, typical corner
     - at most 0.75
     - 0.7333
     - 
     - typical
     - 0.01668
     - met on the schematic
   * - Cutoff at code 31 over the cutoff at code 16, typical corner
     - at least 1.25
     - 1.287
     - 
     - typical
     - 0.0374
     - met on the schematic
   * - Verilog-A model cutoff against the transistors' cutoff
     - at most 3
     - 0.504
     - %
     - typical
     - 2.496
     - met on the schematic
   * - Cutoff error from 1.0 MHz after automatic tuning, typical corner
     - at most 3
     - 
     - %
     - 
     - 
     - not measured
   * - Cutoff error from 1.0 MHz after automatic tuning at the supply and temperature where it ran
     - at most 3
     - 
     - %
     - 
     - 
     - not measured
   * - Cutoff error from 1.0 MHz after automatic tuning, mismatch samples
     - at most 3
     - 
     - %
     - 
     - 
     - not measured
   * - Failed checks of the tuning logic's self-checking testbench around the replica's model
     - at most 0
     - 
     - 
     - 
     - 
     - not measured
   * - Outputs of the tuning logic that are unknown after reset in Icarus
     - at most 0
     - 
     - 
     - 
     - 
     - not measured
   * - Worst setup slack of the routed tuning logic at the slow corner with a 5% derate
     - at least 0
     - 
     - ns
     - 
     - 
     - not measured
   * - Worst hold slack of the routed tuning logic at the fast corner with a 5% derate
     - at least 0
     - 
     - ns
     - 
     - 
     - not measured
   * - Routing, DRC and antenna violations of the routed tuning logic
     - at most 0
     - 
     - 
     - 
     - 
     - not measured
   * - THD at 200 mVppd and 200 kHz, fast part trimmed at 27 C and used at -20 C
     - at most -40
     - -41.11
     - dBc
     - fast_hot temp=-20 vdd=1.08
     - 1.111
     - met on the schematic
   * - THD at 200 mVppd and 200 kHz, fast part trimmed at 27 C and used at -20 C, mismatch samples
     - at most -40
     - -40.79
     - dBc
     - fast_hot temp=-20 vdd=1.08 sample 4
     - 0.794
     - met on the schematic
   * - Largest cutoff step between adjacent trim codes, slow corner at -20 C, mismatch samples
     - at most 2.5
     - 2.482
     - %
     - slow_cold sample 5
     - 0.0175
     - met on the schematic
   * - Gap between ngspice's inoise_total and the integral of the input-referred density, 1 kHz to 1 MHz, at 85 C
     - at most 2
     - 0.3543
     - %
     - slow_cold temp=85
     - 1.646
     - met on the schematic
   * - Differential gain (Gm over output conductance) of the loop transconductor gm_cell, on its schematic, with CMFB closed and next-stage load
     - at least 100
     - 101
     - 
     - fast_hot code=31 temp=85 vdd=1.08
     - 1.02
     - met on the schematic
   * - Common-mode feedback phase margin, worst ladder node, fast corner at -20 C
     - at least 55
     - 59.81
     - deg
     - fast_hot code=31 temp=-20 vdd=1.32
     - 4.808
     - met on the schematic
   * - Time from release until the filter, started with node 2 held at 0.2 V, settles to the intended operating point
     - at most 50
     - 22.5
     - us
     - slow_cold code=0
     - 27.5
     - met on the schematic
   * - Differential gain over the gain from the source's common mode to the differential output, 1 MHz, code 16, no mismatch
     - at least 50
     - 61.74
     - dB
     - slow_cold
     - 11.74
     - met on the schematic
   * - Differential gain over the gain from vdd to the differential output, 1 MHz, code 16, no mismatch
     - at least 50
     - 59.48
     - dB
     - typical
     - 9.475
     - met on the schematic

.. results end

Noise
-----

The noise bench trims the part at 27 C and 1.2 V, then runs ``.noise`` at 85 C from 1 kHz to 1 MHz
at 200 points a decade with flicker noise included, and judges the larger of ngspice's
inoise_total and our own integral of the input-referred density. The two agree within 0.36% on this
grid. ngspice refers both ends of each step through the gain at its upper end, which reads high
where the gain falls inside the band, by 3.4% at 20 points a decade on a trimmed part and by 13% at
code 0. In the sign-off run of the results table the noise is 89.0 uVrms at typical (code 18),
95.0 at slow_cold (code 28) and 85.4 at fast_hot (code 8), all within the 100 uVrms stretch goal.

ngspice's per-device totals at slow_cold, 85 C and code 27 put 58% of the MOS noise power in the loop
cells' PMOS loads, 21% in their CMFB control devices and 21% in the pairs, with flicker noise at 3.9%
(extracted core of the folded design's predecessor, ``doc/design_notes.rst``). The input cell's gain
lowers all of it together.

.. image:: plots/records_noise.png

Input-referred and output noise density at the typical corner and 85 C, at five codes, from
``make records`` at commit 475bb91. The integrated input noise falls from 120 uVrms at code 0 to
86 uVrms at code 31, because the cutoff of a low code lies inside the band and the gain there is
lower. Flicker noise of the input pairs sets the density below about 20 kHz.

Linearity
---------

In the sign-off run of the results table THD at 200 mVppd and 200 kHz is -48.7 dBc at the worst
corner (slow_cold) and -50.1 dBc over the mismatch samples at typical. The hardest case is a fast
part trimmed at 27 C and used at -20 C (rows thd_fast_cold and thd_fast_cold_mismatch): at code 8
it gives -41.1 dBc at 1.08 V and -42.2 dBc at 1.32 V, and -40.8 dBc at worst over 10 mismatch
samples. There the loop cells' pairs, deep in weak inversion, leave saturation at the signal peaks.
The design notes give the split of the distortion between the cells. Outside the sign-off's
corners, slow MOS with bcs passives at -20 C and 1.08 V trims to code 12 and gives -42.0 dBc
(``make crossings`` at 475bb91).

.. image:: plots/records_thd.png

THD against amplitude at 200 kHz and against frequency at 200 mVppd, at the trimmed code, from
``make records`` at commit 475bb91. At 200 mVppd and 200 kHz it gives -50.2 dBc on a typical part
(27 C, 1.2 V, code 18) and -42.2 dBc on a fast part at -20 C and 1.32 V (code 8). The typical part
passes -40 dBc up to 300 mVppd (-42.8 dBc) and the fast, cold part only up to 200 mVppd (-34.5 dBc
at 300 mVppd). Above 200 kHz the filter attenuates the harmonics themselves, so the figure there
understates the distortion inside the ladder.

Behavioural model
-----------------

``model/transconductor.va`` is a Verilog-A transconductor for OpenVAF. It carries a Gm with one
pole of lag, a third-order term for HD3, a differential output conductance, input and output
capacitance, a common-mode conductance that stands in for the cell's CMFB, and white and flicker
output noise. The model bench (``geoladder/model.py``) fits gm_cell and gm_input on their schematics
at each corner and code, biased through the real bias_gen, trim_dac and vcm_gen, and takes the node
capacitances from the extracted core. It builds the ladder of models with the same source and load
and compares its cutoff with the transistors' at codes 0, 16 and 31.

In the sign-off run of the results table the model's cutoff lies within 0.50% of the transistors'
(worst of codes 0, 16 and 31 at the three corners), against the specification's 3%. The plot and the
comparison over all 32 codes, THD and noise in ``doc/records.rst`` come from ``make records`` at
commit 475bb91, where the model stayed within 0.54% of the transistors at every code. The model
carries no mismatch.

.. image:: plots/records_model.png

Layout
------

.. image:: plots/ladder_core.png

The ladder core is drawn by ``layout/ladder_core.py`` from the kit's PCells in two rows that face
one routing channel: gm_input and four loop cells below, and C1, C2, two loop cells and C3 above.
Every figure of this datasheet's results table comes from this folded core. It measures 1304 um by 483 um, has zero DRC errors, an LVS match and no antenna violation, and carries
35.4 pF of extracted wiring capacitance in all (the sum of the extracted netlist's C elements). Each node's p and n sides are drawn as twins, and
their wiring capacitance to the rest of the core differs by at most 0.51%. Without mismatch, the
filter on this core rejects the source's common mode by at least 61.7 dB and the supply by at least
59.5 dB at 1 MHz over the three corners (rows cmrr and psrr of the results table).

Known limits of this version
----------------------------

- The input cell has no cascode, so its own gain (Gm over output conductance) is only 19 to 40. Node 1
  is terminated, and this adds about 3% to the termination, which the ripple figures include.
- A fast part used at -20 C and 1.08 V keeps 1.1 dB of THD margin at 200 mVppd, and 0.8 dB over 10
  mismatch samples, because the input gain that brings the noise under 100 uVrms also raises the
  loop cells' swing.
- A slow part with unusual mismatch can run out of trim range at code 31 (1 of 100 samples of the
  long records, 3.37% low).
- The loop cell's gain falls to 93.5 at slow MOS with bcs passives, 85 C, 1.08 V, code 31, a crossing
  that trims to code 12, where the gain is at least 154 (``doc/crossings.rst``).
