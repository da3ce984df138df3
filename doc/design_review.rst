Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation only, and a second
set of cases came in afterwards. The first build was then read again as netlists, operating points and
runs (V1 to V5), and the headroom rework that answers V1 was itself reviewed before it was simulated,
from the specification and the changed plan alone, by hand calculation on single kit devices (H1 to H6).
The drawn core and the model were then read again (W1 to W10), and the plan for the noise work was
reviewed from the specification, the architecture and that plan alone, by hand calculation and single-cell
runs without extracted parasitics (N1 to N6). The landed filter was read once more (W11 to W16), and
the change that mends W11 was reviewed from the specification, the architecture and its plan alone,
with runs of the cells' schematics and of the filter on the extracted core at the corners and at
crossings of MOS and passive corners (D1 to D9). Each finding below gives the failing case, what it would have broken,
the fix that is now in the design, and the bench or row of ``signoff/channel_filter.toml`` that covers
it. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The floating capacitors were sized as if each output carried the whole difference current. With
       a floating capacitor seeing Gm·vid/2, the first values put the cutoff at 0.50 MHz at typical and
       code 16, and noise integrated to 1 MHz took in the stopband.
     - blocks the cutoff and noise rows
     - Floating values are g·Gm/(2wp), 19.3 pF for C1 and C3 and 13.2 pF for C2 at Gm = 130 uS, less
       the grounded share, the parasitics and on node 3 the 0.5 pF differential load
       (``cells/cap_arrays.py``).
     - ``ac`` bench, row ``lowpass_typical``
   * - R2
     - At slow_cold with the trim near code 31, vcm rose by 60 to 95 mV and left the PMOS loads 0.27 to
       0.30 V against the 0.38 to 0.42 V they needed. The cell gain fell to about 30 and the ripple
       reached 1.0 to 1.2 dB.
     - blocks ripple, cutoff_held and thd at slow_cold
     - Tails and the vcm replica's tail copy at V_DS,sat + 50 mV, loads at V_SD,sat about 0.25 V, and a
       PMOS-diode load in cmfb_amp so that its output sits at the control devices' gate voltage.
     - ``ac`` bench prints the smallest saturation margin and each node's common-mode error, run at
       slow_cold codes 0 and 31; rows ``ripple`` and ``cutoff_held``
   * - R3
     - With floating capacitors only, a node's common mode saw about 0.3 pF a side against load gates of
       0.35 to 0.8 pF, so 55 degrees at node 1 needed an amplifier gain of 0.008 to 0.033, and a 2%
       mismatch then left 33 to 137 mV of common-mode error.
     - risk to the CMFB phase margin and the mismatch rows
     - About 2 pF of MIM from each side of every node to vss, and cmfb_amp driving only small control
       devices beside fixed loads. Node 1, with three cells, was designed first.
     - ``cmfb`` bench at codes 0 and 31 at every corner, row ``cmfb_phase_margin``; the ``ac`` bench's
       common-mode errors
   * - R4
     - The first trim law (u = 0.0236, v = 0.0136) gave I16/I0 = 1.76, so with S of 0.45 to 0.5 code 0
       reached only 0.754 to 0.775 of code 16 against 0.75.
     - blocks trim_range_low, risk to trim_step
     - Start from u = 0.0255 and v = 0.0140, refit u and v to S(code) simulated on gm_cell, and size the
       DAC units for a mismatch of at most 1%.
     - ``dac`` bench, rows ``trim_step``, ``trim_step_mismatch``, ``trim_range_low``, ``trim_range_high``
   * - R5
     - The THD budget used the square-law HD3 and assumed the ladder passed only three quarters of Gin's
       distortion. In moderate inversion HD3 is 1.5 to 1.7 times larger, Gin's passes whole, and at
       slow_cold Gin alone gave -36.8 dBc.
     - blocks thd at slow_cold
     - Loop cells at gm/Id of 10 or less at code 16, and gm_input with T about 0.6 at equal Gm. The
       passband gain then moves by up to ±0.7 dB over the codes, which the datasheet states.
     - ``thd`` bench at every corner, rows ``thd`` and ``thd_mismatch``
   * - R6
     - A cell's noise cannot be 2.3·4kT/Gm, because the pair alone gives 1.42 to 1.5 and the loads 1.1
       to 2.1 more, and the seven cells' gains to the input sum to 9.5, not 7. At Gm = 80 uS the total
       came to 109 to 125 uVrms.
     - erodes the noise margin, loses the stretch row
     - Gm raised to 130 uS, loads sized for the lower vcm, large gate areas for flicker.
     - ``noise`` bench at 85 C at every corner, rows ``noise`` and ``noise_stretch``
   * - S1
     - Trim fixes Gm/C, so T/(1+T) scales with RC. A fast part (low R and C) trims to a low code, where
       Gin's T falls to about 0.44 and (1+T)³ halves, and used at -20 C its pair runs no further from
       weak inversion than at slow_cold. HD3 then approaches -40 dBc, and the locked thd rows run fast
       silicon only at 85 C.
     - risk to thd on fast parts in the cold
     - Gin's degeneration sized with this case in view, and a row of the project's own.
     - ``thd`` bench, row ``thd_fast_cold`` (fast_hot models at -20 C with the 27 C code held)
   * - V1
     - Headroom at the top of the trim range. Slow MOS with wcs passives at 85 C and 1.08 V trimmed to
       code 28 and gave 1.019 dB of ripple, with vcm at 0.81 V, the loads 30 mV from V_SD,sat and a cell
       gain of 30 to 36. On fast silicon at 85 C gm_input's cascode was 38 mV into triode, because input
       and output common mode are both vcm and the pair's V_GS must hold two V_DS,sat.
     - blocks ripple at slow_cold, and any part that trims above code 27 hot at 1.08 V
     - The tails and every mirror of the bias diode run in weak inversion, vcm_gen's tail level is the
       V_GS difference of two devices 32 times apart in density so it follows V_DS,sat over the corners,
       gm_input has no cascode and a wide long pair with 1.4 times the old Rdeg, the loop pair has
       narrow fingers for a higher threshold, and the loop loads are long (w=384u l=16u).
     - ``cell`` bench and row ``cell_gain``; rows ``ripple``, ``noise``, ``thd``, ``thd_fast_cold``;
       ``doc/crossings.rst``
   * - V2
     - The start-up bench measured settling to the record's own end value. With vcm_gen's buffer inputs
       swapped, the filter latched with vcm at 0 V and the bench still reported 6.5 us and 0.126 mW at
       typical. A vcm_gen held at vss passed the same way.
     - start-up not shown, a dead or latched state passes the startup row
     - Every record must end at the intended operating point: vcm between 0.35 and 1.0 V, each node's
       common mode within 30 mV of vcm, and the supply current within 0.5 to 2 times its typical value at
       that code. A record that ends outside a window never settled and counts as the whole record.
     - ``startup`` bench, row ``startup``; the swapped buffer as a planted fault
       (``tests/faults/vcm_buffer_swap.patch``)
   * - V3
     - The trim search measured only the fit's estimate and its two neighbours. On a DAC law with a kink
       near the target the best code can lie two away from the estimate.
     - production trim can leave a part one code off
     - The search keeps measuring outward until the nearest measured code and a measured neighbour lie on
       either side of the target, with a bound of 12 measurements that the record reports.
     - ``tests/test_trim.py``, kinked laws with the kink above and below the target
   * - V4
     - The rppd strings carried the same comment on every segment.
     - style
     - Each group is labelled once.
     - reading
   * - V5
     - The ac bench read device parameters inside the core, which become ngspice errors once the
       extracted, flat core is simulated, and would void lowpass_typical and lowpass.
     - blocks CI once the layout key is set
     - Benches of the whole filter probe nets only. The saturation margins and cell gains moved to the
       cell bench, which simulates the cells' schematics and says so.
     - ``ac`` bench on the extracted core at every corner; ``cell`` bench, row ``cell_gain``
   * - V6
     - The extracted core is flat and holds no cells, so a model bench cannot characterise gm_cell or
       gm_input inside it, and a slip planted in a cell's schematic reaches LVS but not the simulated
       netlist. Shorting one rppd head moves a Gm by 1.35%, which the trim absorbs.
     - model_agreement and the model's fault cannot be built as first planned
     - The model bench characterises the cells' schematics through the real bias_gen, trim_dac and
       vcm_gen and labels them so, and takes the node capacitances from the extracted core. The planted
       fault that moves a figure of the model doubles the DAC's most significant bank in trim_dac, which
       stays schematic and feeds every cell.
     - ``model`` bench, row ``model_agreement``; the dac_msb_double fault fails ``lowpass_typical``
   * - H1
     - Without a cascode gm_input's gain is the pair's own, 25 to 38 by hand (19 to 40 in the cell
       bench), against the 100 first asked of every transconductor.
     - would fail a cell-gain row that judges gm_input
     - No cascode. A folded cascode fits in the 0.36 V above vcm, but it would carry the pair current
       plus the fold current in weak inversion and raise gm_input's noise two to three times. Node 1
       is terminated by T1, so gm_input's output conductance only adds about 3% to that termination,
       which the ripple row judges. The row ``cell_gain`` judges the loop cell gm_cell, whose output
       conductance sets the ladder's Q, and the bench prints gm_input's gain beside it.
     - ``cell`` bench (gm_input_gain printed); rows ``ripple`` and ``ripple_mismatch``
   * - H2
     - Slow MOS with bcs passives at 85 C, 1.08 V and code 31 runs the unit current up to 9 to 11 uA,
       where a loop cell sized for wcs passives falls to a gain of 70 to 94.
     - would fail the cell-gain row at that crossing
     - Longer loads (l=16u) and 8 MOhm sense resistors. The highest unit current is in fact fast MOS,
       bcs passives, 85 C, code 31 (9.5 uA), which is a condition of the row. The slow, bcs crossing
       trims to code 7.
     - row ``cell_gain`` at fast_hot; ``doc/crossings.rst``
   * - H3
     - A fast part trimmed at 27 C and used at -20 C trims lower with the new loop pair, where the
       ladder model gives about -39.5 dBc.
     - would fail thd_fast_cold
     - Loop pair w=16u l=4u ng=8 and gm_input's Rdeg 1.4 times the old one. The part then trims to
       code 4.
     - row ``thd_fast_cold``
   * - H4
     - Larger CMFB input devices would move the sense pole from 7.2 MHz to about 1.1 MHz.
     - risk to cmfb_phase_margin
     - The input devices stay small (w=2u l=2u), and the sense resistors are bypassed by 0.38 pF MIM
       capacitors.
     - ``cmfb`` bench at codes 0 and 31, every corner
   * - H5
     - The loop pair sits only 5 mV above V_DS,sat at fast, 85 C, code 0, and a 20 mV error of the
       cascode bias drops the gain to 86.
     - erodes cell_gain on fast silicon
     - XMD is now w=0.55u l=40u and holds the pair at V_DS,sat while the weak-inversion cascode takes
       the shortfall. A replica of a pair finger under a cascode finger would track temperature
       better and is not built.
     - row ``cell_gain``; ``cell`` bench margin_mv
   * - H6
     - gm_input's column of the plan's table did not add up, and its tail margin at slow, 85 C, code 31
       is about 23 mV rather than 44 mV.
     - erodes tail headroom
     - Table corrected. The built cell keeps its tail 33 to 38 mV above V_DS,sat at code 31, 1.08 V,
       short of the 45 mV aimed at by up to 12 mV.
     - ``cell`` bench input_stack_margin_mv

   * - W1
     - The drawn core's twins were not twins. The n side of every ladder node carried 22 to 26% more
       capacitance to everything but its own twin, most of it each cell's load-gate net, so a supply
       or common-mode disturbance near 1 MHz reached the output at about -33 dB.
     - a disturbance at the band edge reaches the output
     - The core is redrawn with each twin the other's mirror image: every node's p and n tracks side by
       side between vss shields in the channel, each cell's tracks in an order that reads the same
       from either end with p and n swapped, and the pin strips between vss shield strips.
     - ``core`` bench post, row ``twins`` (at most 2%) in ``signoff/ladder_core.toml``;
       ``rejection`` bench, rows ``cmrr`` and ``psrr`` (at least 50 dB) at every corner
   * - W2
     - The core's bounding box was 0.886 mm2 but only 0.562 mm2 of it held cells and arrays.
     - area
     - Folded into two rows that face one channel (gm_input, T1, G12, G21 and G23 below, the arrays,
       G32 and T3 above, turned over). C1 and C3 became 16 floating and 6 grounded units a side to fit
       the row height.
     - row ``area`` (ladder_core.area_um2, at most 650000 um2) in ``signoff/ladder_core.toml``
   * - W3
     - Noise at the stretch row: 103.5 to 119.6 uVrms against 100. The PMOS loads gave 58% of the MOS
       noise power, the control devices and the pairs 21% each, flicker 3.9%.
     - stretch row missed on the main figure
     - gm_input scaled by 13/10.5 at equal density, so the later cells' noise is referred through
       1.8 dB more gain (N1 to N6 below reviewed this plan). Distortion was split on the model first,
       and the arrays' unit grew by 4% so that a fast part trims a code higher (design notes).
     - rows ``noise_stretch``, ``thd_fast_cold``, ``thd``, ``ripple``, ``cmfb_phase_margin`` and
       ``power``
   * - W4
     - ngspice's inoise_total and the density integral disagreed by up to 13%, and the row took one of
       them without saying why.
     - the main figure's method unexplained
     - ngspice refers both ends of each step through the gain at its upper end, so it reads high where
       the gain falls. The bench runs 200 points a decade, where the two agree within 0.4% at every
       trimmed code, and judges the larger.
     - ``noise`` bench, row ``noise_integral_agreement`` (at most 2%); ``tests/test_noise.py`` on
       densities of known integral
   * - W5
     - cell_gain was left at 95.7, because wider cascodes had opened a latched operating point in the
       dac sweep, and whether that point was a state the filter holds was not known.
     - a project row missed, its cause unproven
     - Cascodes at w=96u, a fourth attempt, with the new gm_input on the extracted core: no operating
       point latched in the dac sweeps, and a filter forced into the old latched state leaves it.
     - row ``cell_gain``; ``latch`` bench, row ``latch_release`` (node 2 held at 0.2 V, released,
       settles within 50 us, codes 0 and 31, every corner); ``dac`` rows at every corner and sample
   * - W6
     - ``doc/records.rst`` began with a format string that had lost its f prefix, so the long
       records did not name their run.
     - a document's figures did not name their run
     - Mended, and the report generators got a test that no unformatted field is left.
     - ``tests/test_reports.py``
   * - W7
     - Nothing in CI checked antennas, although the core has long gate nets (vcm across the core, each
       cell's load-gate and cascode-gate nets).
     - a charged gate could be damaged, unseen after a redraw
     - The kit's antenna deck runs on the drawn core in ``make rules`` with zero violations required,
       and our own script prints the worst ratio of each antenna rule beside the LU.b and wide-metal
       margins. No diode was needed.
     - ``make rules`` in CI
   * - W8
     - The pending list lacked the automatic tuning and the fifth-order ladder.
     - the list of what is not built was incomplete
     - The locked tuning rows stand under their channel_filter:spec keys, and tune_replica, tune_ctrl,
       the tuning logic's fault and the fifth-order ladder under keys of their own.
     - ``signoff/pending``, read
   * - W9
     - records.py held five jobs in 1165 lines, the netlist was parsed in three places, the corners and
       limits were typed again in Python, and the trim pins were decoded in seven decks.
     - style
     - records split by job, one netlist reader (``geoladder/netlist.py``), corners and limits read
       from the locked limits file, and the trim pins in one included file.
     - reading; the sign-off benches gave the same figures before and after
   * - W10
     - The README's first command ran the bare schematic core (1.076 MHz at code 16) instead of the
       drawn and extracted one that every row judges.
     - a newcomer's first figures were not the product's
     - ``make typical`` draws and extracts the core first, and the schematic is an option that says so.
     - the README's first command on a fresh clone
   * - N1
     - Review of the noise plan: gm_input's wider control devices put more gate area on its ctrl net,
       and a hand bench of node 1 lost 1.1 to 1.9 degrees of common-mode phase margin.
     - risk to cmfb_phase_margin
     - None needed: the cmfb bench on the extracted core gives at least 60.8 degrees (fast_hot, code
       31). Keeping the control devices at w=32u would win about 3 degrees and lower the control share
       to 16%.
     - ``cmfb`` bench, row ``cmfb_phase_margin``
   * - N2
     - thd_fast_cold keeps little margin, and that margin rests on a partial cancellation of gm_input's
       and the loop cells' third harmonics. On transistors the THD moves by about 0.75 dB a code.
     - risk to thd_fast_cold
     - Measured on transistors before adoption (-40.8 dBc at code 7), then the arrays' unit grew by 4%
       so the fast part trims at code 8 (-41.2 dBc on the folded core).
     - row ``thd_fast_cold``; the THD-against-code record in the design notes
   * - N3
     - The plan quoted the expected noise on the model's scale, which read below the transistors.
     - stretch row at risk
     - Run on transistors at every corner: 82.1 to 94.6 uVrms.
     - rows ``noise`` and ``noise_stretch``
   * - N4
     - The latch row holds node 2 at 0.2 V at codes 0 and 31 only, and the old latch was met at other
       codes. A hand sweep of the held voltage put the weakest restoring current at 0.30 to 0.36 V.
     - a latch at another code would go unseen
     - The dac bench solves all 32 operating points at every corner and mismatch sample, and a latched
       code shows there as a step far above 2.5%. The release row stays at codes 0 and 31 to keep CI
       short.
     - rows ``latch_release``, ``trim_step`` and ``trim_step_mismatch``
   * - N5
     - gm_input's comment said its Gm was 1.24 times the loop cells'. At equal unit current the ratio is
       1.07 to 1.18, since 1.24 is the ratio to the first gm_input.
     - a wrong comment
     - Comment corrected, and the passband gain is taken from the ac bench (-5.0 dB at typical, code 16).
     - ``ac`` bench, dc_gain_db
   * - N6
     - The plan named no layout work, though both cells are drawn, and cmfb_amp's comment called its
       diode half of a control device, which is no longer true for gm_input.
     - a plan gap and a wrong comment
     - Both cells redrawn with the folded core and the comment narrowed to the loop cell.
     - ``signoff/ladder_core.toml`` (DRC, LVS, extraction)
   * - W11
     - A fast part (fast MOS, bcs passives) trimmed at 27 C to code 8 and used at -20 C and 1.08 V gave
       -39.85 dBc on the extracted core of 900fc66. thd_fast_cold ran at 1.32 V only (-41.17 dBc),
       and the datasheet claimed 1.2 dB of margin.
     - a row of the specification missed at a legal point
     - The split (design notes) put the distortion in the loop cells' pairs, which leave saturation at
       the signal peaks. The cascode bias gives the pair more of its V_GS, and gm_input's DAC output
       follows the code more steeply, so a part trimmed low has less input gain. -41.11 dBc at 1.08 V
       and -42.23 dBc at 1.32 V, worst of 10 mismatch samples -40.79 dBc.
     - rows ``thd_fast_cold`` (now at 1.08 and 1.32 V) and ``thd_fast_cold_mismatch`` (10 samples);
       THD cases of ``make crossings``
   * - W12
     - The trim step over mismatch ran only at typical, and slow_cold's nominal step was 2.379%.
     - risk to trim_step_mismatch at the corner with the least room
     - A project row at slow_cold with 8 samples. It gives 2.48% at worst (sample 5) against 2.5, and
       2.36% without mismatch, so the law was not refitted. That margin is thin, and a later change of
       the DAC or the loop cells must keep this row in view.
     - row ``trim_step_mismatch_slow_cold``
   * - W13
     - The loop cell's cascode margin (the cell bench's margin_mv, -35 mV at fast, 85 C, code 0) was
       judged by no row.
     - a known margin below zero, unjudged
     - Written down as a trade in the design notes. After the THD change it is -42.5 mV there (cell gain
       122), and THD on the extracted core at fast_hot, 85 C is -42.85 dBc at code 0 and -48.72 dBc
       at the trimmed code (1.08 V).
     - row ``cell_gain`` at codes 0 and 31; the design notes
   * - W14
     - The datasheet gave about 2 pF of grounded MIM a side where the array netlists hold 3.07 and
       5.11 pF, CMRR of at least 62.1 dB where its table gave 61.89 dB, and a THD margin of 1.2 dB that
       was not there at 1.08 V.
     - a document's figures did not match their source
     - The MIM, rejection, noise, THD, trim and model figures of the datasheet were taken again from
       the array netlists, the clean-clone sign-off runs of 4abfdd7 and 126cafc (the same table), the records of 475bb91 and the
       ac bench's runs, and each names its source. The THD margin is now 1.1 dB at 1.08 V.
     - reading of the datasheet against ``cells/`` and the run's table
   * - W15
     - The pending row crossing_cell_gain_slow_bcs said the part trims to about code 8, while the
       crossings showed code 12 for every slow-MOS, bcs crossing.
     - a pending row's reason was wrong
     - The cell bench at that crossing at code 12 gives a gm_cell gain of 154.5 at 85 C and 1.08 V and
       at least 154.5 at -20 and 85 C and 1.08 and 1.32 V. At code 31 it gives 93.5, which stays on
       the pending list with the corrected reason.
     - the crossings runner's cell bench at slow MOS, bcs passives, codes 12 and 31; ``signoff/pending``
   * - W16
     - The long records were of an older design.
     - a document's figures did not name the design they came from
     - ``make records`` ran again on the core of this change, and every long record names that run.
     - ``doc/records.rst``
   * - D1
     - Review of the THD change: with three mismatch samples at fast MOS, bcs passives, -20 C, 1.08 V
       the worst read -40.98 dBc, so the margin of the nominal -41.11 dBc hides the spread.
     - risk to thd_fast_cold over mismatch
     - The mismatch row at that point was added with 10 samples. Its worst is -40.79 dBc, met with
       0.79 dB to spare, short of the 1 dB aimed at.
     - row ``thd_fast_cold_mismatch``
   * - D2
     - The change takes V_DS from the loop cascode at every temperature. At 85 C, 1.08 V the cascode is
       below V_DS,sat on fast silicon at every code (-42.5 mV at code 0, -12.3 mV at code 31) and on
       typical silicon up to code 8 (-9.5 mV at code 0, +4.0 mV at code 16). The least cell gain falls
       from 101.2 to 101.0.
     - cell_gain met with 1% of margin
     - Kept, since the gain and THD rows at 85 C hold (W13). A split of the pair's V_GS that follows
       temperature would return the cascode's headroom where the pair does not need it.
     - row ``cell_gain``; the cell bench's margin_mv
   * - D3
     - At slow MOS, bcs passives, 85 C, 1.08 V, code 31, the cell gain is 93.5 (was 93.7), and the
       pending row still quoted 93.7.
     - a pending row's figure was stale
     - Pending row updated (W15).
     - ``signoff/pending``
   * - D4
     - The least CMFB phase margin is 59.8 degrees at fast MOS, bcs passives, -20 C, 1.32 V, code 31,
       a point that no row ran, below the architecture's budget of 60 degrees at node 1.
     - met with 4.8 degrees of margin, unjudged
     - A project row runs fast_hot's models at -20 C, both supplies, codes 0 and 31.
     - row ``cmfb_phase_margin_fast_cold``
   * - D5
     - Noise reads as the plan predicted: 85.4 uVrms at fast_hot, 86.4 at fast MOS and 1.08 V, 95.0 at
       slow_cold, 85.2 at slow MOS with bcs passives (85 C each).
     - none
     - None needed.
     - rows ``noise`` and ``noise_stretch``
   * - D6
     - Slow MOS with bcs passives at -20 C and 1.08 V trims to code 12 and gives -42.0 dBc, the
       second-worst THD found, and no row runs it.
     - THD with 2 dB of margin at an unjudged crossing
     - Added to the THD cases of ``make crossings``. The sign-off's corners fix the passives with the
       MOS corner, so a row there would need a corner of its own, which every row would then run.
     - ``doc/crossings.rst``
   * - D7
     - The other stacks over 60 schematic points: loop pair at least 8.5 mV (fast MOS, wcs passives,
       -20 C, 1.08 V, code 0, a part that trims to code 25), loop tails 13.1 mV, loop loads 135 mV,
       gm_input loads 41.8 mV and gm_input's pair 42.3 mV.
     - none
     - None needed. gm_input's pair at fast, 85 C, code 0 falls from 59.6 to 49.3 mV.
     - the cell bench's margin figures
   * - D8
     - trim_dac's comment said gm_input's output carries the same current as the others at code 31.
       It carries 1.5% less.
     - a wrong comment
     - Comment corrected.
     - reading
   * - D9
     - With mismatch samples the cell bench reads gains as low as 56 for both the old and new cell,
       because its node has no DC feedback and the cell's offset times its gain drives one output
       down.
     - a bench that cannot take mismatch
     - The cell_gain row stays without samples. A mismatch figure of the cell gain needs a bench that
       closes the node at DC, which is not built.
     - reading

