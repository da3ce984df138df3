# geoladder

geoladder is a channel-select filter for the zero-IF baseband of a low-power receiver on IHP SG13G2.
It is a fully differential third-order Chebyshev gm-C low-pass (0.5 dB ripple, -3 dB at 1.0 MHz),
trimmed in production by a 5-bit code, and it is designed first of all for low input-referred noise,
since flicker noise in the baseband sets the receiver's sensitivity. It runs from 1.08 to 1.32 V and
from -20 to 85 C, with sg13_lv devices only.

The filter simulates a doubly terminated LC ladder (g1 = g3 = 1.596, g2 = 1.097). Seven degenerated
transconductors and three common-centroid cap_cmim arrays make the ladder core. A constant-gm bias,
whose resistor is the same rsil and rppd composite as the degeneration, feeds a trim DAC that scales
every cell's current, and a replica generator sets the common mode (vcm) of every node.

```
                 +-[T1]-+                                      +-[T3]-+
inp,inn --[Gin]--> node 1 --[G21]--> node 2 --[G32]--> node 3 --+--> outp,outn
                   C1 ^               C2  |  ^           C3    |
                      +-----[G12]---------+  +---[G23]---------+

bias_gen --iref--> trim_dac --ib1..ib7--> ladder_core      trim0..trim4 --> trim_dac
                            --ib8-------> vcm_gen --vcm--> ladder_core and the vcm pin
```

## Results

The table below is spec/table.md of the sign-off run made by `.ci/run` on a clean clone of commit
dba679c (`signoff run signoff/channel_filter.toml`). A second clean-clone run of 2d666ae, whose only
change to the design is a tidier floor-plan table that draws the same geometry, gave the same table. Every row of the filter ran on the ladder core as
drawn and extracted by signoff (capacitance only), with bias_gen, trim_dac and vcm_gen as schematics.
signoff labels a row "on the schematic" while any block of the run is still schematic, which here means
those three. The cell_gain row simulates the transconductors' own schematics, biased through the real
bias chain. The run ended SIGNOFF OPEN: cell_gain misses at one of its 24 conditions (95.7 against
100 at fast silicon, 85 C, 1.08 V and code 31) and the model row has no model yet. Both stand on the
pending list, `signoff/pending`, with the parts not built yet. The planted start-up fault (vcm_gen's
buffer inputs swapped, `tests/faults/`) failed the startup row, as it must. The same run of
`signoff/ladder_core.toml` ended SIGNOFF PASS: zero DRC errors, an LVS match, the planted layout
fault caught by LVS, and the extracted core alone at 0.941 to 1.004 MHz over the three corners (row
core_lowpass).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Cutoff (-3 dB) at trim code 16, typical corner | at least 0.9, at most 1.1 | 0.98021 | MHz | typical code=16 | 0.98021 | 0.98021 | met on the schematic |
| Cutoff (-3 dB) at trim code 16, untrimmed, every corner | at least 0.7, at most 1.4 | 0.80685 | MHz | slow_cold code=16 | 0.80685 | 1.1752 | met on the schematic |
| Cutoff error from 1.0 MHz after trim at 27 C | at most 3 | 0.59808 | % | fast_hot temp=27 vdd=1.2 | 0.13053 | 0.59808 | met on the schematic |
| Cutoff error from 1.0 MHz with the 27 C code held over supply and temperature | at most 10 | 3.0862 | % | fast_hot temp=-20 vdd=1.08 | 0.22613 | 3.0862 | met on the schematic |
| Passband ripple at the trimmed code | at most 1 | 0.59827 | dB | fast_hot temp=85 vdd=1.32 | 0.5384 | 0.59827 | met on the schematic |
| Passband ripple at the trimmed code, mismatch samples | at most 1 | 0.60137 | dB | typical sample 2 | 0.55548 | 0.60137 | met on the schematic |
| Attenuation at 3 MHz relative to DC at the trimmed code | at least 26 | 34.304 | dB | slow_cold temp=-20 vdd=1.32 | 34.304 | 35.593 | met on the schematic |
| Integrated input-referred noise, 1 kHz to 1 MHz, at 85 C | at most 150 | 119.6 | uVrms | slow_cold temp=85 | 103.52 | 119.6 | met on the schematic |
| Integrated input-referred noise, stretch goal | at most 100 | 119.6 | uVrms | slow_cold temp=85 | 103.52 | 119.6 | missed on the schematic (stretch) |
| THD at 200 mVppd and 200 kHz | at most -40 | -50.692 | dBc | slow_cold | -51.572 | -50.692 | met on the schematic |
| THD at 200 mVppd and 200 kHz, mismatch samples | at most -40 | -51.596 | dBc | typical sample 3 | -52.309 | -51.596 | met on the schematic |
| Common-mode feedback phase margin, worst ladder node | at least 55 | 65.485 | deg | fast_hot code=31 | 65.485 | 88.646 | met on the schematic |
| Time from the supply ramp's end until bias and output common mode settle | at most 50 | 28.506 | us | slow_cold code=0 | 0 | 28.506 | met on the schematic |
| Supply power at the highest trim code, typical corner | at most 1 | 0.73103 | mW | typical code=31 | 0.73103 | 0.73103 | met on the schematic |
| Largest cutoff step between adjacent trim codes | at most 2.5 | 2.4107 | % | slow_cold | 2.1344 | 2.4107 | met on the schematic |
| Largest cutoff step between adjacent trim codes, mismatch samples | at most 2.5 | 2.298 | % | typical sample 5 | 2.2079 | 2.298 | met on the schematic |
| Cutoff at code 0 over the cutoff at code 16, typical corner | at most 0.75 | 0.73293 |  | typical | 0.73293 | 0.73293 | met on the schematic |
| Cutoff at code 31 over the cutoff at code 16, typical corner | at least 1.25 | 1.2875 |  | typical | 1.2875 | 1.2875 | met on the schematic |
| Verilog-A model cutoff against the transistors' cutoff | at most 3 |  | % |  |  |  | not measured |
| THD at 200 mVppd and 200 kHz, fast part trimmed at 27 C and used at -20 C | at most -40 | -43.616 | dBc | fast_hot temp=-20 | -43.616 | -43.616 | met on the schematic |
| Differential gain (Gm over output conductance) of the loop transconductor gm_cell, on its schematic, with CMFB closed and next-stage load | at least 100 | 95.669 |  | fast_hot code=31 temp=85 vdd=1.08 | 95.669 | 292.07 | missed on the schematic |

