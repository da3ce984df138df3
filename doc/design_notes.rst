Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and the fix now in the
circuit. Figures come from hand benches in ``benches/blocks/`` or from ``signoff sim`` runs of the
schematic, as named.

Transconductors
---------------

Cell gain of 35 with a plain pair
   The kit's NMOS has a gds/Id of 0.3 to 0.5 per volt at any length, so a pair loaded by PMOS
   current sources gave an open-circuit gain of about 35 against the 150 we need. NMOS cascodes were
   added on the pair, with their gate bias taken from a narrow diode on the tail node so that it
   follows the input common mode (``gm_cell_char.sp``).

Load reference at the wrong drain voltage
   The unit that sets the fixed load current first sat at 0.56 V while the tail units sat at 0.2 V.
   NMOS current rises steeply with V_DS in this kit, so the loads carried 13% more than the tail and
   the output common mode sat 104 mV high. The reference unit is now held at the tail's V_DS by a
   scaled replica of one half circuit (XQ and a scaled Rdeg), with an rhigh level shift.

CMFB amplifier in triode at high vcm
   At vcm of 0.74 V the amplifier pair left its tail in triode. The pair was moved to the cell pair's
   current density, and its diode and the control devices to gm/Id of about 11.

Cascode bias source in triode
   At slow_cold and 8 uA the cascode bias source, fed from a load-density PMOS, ran out of headroom. It
   now has its own low-density PMOS diode.

Fractional mirrors upset the load balance
   Narrow w=1u l=2u copies carried 0.19 to 0.24 of a unit instead of the quarter expected, which moved
   the output common mode. Those branches were made tiny (0.2 uA) and the load widths were retrimmed.

Phase lag in the common-mode sense
   The rhigh sense resistors' own body capacitance against 8 um by 8 um bypass capacitors cost about
   15 degrees at the common-mode crossover. The bypass capacitors are now 16 um by 16 um (``cmfb``
   bench, node 2 at fast_hot code 0 went from 56 to 70 degrees).

Node 2 had the least common-mode phase margin
   Node 2 has no termination cell reading its own outputs, so its common-mode loop gain was the highest
   of the three nodes (26.6 dB against 15 to 18 dB) and its phase margin the lowest, 47.3 degrees at
   fast_hot code 0 in the first ``signoff run``. cap_c2 now carries 12 grounded units a side instead of
   4, with the floating part reduced so the differential capacitance is unchanged.

Load reference in triode at 1.08 V and 85 C on slow silicon
   The devices that set the fixed load current (XQ and XR0) left saturation by 30 to 105 mV there. The
   loads were starved, the CMFB amplifier saturated, and with the 27 C code held the cutoff moved by
   10.2% and the ripple reached 1.50 dB. A larger rhigh level shift, a lower-density XP0 and loads of
   twice the width brought the cutoff error to 7.2%.

Passband ripple at 1.08 V and 85 C on slow silicon (mended by the headroom rework below)
   With the code trimmed at 27 C and 1.2 V held at 85 C and 1.08 V, slow silicon (code 28) leaves the
   cells no headroom, because vcm sits at 0.81 V there. Three attempts are recorded, each from the trim
   bench at that condition (``python3 -m geoladder.benches trim --corner slow_cold --temp 85 --vdd
   1.08``) on the schematic. The first cut gave 1.50 dB. Wider loads and a larger level shift for the
   load reference gave 1.032 dB. A CMFB diode and control devices of half the density, which raise
   the amplifier's output so that its pair keeps its V_DS, gave 1.019 dB, with every device within
   3 mV of saturation or better. The response then droops toward the band edge because every cell's
   output resistance is low with so little V_DS left, so the last peak of the ripple is lost. The
   headroom rework below took vcm down and brought this case to 0.557 dB.

Input cell cascode short of headroom on fast silicon (mended, the cascode is gone)
   Because the inputs and outputs of every cell share vcm, the pair's and the cascode's V_DS must fit
   inside the pair's V_GS. On fast silicon gm_input has 0.36 V of V_GS against 0.23 V of V_DS,sat
   for the pair and 0.14 V for the cascode, so moving the cascode bias only shifts the shortfall
   between the two. The ac bench gave -26 mV at fast_hot code 16. gm_input has no cascode since the
   headroom rework below.