State in the sign-off runs of commits 4abfdd7 and 126cafc (the same tables) by ``.ci/run`` on a clean clone (ladder core drawn folded
and extracted, bias, DAC and vcm generator schematic). R1 and the 18.4 um capacitor unit give
0.960 MHz at typical code 16. R2 and V1 give ripple of at most 0.632 dB over every supply and
temperature crossing of the three corners, and the held cutoff stays within 3.3%. The cell bench
(schematic) gives gm_cell a gain of 101.0 to 312.0 at all 24 of its conditions (W5, D2), and the slow
MOS, bcs passives crossing at code 31 gives 93.5, which stands on the pending list (W15). R3, N1 and D4
give at least 60.7 degrees at every node and corner and 59.8 degrees at fast MOS and -20 C. R4 and W12
give steps of at most 2.36% (2.31% over the typical mismatch samples and 2.48% over those at
slow_cold) and ratios of 0.733 and 1.287. R5 gives -48.7 dBc at the worst corner and -50.1 dBc over
the samples, W11 and D1 -41.1 dBc at fast MOS, -20 C, 1.08 V (-42.2 dBc at 1.32 V, -40.8 dBc over 10
samples), R6 and W3 85.4 to 95.0 uVrms against the stretch row's 100, and V2's start-up settles to
the intended point within 31.2 us, while the planted swap of vcm_gen's buffer inputs fails the
startup row. W5's released latch settles within 22.5 us, W4's two noise integrals agree within
0.36%, and V6's model lies within 0.50% of the transistors. The signoff run of
``signoff/ladder_core.toml`` gives W1's twins within 0.51% and W2's area at 0.630 mm2, and W1's
rejection is at least 61.7 dB of common mode and 59.5 dB of supply at 1 MHz. The crossings are in
``doc/crossings.rst`` (``make crossings`` at 475bb91).
