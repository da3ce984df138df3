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

The table below is spec/table.md of the sign-off run made by `.ci/run` on a clean clone of commit 61b5252 (`signoff run signoff/channel_filter.toml`, 280 s of sign-off and 289 s for the whole `make test` on 8 cores). Every figure comes from ngspice on the schematic, since the ladder core is not drawn yet. The run ended SIGNOFF OPEN: the ripple row is missed by 0.019 dB at slow silicon, 85 C and 1.08 V, and the model row has no model yet. Both stand on the pending list, `signoff/pending`, with the parts not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Cutoff (-3 dB) at trim code 16, typical corner | at least 0.9, at most 1.1 | 0.96173 | MHz | typical code=16 | 0.96173 | 0.96173 | met on the schematic |
| Cutoff (-3 dB) at trim code 16, untrimmed, every corner | at least 0.7, at most 1.4 | 0.802 | MHz | slow_cold code=16 | 0.802 | 1.138 | met on the schematic |
| Cutoff error from 1.0 MHz after trim at 27 C | at most 3 | 0.38366 | % | fast_hot temp=27 vdd=1.2 | 0.1463 | 0.38366 | met on the schematic |
| Cutoff error from 1.0 MHz with the 27 C code held over supply and temperature | at most 10 | 7.1359 | % | slow_cold temp=85 vdd=1.08 | 0.031556 | 7.1359 | met on the schematic |
| Passband ripple at the trimmed code | at most 1 | 1.019 | dB | slow_cold temp=85 vdd=1.08 | 0.51063 | 1.019 | missed on the schematic |
| Passband ripple at the trimmed code, mismatch samples | at most 1 | 0.57467 | dB | typical sample 7 | 0.53235 | 0.57467 | met on the schematic |
| Attenuation at 3 MHz relative to DC at the trimmed code | at least 26 | 34.09 | dB | slow_cold temp=-20 vdd=1.32 | 34.09 | 35.889 | met on the schematic |
| Integrated input-referred noise, 1 kHz to 1 MHz, at 85 C | at most 150 | 120.38 | uVrms | slow_cold temp=85 | 104.39 | 120.38 | met on the schematic |
| Integrated input-referred noise, stretch goal | at most 100 | 120.38 | uVrms | slow_cold temp=85 | 104.39 | 120.38 | missed on the schematic (stretch) |
| THD at 200 mVppd and 200 kHz | at most -40 | -50.995 | dBc | fast_hot | -51.242 | -50.995 | met on the schematic |
| THD at 200 mVppd and 200 kHz, mismatch samples | at most -40 | -50.855 | dBc | typical sample 2 | -51.868 | -50.855 | met on the schematic |
| Common-mode feedback phase margin, worst ladder node | at least 55 | 62.6 | deg | fast_hot code=0 | 62.6 | 85.715 | met on the schematic |
| Time from the supply ramp's end until bias and output common mode settle | at most 50 | 11.064 | us | slow_cold code=31 | 0 | 11.064 | met on the schematic |
| Supply power at the highest trim code, typical corner | at most 1 | 0.71828 | mW | typical code=31 | 0.71828 | 0.71828 | met on the schematic |
| Largest cutoff step between adjacent trim codes | at most 2.5 | 2.3641 | % | slow_cold | 2.1561 | 2.3641 | met on the schematic |
| Largest cutoff step between adjacent trim codes, mismatch samples | at most 2.5 | 2.3873 | % | typical sample 5 | 2.1931 | 2.3873 | met on the schematic |
| Cutoff at code 0 over the cutoff at code 16, typical corner | at most 0.75 | 0.72732 |  | typical | 0.72732 | 0.72732 | met on the schematic |
| Cutoff at code 31 over the cutoff at code 16, typical corner | at least 1.25 | 1.2935 |  | typical | 1.2935 | 1.2935 | met on the schematic |
| Verilog-A model cutoff against the transistors' cutoff | at most 3 |  | % |  |  |  | not measured |
| THD at 200 mVppd and 200 kHz, fast part trimmed at 27 C and used at -20 C | at most -40 | -44.07 | dBc | fast_hot temp=-20 | -44.07 | -44.07 | met on the schematic |

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm, from a source of up to 1 kOhm a side |
| outp, outn | output | differential output, common mode at vcm, for up to 1 pF a side and no resistive load below 10 MOhm differential |
| trim0..trim4 | input | trim code, CMOS levels, trim0 the least significant bit |
| vcm | output | common-mode reference for the stage in front |
| vdd, vss | supply | 1.08 to 1.32 V |

## Getting started

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy,
pytest and matplotlib, and `signoff`, the project's sign-off command, which is installed on the
machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`.

Two commands do all the set-up and running on a fresh machine:

```
make setup typical     # the filter at the typical corner: response at code 16, production trim, table and plot
bash .ci/run           # installs what is needed, then the tests and the whole sign-off (make test)
```

`make typical CORNER=slow_cold` runs another corner. The test command is `make test`, which
regenerates the capacitor arrays and checks them against the committed netlists, runs pytest, then
`signoff run` on each configuration in `signoff/`, and prints the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and `cap_arrays.py`, which types out the capacitor arrays |
| benches/ | the sign-off's ngspice decks, and hand benches of single blocks in `benches/blocks/` |
| geoladder/ | the production trim procedure, the measurements, and the command benches that run them on the transistors |
| signoff/ | the sign-off configuration, the locked limits (copied unchanged) and the pending list |
| tests/ | pytest tests, with inputs written by the project in `tests/cases/` |
| doc/ | datasheet, design review and design notes |

There is no digital logic in the filter. The trim code is held on pins by the receiver's register.