Headroom at 85 C, 1.08 V and the top of the trim range (mended)
   vcm is the input stack (tail V_DS, degeneration drop, pair V_GS), and at code 31 and 85 C it sat
   at 0.84 V at every process corner, so the loads were in triode and the cell gain was 6 to 13
   (``benches/cell.sp``). We took the voltage where it bought nothing. The tails run in weak inversion
   (w=16u l=2u units), vcm_gen's tail level is now a V_GS difference of two l=2u devices so it follows
   the tails' V_DS,sat, gm_input lost its cascode and got a wide long pair, and the loop pair has
   narrow fingers for a higher threshold. vcm at that condition fell to 0.70 to 0.72 V. The loads then
   set the gain, so they became long (w=384u l=16u), and gm_cell's sense resistors went to 8 MOhm. The
   least gm_cell gain over codes 0 and 31, -20 and 85 C, 1.08 and 1.32 V and all three corners went
   from 8.5 to 95.7, and it is above 100 at 23 of those 24 conditions. The one short of 100 is fast
   silicon at 85 C, 1.08 V and code 31, a code that a fast part never trims to (it takes code 4).
   With the 27 C code held at slow silicon, 85 C and 1.08 V (``python3 -m geoladder.benches trim
   --corner slow_cold --temp 85 --vdd 1.08``) the ripple went from 1.019 dB at code 28 to 0.557 dB
   at code 24, and the cutoff error from 7.1% to 2.9%.

Input cell without a cascode
   On fast silicon the pair's V_GS cannot hold a pair and a cascode in saturation, because inputs and
   outputs share vcm, and any cascode bias only moves the shortfall. gm_input now has no cascode. Its
   gain (Gm over output conductance) is the pair's own, 19 to 40 in the cell bench, which adds about 3%
   to T1's termination of node 1 and shows in the ripple rows. The cell_gain row judges the loop cell
   gm_cell, and the cell bench prints gm_input's gain beside it.

Input cell stack against its distortion
   gm_input's drop is T/(gm/Id), and HD3 goes with (gm/Id)²/(1+T)³. A wide long pair (w=128u l=8u)
   with 1.4 times the old Rdeg lowers V_GS more than the drop grows and keeps HD3, which a plain
   narrower or less degenerated pair cannot. With the old Rdeg a fast part at -20 C gave -41.5 dBc.

Cell gain near 100 on fast silicon at code 0
   The loop cell's pair and cascode share the pair's V_GS, and at fast, 85 C, code 0 the sum of their
   V_DS,sat is about 30 mV more than that. XMD (w=0.55u l=40u) holds the pair at V_DS,sat and lets the
   weak-inversion cascode take the shortfall (22 mV), where its current has nearly saturated. The
   first build split it the other way round and gave a gain of 94 to 112, this split gives 124 to 144.
   The same diode gives the pair only -4 to +12 mV at -20 C, where the gain is above 170, because its
   V_GS falls less with temperature than the cascode's.

Cell gain on fast silicon at 85 C, 1.08 V and code 31 (mended by a fourth attempt)
   After the headroom rework gm_cell's gain was 95.7 there, the one condition of the 24 of the
   cell_gain row below 100 (``signoff sim signoff/channel_filter.toml cell --corner fast_hot --at
   code=31 --at temp=85 --at vdd=1.08``, schematic). At that operating point the output conductance
   of 2.1 uS split into about 0.9 uS from the cascoded NMOS side (the cascode only 11 mV above
   V_DS,sat), 0.61 uS from the load, 0.50 uS from the control device and 0.13 uS from the sense
   resistors. Four attempts are recorded, each by the cell bench at that condition with the bias
   chain. Loads of w=480u l=20u gave 99.1. Cascodes at l=2u gave 88.5, since their V_DS,sat rose.
   Cascodes of w=96u l=1u gave 101.2 there and at least 101.2 at all 24 conditions, but the whole
   filter on the schematic core then found a latched operating point at slow_cold (-20 C, 1.08 V) at
   six codes of the dac sweep (cutoff 0.18 to 0.42 MHz, step 307%), so they were reverted. The fourth
   attempt took the w=96u cascodes again, with the input cell of the noise work below and the
   extracted core. The cell bench gives 101.2 to 313.7 over the 24 conditions (least at fast, 85 C,
   1.08 V, code 31; 111.9 at typical and 117.1 at slow_cold), and the dac sweep at slow_cold on the
   extracted core is monotonic with a largest step of 2.39%, so no operating point latched. A new row
   (latch_release) starts the filter from node 2 held at 0.2 V on both sides, the state met before,
   and requires it to settle to the intended operating point within 50 us of release at every corner
   and at codes 0 and 31 (14.2 us at typical), so that a real latch cannot hide behind an operating
   point that happens to converge. The cascodes' saturation margin fell by a few millivolts (the
   cell bench's least margin went from -2.0 to -6.3 mV at typical, code 0, 85 C, where the gain is
   168).

