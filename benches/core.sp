* ladder_core alone at the bias currents of trim code 16
* vcm comes from vcm_gen's schematic, fed like the cells by the testbench's code 16 current, so the
* core's common mode still follows the corner while bias_gen and trim_dac stay out of the run.
.include ../cells/vcm_gen.spice
.param ib_code16=3.98u

Vdd vdd 0 {vdd}

* code 16 bias currents, the trim DAC's output at typical
Ib1 vdd ib1 {ib_code16}
Ib2 vdd ib2 {ib_code16}
Ib3 vdd ib3 {ib_code16}
Ib4 vdd ib4 {ib_code16}
Ib5 vdd ib5 {ib_code16}
Ib6 vdd ib6 {ib_code16}
Ib7 vdd ib7 {ib_code16}
Ib8 vdd ib8 {ib_code16}
Xvcm ib8 vcm vdd 0 vcm_gen

* differential source about vcm through 1 kOhm a side
Vsig sig 0 dc 0 ac 1
Ep srcp vcm sig 0 0.5
En srcn vcm sig 0 -0.5
Rsp srcp inp 1k
Rsn srcn inn 1k

Xcore inp inn outp outn ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcm vdd 0 ladder_core

* sampling ADC load
Clp outp 0 1p
Cln outn 0 1p

.control
ac dec 40 1k 10meg
let gain_db = db(v(outp)-v(outn))
wrdata core.txt gain_db
.endc
.end
