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

Bias and trim
-------------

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

ngspice in the benches
----------------------

These are tool traps, kept here because each one first showed up as a wrong figure.

- ``meas`` does not take ``vdb(outp,outn)``. The benches form ``db(v(outp)-v(outn))`` with ``let``.
- A plot name cannot be followed by a dot inside ``$name`` substitution. Write ``{$name}.vector``.
- PSP gives V_DS and V_DS,sat of a PMOS as positive numbers, so the margin is ``vds - vdss`` for
  both kinds.
- Vectors made with ``let`` after an ``op`` vanish once ``reset`` opens a new plot.
- A node named ``lt`` is read as the less-than operator in ``let`` expressions.