Noise above the stretch row, mended by input gain
   The first build gave 103.5 to 119.6 uVrms at 85 C against the stretch row's 100 (worst slow_cold,
   code 27). ngspice's per-device totals at that condition on the extracted core put 58% of the
   MOS noise power in the PMOS loads, 21% in the CMFB control devices and 21% in the pairs, with
   flicker at 3.9%, so the noise is white and comes from the current sources. By cell, the two
   writers of node 2 (G21 and G23) gave 23% each and gm_input 8%. The loads have no headroom to spare
   for degeneration at code 31, and a smaller control share latched the ladder before, so gm_input
   was scaled by 13/10.5 at equal current density (pair, degeneration, loads and control devices
   together). Every later cell's noise is then referred to the input through 1.8 dB more gain. With
   the row layout of the time, the noise bench gave 94.0 uVrms at slow_cold (82.2 at fast_hot, 87.4 at
   typical), and the per-device shares stayed the same (loads 58%, control devices 21%, pairs 21%),
   with gm_input's cell share up to 9.6%. Power at code 31, typical, rises by about 20 uW.

Distortion of the input cell and the loop cells
   The gain for noise is paid in distortion, because the loop cells see 1.24 times the swing. We
   split the distortion first on the behavioural model, at the thd_fast_cold condition (fast_hot
   models at -20 C, code 7), by setting one group's cubic term to zero. Before the change gm_input
   alone gave -42.8 dBc, the loop cells alone -44.0 dBc and all together -43.9 dBc (-43.6 dBc on
   transistors), so the two third harmonics add at about 124 degrees and partly cancel. Less
   distortion in gm_input can win at most 0.3 dB, and the loop cells' share grows as the square of
   the gain: the model gave -42.7, -42.0 and -41.0 dBc for input cells scaled by 1.15, 1.22 and
   1.30. With the built cell (1.24) the model gives -41.7 dBc, the loop cells' four gyrator
   transconductors make most of it (-48.0 dBc with them linear), and the transistors give
   -40.8 dBc at code 7. On transistors THD moves by about 0.75 dB a code there (-37.8, -39.3, -40.8,
   -42.3 and -44.4 dBc at codes 3, 5, 7, 9 and 12), because the fast part's pairs sit deep in weak
   inversion and any code lost to a layout change costs distortion. The loop cells' degeneration
   cannot grow, since T sets the trim sensitivity and the trim range rows have no room left. We
   therefore also raised the arrays' unit slightly so that a fast part trims one code higher (see
   the layout notes).

Load current mismatch after a tail change
   Cutting gm_input's tail from 11.5 to 10.5 units left the fixed loads at the old ratio, so the control
   devices ran out of range and node 1 sat 105 mV above vcm at slow silicon, 85 C. The loads are now
   re-ratioed to the tail (``benches/cell.sp`` prints the load margin).

Common-mode latch of the ladder
   With the tails only 20 to 40 mV above V_DS,sat, a node whose common mode dips starves the tails of
   the cells that read it, and their fixed loads then push the next node up. Four changes each let the
   whole filter settle in such a state at slow silicon, -20 C, code 16 (node 2 at 0.15 to 0.36 V, the
   others high): control devices at half a unit, control devices at l=6u, a 400 kOhm level shift in
   gm_cell's load reference (its drain node x collapsed and starved the loads), and a narrow CMFB pair
   (w=1.2u), whose tail fell into triode at full current and took the control devices' range with it.
   The first showed as a falling cutoff in the trim bench, the others as an operating point that ngspice
   found only by its transient fallback, and in the dac sweep at slow_cold as two codes (9 and 22) at
   0.36 MHz. The control devices stay at w=32u l=4u, one unit a side, the shift is about 30 kOhm and the
   CMFB pair is w=2u. Over 8 process, supply and temperature conditions at 5 codes, 4 mismatch samples
   at slow_cold and typical at 3 codes, and the 32-code sweeps at slow_cold and fast_hot, every
   operating point now converges directly to the intended state.

