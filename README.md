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

RESULTS_PARAGRAPH

RESULTS_TABLE

## Layout

The ladder core is drawn by `layout/ladder_core.py`, a klayout.db script that places the kit's PCells
(`make layout`, which writes `build/gds/ladder_core.gds`). The seven transconductors stand in one row,
each with its pair interdigitated between dummies, its degeneration strings side by side, its tail
units and bias diode in one row with dummies, and its loads and control devices as a common centroid
with dummies. A Metal3 channel above the row carries the ladder's nodes, and the three capacitor
arrays stand above the channel, each common-centroid with its swapped halves interleaved and a ring of
dummy units. LAYOUT_FIGURES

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
list. CI_TIME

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
