* channel_filter testbench: supply, trim pins, differential source and ADC load
.include ../cells/channel_filter.spice
.param code=16 ramp=1u
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

* supply and trim register, both ramped by the start-up bench
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vtrim0 trim0 0 dc {vdd*bit0} pwl(0 0 {ramp} {vdd*bit0})
Vtrim1 trim1 0 dc {vdd*bit1} pwl(0 0 {ramp} {vdd*bit1})
Vtrim2 trim2 0 dc {vdd*bit2} pwl(0 0 {ramp} {vdd*bit2})
Vtrim3 trim3 0 dc {vdd*bit3} pwl(0 0 {ramp} {vdd*bit3})
Vtrim4 trim4 0 dc {vdd*bit4} pwl(0 0 {ramp} {vdd*bit4})

* differential source about vcm through 1 kOhm a side
Vsig sig 0 dc 0 ac 1
Ep srcp vcm sig 0 0.5
En srcn vcm sig 0 -0.5
Rsp srcp inp 1k
Rsn srcn inn 1k

Xdut inp inn outp outn trim0 trim1 trim2 trim3 trim4 vcm vdd 0 channel_filter

* sampling ADC load
Clp outp 0 1p
Cln outn 0 1p