Unstable operating point in the long records' cutoff sweep
   The records of 475bb91 show code 19 at slow_cold models, -20 C, 1.32 V with a cutoff of 0.43 MHz,
   -11 dB of gain and 2.24 dB of ripple, and codes 21, 22 and 24 slightly off. That sweep solves each
   code's operating point from the start, and at code 19 it found node 1 at 127 mV and the output at
   200 mV above vcm, with node 2 208 mV below, the latch pattern above. A transient started from that
   very point, with nothing to disturb it, leaves it within 0.1 us and settles at the intended state
   (node 2 from 0.365 V to 0.479 V after 0.5 us and 0.579 V after 20 us, vcm 0.573 V), so it is an
   unstable equilibrium that the solver happened to land on, not a state the filter holds. The latch
   bench at that point and code 19 also settles, in 22.0 us (``signoff sim signoff/channel_filter.toml
   latch --corner slow_cold --at vdd=1.32 --at code=19 --samples 0``). The record is left as it ran.
   The sign-off's dac bench goes straight to gmin stepping and its sweeps at every corner and sample
   stayed monotonic.

Control devices at l=6u cost phase margin
   Longer control devices (w=48u l=6u) lowered their gds and raised the cell gain by about 1%, but their
   gate capacitance on ctrlg brought the common-mode phase margin at fast_hot code 0 down to 43 to 49
   degrees. They are back at w=32u l=4u, which gives 59 to 68 degrees at fast_hot and slow_cold, codes
   0 and 31. These figures come from the cmfb deck as it stood before the core was drawn, because the
   present deck names the extracted core's ctrl nets and does not run on the schematic.

Mirrors with narrow fingers
   A try with 2 um fingers in every mirror of the bias diode raised vcm by 66 mV, because the quarter
   mirror in vcm_gen carried 10% extra at its higher V_DS. The mirrors keep 8 um fingers.

Distortion of a fast part in the cold
   The reworked cells have more Gm per current, so a fast part trims to code 4 instead of 8 and its
   pairs run deeper into weak inversion. A 20u loop pair put the trim at code 0 and gave -41.1 dBc
   (``python3 -m geoladder.benches thd --corner fast_hot --temp -20``). The 16u pair and the larger
   gm_input Rdeg give -42.2 dBc, against -44.1 dBc before the rework. That run was at fast_hot's own
   supply of 1.32 V. At 1.08 V the part missed the specification, see the next entry.

