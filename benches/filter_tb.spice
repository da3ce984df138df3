* channel_filter testbench: steady supply and trim pins
* Sources here carry no PWL, because ngspice's source stepping can finish an operating point with
* a PWL source at its time-zero value (0 V) and report it as converged.
.include filter_load.spice
.param code=16
.include trim_bits.spice

Vdd vdd 0 {vdd}
Vtrim0 trim0 0 {vdd*bit0}
Vtrim1 trim1 0 {vdd*bit1}
Vtrim2 trim2 0 {vdd*bit2}
Vtrim3 trim3 0 {vdd*bit3}
Vtrim4 trim4 0 {vdd*bit4}
