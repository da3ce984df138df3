* channel_filter between its differential source and the ADC load
.include ../cells/channel_filter.spice
.param sine_volts=0 sine_hz=1

* differential source about vcm through 1 kOhm a side, with a common-mode term for the rejection bench
Vsig sig 0 dc 0 ac 1 sin(0 {sine_volts} {sine_hz})
Vsrccm srccm vcm dc 0 ac 0
Ep srcp srccm sig 0 0.5
En srcn srccm sig 0 -0.5
Rsp srcp inp 1k
Rsn srcn inn 1k

Xdut inp inn outp outn trim0 trim1 trim2 trim3 trim4 vcm vdd 0 channel_filter

* sampling ADC load
Clp outp 0 1p
Cln outn 0 1p