Distortion of a fast part at -20 C and 1.08 V (mended)
   The thd_fast_cold row ran at 1.32 V only, where the extracted core of 900fc66 gave -41.17 dBc. The
   same part at 1.08 V gave -39.85 dBc against the specification's -40 (``signoff sim
   signoff/channel_filter.toml thd --corner fast_hot --at temp=-20 --at vdd=1.08 --samples 0``, code 8).

   We split it on the schematic core with each node's extracted capacitance lumped
   (``benches/blocks/ladder_margins.sp``), which lies within 0.05 dB of the extracted core at that
   point. Each line below makes one group linear or ideal in a copy of that deck, at fast_hot models,
   -20 C, 1.08 V and code 8. The copies were not kept.

   .. list-table::
      :header-rows: 1

      * - Made linear or ideal
        - THD (dBc)
      * - nothing
        - -39.89
      * - gm_input
        - -38.01
      * - the four gyrator cells (G12, G21, G23, G32)
        - -54.96
      * - the terminations T1 and T3
        - -40.23
      * - all six loop cells, so gm_input alone
        - -44.91
      * - gm_input and the terminations, so the gyrators alone
        - -40.61
      * - gm_input and the gyrators, so the terminations alone
        - -46.09
      * - one loop cell: G12, G21, G23, G32, T1, T3
        - -41.19, -39.78, -42.38, -42.92, -41.17, -39.68
      * - the degeneration resistors
        - -39.89
      * - the loop cells' cascodes
        - -41.21
      * - the loop cells' loads, control devices and CMFB
        - -39.89
      * - the loop cells' whole output stack
        - -41.20
      * - gm_input's output stack
        - -39.91

   So the loop cells make the distortion, gm_input's third harmonic partly cancels theirs (at about
   120 degrees, so a more linear gm_input makes THD worse), and the degeneration plays no part. The
   cells' own transfer at the same point (``benches/blocks/cell_transfer.sp``, outputs held at vcm)
   shows why. The loop pair runs at 10.45 uA with gm/Id of 15.5 and T of only 0.19, and its HD3 is
   -45.1, -44.0 and -42.7 dBc at the peaks it sees at node 1, the output and node 2 (56, 59 and 64 mV).
   gm_input (gm/Id 23.2, T 1.22) gives -44.8 dBc at its 100 mV. Over the transient the loop pairs'
   V_DS - V_DS,sat falls from 9.3 to 9.7 mV at the operating point to -13 to -18 mV at the peaks,
   while the cascodes keep at least 43 mV, the tails 28 mV and the loads and control devices 466 mV.
   The pair leaves saturation at the peaks, which is what ideal cascodes take away (1.3 dB).

   The low supply costs 1.2 dB in two parts. About 0.8 dB comes from currents that follow vdd
   (bias_gen's output 2.0% higher at 1.32 V, and vcm_gen's NMOS mirror 14%, which lifts vcm by
   22 mV). About 0.5 dB comes from the pair's drain: the NMOS of the cascode bias mirror (XR2) has its
   drain on a node that follows vdd, so at 1.32 V it carries 10% more current into XMD and the pair's
   margin grows from 9.3 to 15.2 mV.

   Two changes went in (800c4b7). The cascode bias sends 1.5 times XR2's current into a wider XMD
   (w=0.82u), so the pair gets more of the shared V_GS (15.1 mV at that point, was 9.6). gm_input's
   trim_dac output takes 8 units of Ibase and 22 of the DAC share instead of 11 and 20, so its current
   rises more steeply with the code and ends about where it did at code 31. A fast part trims low,
   and there gm_input now has less gain over the loop cells. The passband gain at typical is -4.70,
   -4.82, -5.17, -5.66 and -6.15 dB at codes 0, 8, 16, 24 and 31 (was -3.79, -4.37, -4.96, -5.56 and
   -6.12). On the extracted core the part gives -41.11 dBc at 1.08 V and -42.23 dBc at 1.32 V, still
   at code 8, and the worst of 10 mismatch samples gives -40.79 and -42.09 dBc (``signoff sim
   signoff/channel_filter.toml thd --corner fast_hot --at temp=-20 --at vdd=1.08,1.32 --samples 10``).
   The noise at its worst corner rose from 94.62 to 94.97 uVrms (slow_cold, ``signoff sim
   signoff/channel_filter.toml noise --samples 0``).

   These levers were tried first, on the schematic core with lumped capacitance, whose THD at that
   point was -40.07 dBc before the change:

   - gm_input at 12 tail units instead of 13 won 1.4 dB, but the noise rose to 101.3 uVrms.
   - Two more rppd heads in gm_input's degeneration won 1.2 dB, with noise at 99.4 uVrms.
   - rhigh for gm_input's degeneration gave -38.96 dBc, because its bcs spread is about -25% against
     rppd's -10%. The specification also asks for the rsil and rppd composite.
   - A loop pair of l=2u with 1.8 times the degeneration moved the trim range to 0.764 and 1.227 of
     code 16, outside both trim range rows.
   - Narrower loop loads (half, a third, or 256u at l=24u) freed stack headroom and gave 89.1, 86.9
     and 88.9 uVrms, but cell gain at fast, 85 C, 1.08 V, code 31 fell to 90.5, 72 and 91.2.
   - Sweeps of XMD and XP1 showed that the pair's margin at -20 C is capped at about 13 to 17 mV,
     because each millivolt is taken from the cascode at fast, 85 C, 1.08 V, code 31, where the cell
     gain has the least room.
   - Laws for gm_input's output (units of Ibase and of the DAC share): 5 and 33 gave -40.86, 8 and 27
     -40.71, 5 and 25 -39.89 (gm_input starved at low codes), 8 and 22 alone -40.92. The XMD change
     alone gave -40.56, and with it 7 and 23 gave -41.14, 8 and 22 -41.28 and 9 and 21 -41.19.

   For a fifth-order ladder of the same cells this leaves about 1 dB. The loop cell's HD3 grows by
   2.4 dB from a 56 to a 64 mV peak, about twice the swing's own growth in dB, as a third-order term
   does, so every dB of inner-node swing above node 2's 64 mV costs about 2 dB of THD. The pair's
   margin in the cold cannot grow much more without the cell gain at fast, 85 C. A ladder whose
   inner nodes swing more needs loop pairs with more degeneration and a trim law refitted to them,
   or a lower input gain paid for in noise.

Loop cell cascode below V_DS,sat at fast, 85 C, code 0 (a trade kept)
   The XMD change above hands headroom from the cascode to the pair. The cell bench's margin_mv at
   fast, 85 C, 1.08 V, code 0 is -42.5 mV (schematic, was -36 mV), with the cell gain there at 122.
   No row judges that margin. We keep the trade because what it costs shows in rows that are judged:
   the cell_gain row holds at every corner at codes 0 and 31, and THD on the extracted core at
   fast_hot, 85 C is -42.85 dBc at code 0 and -48.72 dBc at the trimmed code 8 at 1.08 V, and -44.07
   and -50.13 dBc at 1.32 V. Those four figures come from the thd bench's transient on the extracted
   core of 3a52aa3, run at the fixed code without its trim for code 0.