## Layout

The ladder core is drawn by `layout/ladder_core.py`, a klayout.db script that places the kit's PCells
(`make layout`, which writes `build/gds/ladder_core.gds`). The seven transconductors stand in one row,
each with its pair interdigitated between dummies, its degeneration strings side by side, its tail
units and bias diode in one row with dummies, and its loads and control devices as a common centroid
with dummies. A Metal3 channel above the row carries the ladder's nodes, and the three capacitor
arrays stand above the channel, each common-centroid with its swapped halves interleaved and a ring of
dummy units. The core measures 1781 um by 497 um (0.886 mm2, `ladder_core.area_um2`
of the run below); most of it is the long PMOS loads of the loop cells, which hold the cell gain at
85 C and 1.08 V, and the 128 MIM units of the arrays with their dummy rings. Its extracted wiring capacitance is 31.2 pF in all
(`ladder_core.wiring_fF`, the sum over every net, most of it the arrays' plate wiring and the cells'
bias nets). The run below gave zero DRC errors in the kit's deck and an LVS match, and our own script
found no LU.b and no wide-metal violation. The drawing is `layout/ladder_core.py` with its two parts,
`layout/transconductor.py` (both transconductors from one set of drawing functions, with floor-plan
tables written for each cell and device sizes read from the netlists) and `layout/capacitors.py`
(the arrays, with unit counts read from `cells/cap_arrays.py`).

![ladder_core](doc/plots/ladder_core.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm, from a source of up to 1 kOhm a side |
| outp, outn | output | differential output, common mode at vcm, for up to 1 pF a side and no resistive load below 10 MOhm differential |
| trim0..trim4 | input | trim code, CMOS levels, trim0 the least significant bit |
| vcm | output | common-mode reference for the stage in front |
| vdd, vss | supply | 1.08 to 1.32 V |

## Getting started

The project needs ngspice, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy,
scipy, pytest, matplotlib and the klayout module, and `signoff`, the project's sign-off command, which
is installed on the machine and is not part of this repository (it runs the kit's DRC, Magic and
Netgen for the layout). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on the pending list, `signoff/pending`.

Two commands do all the set-up and running on a fresh machine:

```
make setup typical     # the filter at the typical corner: response at code 16, production trim, table and plot
bash .ci/run           # installs what is needed, then the tests and the whole sign-off (make test)
```

`make typical CORNER=slow_cold` runs another corner. The test command is `make test`, which
regenerates the capacitor arrays and checks them against the committed netlists, draws the core,
measures LU.b and the wide-metal spacing on it with our own script (`layout/rules.py`), runs pytest,
then `signoff run` on each configuration in `signoff/` (the whole filter in
`signoff/channel_filter.toml`, the drawn core in `signoff/ladder_core.toml`), and prints the pending
list. The clean-clone run of 2d666ae, alone on the machine, took 19.2 minutes of wall time and 119
CPU-minutes (`time make test`: real 19m14s, user 118m30s) on 8 cores, just inside the 120 CPU-minutes
that a 2-core machine can afford within CI's 120 minutes (the run of dba679c, with `make crossings`
beside it, took 126 CPU-minutes). Most of it is the
dac sweep (32 AC runs at each of 11 corners and samples) and the trim, THD and start-up runs on the
extracted core, whose operating point takes about 3 s against 0.3 s on the schematic.

Longer runs stay out of CI. `make crossings` runs each block's shortest bench at the crossings of
the specification's ranges and writes `doc/crossings.rst`, and `make snapshot` redraws the layout
picture.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and `cap_arrays.py`, which types out the capacitor arrays |
| layout/ | the drawing script of the ladder core with its transconductor and capacitor-array parts, the LU.b and wide-metal rule script, and the picture script |
| benches/ | the sign-off's ngspice decks, and hand benches of single blocks in `benches/blocks/` |
| geoladder/ | the production trim procedure, the measurements, and the command benches that run them on the transistors |
| signoff/ | the sign-off configurations, the locked limits (copied unchanged) and the pending list |
| tests/ | pytest tests, with inputs written by the project in `tests/cases/` and the planted faults in `tests/faults/` |
| doc/ | datasheet, design review, design notes and the crossings record |

There is no digital logic in the filter. The trim code is held on pins by the receiver's register.