Bias and trim
-------------

Operating point lost at slow_cold
   The start-up node of bias_gen was held high by four weak PMOS devices in series, about 0.1 uA.
   During gmin stepping that node stayed low, so the reference could not switch on, and the whole
   filter's operating point fell back to ngspice's transient method (minutes a run, and a node could
   be left unsettled). Removing blocks one at a time showed that the ladder, the DAC and the vcm
   generator converge alone. One pull-up device of about 1 uA lets every corner and code converge by
   dynamic gmin stepping in 1 to 4 s (``benches/blocks/filter_op.sp``).

NMOS mirrors follow the drain voltage
   In weak inversion the kit's NMOS current rises 10 to 30% for 0.5 V of V_DS, even at l=10u. The
   first DAC summed into an NMOS diode with NMOS copies, and its outputs came out 1.4 times the master
   current. The DAC units are now NMOS held at the diode's V_DS by the steering switches, which work as
   cascodes, and every other mirror is PMOS. In bias_gen the same effect made the current follow the
   supply, which a stacked-diode cascode removed (``dac_law.sp``, ``bias_startup.sp``).

Mirrors of mixed length
   A copy at l=4u of a diode at l=2u carried about 40% more than its ratio, because the threshold falls
   with length in this kit. Every mirror now uses equal lengths.

PMOS mirror too dense
   A w=4u l=8u diode at 4 uA needed about 0.9 V of V_SG and pushed its cascode out of saturation. It
   is now w=16u l=8u.

Bias spread from mismatch
   With an l=1u beta-multiplier core the code 16 current spread from 3.65 to 4.61 uA over eight
   mismatch seeds. At l=2u with the same density it spreads from 3.43 to 4.14 uA, which needed a
   larger resistor (84 rppd segments instead of 58).

First vcm replica
   A single dense diode above a resistor left the tails 5 to 47 mV above V_DS,sat at slow_cold and 116
   to 206 mV at fast_hot. A replica at the pair's density above a follower-shifted level fixed the
   spread at the cold end (``vcm_char.sp``).

vcm buffer ringing
   With a 0.35 pF Miller capacitor the buffer's output impedance peaked at 60 kOhm near 4 MHz. A
   2 pF cap_cmim brought the peak down to 41 kOhm at 1.6 MHz.

Layout and extraction
---------------------

Cutoff 4.6% low on the extracted core
   The first extraction put the typical cutoff at code 16 at 0.918 MHz against 0.962 MHz on the
   schematic with its estimated wire loads. The arrays' own plate-to-plate wiring adds 0.42 to 0.48 pF
   between p and n, and the bottom plates and cells add the rest. With slow silicon then trimming two
   codes higher, the cutoff held at 85 C and 1.08 V moved by 10.3% and the ripple reached 1.33 dB
   (first whole sign-off run on the extracted core, old cells). cap_c1 now has 17 units a half and 5
   grounded a side, cap_c2 10 and 10, about 3.7% less on each node, which gives 0.983 MHz at typical,
   code 16 (``signoff sim signoff/channel_filter.toml ac --corner typical``, extracted core). An odd
   count of grounded units in cap_c2 (9 and 14) found no common-centroid map.

Twins that were not twins
   In the single-row core the n side of every ladder node carried 22 to 27% more wiring capacitance to
   the rest of the core than the p side, mostly each cell's load-gate track running beside the n
   output. The output common mode follows vdd near 1 MHz, and the asymmetry turned that into a
   differential signal: CMRR and PSRR were about 33 dB at 1 MHz. The folded core draws each node's p
   and n tracks side by side between vss shields, each cell's tracks in an order that reads the same
   from either end with p and n exchanged, and the pin strips between shield strips. The worst node
   now differs by 0.52% (row twins), and CMRR and PSRR are at least 61.9 and 59.6 dB.

C1 too tall for the folded row
   With 17 floating and 5 grounded units a side, no common-centroid grid that the array builder can
   balance was short enough for the row height of the folded core. C1 and C3 now take 16 and 6 units on
   a 6 by 8 grid. The same 44 units hold a little less floating and more grounded capacitance, which
   the capacitor unit below makes up.

Wide-metal check blind between two wide lines
   Our own wide-metal script measured the space beside a wide line with KLayout's shielded check, which
   hides the space between two lines that are both wide. Two 12 um Metal5 plates 0.5 um apart passed.
   The check now measures unshielded and prints the smallest margin of every rule. The core had no
   such space, and the Metal2 and Metal5 rules are met exactly.

Capacitor unit against the ends of the trim range
   The folded core carries less wiring capacitance on the nodes than the single row did, and with the
   18 um unit code 16 came to 0.996 MHz at typical, so a fast part would have trimmed to code 6 or 7,
   where thd_fast_cold keeps under 1 dB. The unit is now 18.4 um, which puts code 16 at 0.959 MHz, a
   fast part at code 8 (-41.2 dBc) and a slow part at code 28 (``signoff run`` of the working tree
   that became a14dcb7). The price is at the top of the range: over ten mismatch samples with
   slow_cold's models (``make crossings`` at a14dcb7) two trim to code 31, and the lower of them
   reaches only 0.979 MHz there, 2.1% short of 1.0 MHz and inside the 3% of the trim row.
   The long records of 475bb91 ran 100 such samples (held at 85 C and 1.08 V). One of them, seed 26,
   stops at code 31 at 0.966 MHz, 3.37% short and outside the 3%, and the others trim within 2.5%.
   Code 31 of a nominal slow part lies 4.6% above 1.0 MHz (1.046 MHz at 27 C and 1.2 V), while
   mismatch spreads the cutoff by about 3% (one sigma, the dac bench's mismatch samples at
   slow_cold). A wider range costs a code at the bottom, where a fast part loses THD, so this stays
   on the pending list.

Operating point of 50 s on the extracted core
   The sense resistors were first drawn as serial PCell segments of 40 um, and Magic extracts each
   segment as a device, so the core held 792 rhigh devices. ngspice's operating point of the whole
   filter then failed dynamic and true gmin stepping and fell back to source stepping, 50 s a run
   against 1.3 s on the schematic, which made the sign-off run hours long. Merging the segments in a
   copy of the netlist converged in 8 s. The sense resistors are now drawn as 200 um horizontal
   segments (165 rhigh devices in all), and every operating point converges by dynamic gmin stepping
   again.

Hold nodes of the cmfb bench
   The cmfb deck holds each cell's ctrl node with a capacitor named by its schematic path
   (``xdut.xcore.xgin.ctrl``). The extracted core is flat and names that net ``xgin_ctrl``, so the
   holds landed on new, empty nodes and every loop gain came out zero (``db`` of zero). The deck now
   uses the extracted names and runs on the extracted core only.

Sweep decks killed for memory
   The clean-clone CI run of 833c7e3, with ``make records`` on three cores beside it, ended SIGNOFF
   FAIL: the out-of-memory killer stopped the dac runs at typical and one mismatch sample (ngspice
   exit code -9), and one 32-code sweep of the records went the same way. Every AC analysis of the
   extracted core keeps a plot of all its nodes, so a deck of 32 codes grew to 3.7 GB, and several
   of them at once filled the machine's 24 GB. The dac deck now saves only v(outp) and v(outn), and
   the records run the dac deck's own control block instead of a copy. The typical dac run peaks at
   205 MB (``signoff sim ... dac``, same figures) and a records sweep at 159 MB, and the clean-clone
   CI run of 7fb485e passed.

Behavioural model
-----------------

Model cutoff 1.5% low without the cells' phase lag
   The first Verilog-A ladder took each cell's Gm, output conductance, input and output capacitance
   and HD3 term from the schematic characterisation and the node capacitances from the extracted
   core, and put the cutoff 1.3 to 1.9% below the transistors' at every corner and code (typical,
   code 16: 1.57% low; typical in the model bench, the other two corners in hand runs with the lag
   set to zero). The same gap showed on the schematic, so extraction was not the cause. The cells'
   Gm lags at 1 MHz (gm_cell by 0.61 degrees, gm_input by 4.0 degrees, typical, code 16), and the
   lag of the loop cells raises the ladder's Q and moves the -3 dB point up. The model now carries
   that lag as one pole (``tau``), taken from the phase of Gm at 1 MHz in the characterisation, and
   lands 0.29 to 0.38% below the transistors (``signoff sim ... model`` at each corner, extracted
   core).

ngspice in the benches
----------------------

These are tool traps, kept here because each one first showed up as a wrong figure.

- ngspice's source stepping can finish an operating point with a PWL source at its time-zero value
  and report it as converged. The supply and trim pins read 0 V at some codes, and the dac sweep
  showed a dead filter at those codes. Steady benches now use plain DC sources, and only the
  start-up bench ramps them.
- Every AC analysis solves the operating point again from the start, even after ``alter``, so a
  bench with several analyses costs as many operating points. A hard operating point multiplies
  (the cmfb bench ran for over 10 minutes at slow_cold until the bias start-up was mended).
- Even with the bias start-up mended, the operating point of the cmfb deck at slow_cold code 0 still
  fell back to the transient method in the sign-off's netlist order. ``rshunt=1e12`` (1 pS from
  every node to ground, far below any junction leakage here) lets Newton's method converge at once,
  so the sign-off's spice options carry it.
- The 1 ms supply ramp at slow_cold code 31 stopped with 'timestep too small' at about 0.71 V of
  supply, where the output common mode turns over. A largest time step of a thousandth of the ramp
  (1 us) passes it, and the start-up bench now sets one.
- ngspice's inoise_total and the integral of the written input-referred density disagreed by up
  to 13% (code 0 at 85 C). For each step between two frequencies, ngspice integrates every device's
  output noise as a power law between the two points but refers both ends through the gain at the
  upper one, so where the gain falls the total reads high by about the gain's fall over one step.
  At 20 points a decade the gap was 3.4% at slow_cold, code 27, and 13% at code 0, and at 100 points
  0.7% and 2.4%. The noise bench now runs 200 points a decade (about 3 s more a run on the extracted
  core), where the two agree within 0.4% at every trimmed code, prints both, and judges the larger.
  The gap is a row of its own (noise_integral_agreement, at most 2%), so a grid that stops serving
  fails.
- wrdata prints 11 significant digits by default. Under the planted swap of vcm_gen's buffer inputs
  the start-up run at slow_cold, code 31 took steps of about 1e-14 s near 293 us, which printed as
  equal times, so the reader refused the record and the sign-off did not count the fault as caught
  (clean-clone CI run of 3902ab1). The sign-off's own start-up file sets ``numdgt=10``, and
  ``geoladder/spice.py`` wrote the same for hand runs. Every simulation now prints 16 digits
  (``set numdgt=15`` in the ``[spice]`` init of ``signoff/channel_filter.toml`` and in the hand runs'
  start-up file), and with it the same run reads 80 us, not settled.
- ``meas`` does not take ``vdb(outp,outn)``. The benches form ``db(v(outp)-v(outn))`` with ``let``.
- A plot name cannot be followed by a dot inside ``$name`` substitution. Write ``{$name}.vector``.
- PSP gives V_DS and V_DS,sat of a PMOS as positive numbers, so the margin is ``vds - vdss`` for
  both kinds.
- Vectors made with ``let`` after an ``op`` vanish once ``reset`` opens a new plot.
- A node named ``lt`` is read as the less-than operator in ``let`` expressions.
- On the extracted core an AC run costs about 5 s against 1 s on the schematic, most of it the
  operating point. KLU (``.option klu``) makes the dac, cmfb and trim-search AC runs about a quarter
  faster and moves a cutoff by a few ppm. It stays out of the noise bench, because it breaks
  ``.noise``. The dac deck sets the trim pins by ``alter`` instead of ``alterparam`` and ``reset``,
  which saves parsing the netlist 32 times, with equal cutoffs.
- Timed with ``rusage`` at typical, code 16, an AC run of the whole filter on the extracted core
  spends 2.6 s reading the netlist and models, 2.5 s on the operating point (295 Newton iterations)
  and 0.18 s on the 100 points from 10 kHz to 3 MHz. A sparser sweep would save little, so the
  sweeps keep their 40 points a decade. The plain Newton attempt (100 iterations) failed on every
  operating point in the logs of the dac, trim and thd benches, and dynamic gmin stepping then
  starts again from zero. ``.option noopiter`` skips the attempt and brings the operating point to
  194 iterations and 1.7 s, with the dac sweep's responses unchanged to the last digit. The dac deck
  and the command benches' AC and THD runs set it. The noise deck does not, because its figures
  were not compared with it.
- The trim search runs the codes of each of its steps in one deck, with the pins set by ``alter``, so
  a typical search reads the netlist twice instead of six times. The THD transient runs three
  periods of the tone and keeps the last two, since the filter settles within the first. With KLU,
  noopiter and only the outputs saved, that transient takes 22 s of CPU at typical against 59 s
  before. Together these changes took the sign-off's runs at typical and slow_cold from 274 to 224 s
  of CPU for dac (two runs), from 463 to 289 s for trim (ten runs) and from 430 to 191 s for thd
  (four runs), with equal figures except THD, which moved by at most 0.004 dB.
