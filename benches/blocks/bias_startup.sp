bias and vcm start-up after a supply ramp
.include ../../cells/bias_gen.spice
.include ../../cells/trim_dac.spice
.include ../../cells/vcm_gen.spice
.param code=31
.param ramp=1u
.include ../trim_bits.spice

vdd vdd 0 pwl(0 0 {ramp} {vdd})
XBIAS iref vdd 0 bias_gen
XDAC iref trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 trim_dac
XVCM ib8 vcm vdd 0 vcm_gen

* Trim bits follow the supply
et0 trim0 0 vdd 0 {bit0}
et1 trim1 0 vdd 0 {bit1}
et2 trim2 0 vdd 0 {bit2}
et3 trim3 0 vdd 0 {bit3}
et4 trim4 0 vdd 0 {bit4}

* Cell bias diodes
vl1 ib1 n1 0
XL1 n1 n1 0 0 sg13_lv_nmos w=16u l=2u ng=2
XL2 ib2 ib2 0 0 sg13_lv_nmos w=16u l=2u ng=2
XL3 ib3 ib3 0 0 sg13_lv_nmos w=16u l=2u ng=2
XL4 ib4 ib4 0 0 sg13_lv_nmos w=16u l=2u ng=2
XL5 ib5 ib5 0 0 sg13_lv_nmos w=16u l=2u ng=2
XL6 ib6 ib6 0 0 sg13_lv_nmos w=16u l=2u ng=2
XL7 ib7 ib7 0 0 sg13_lv_nmos w=16u l=2u ng=2

* Loads on vcm
CCMFB vcm 0 0.35p
RFRONT vcm front 1k
CFRONT front 0 1p

.option method=gear reltol=1e-4
.control
save vcm vl1#branch vdd#branch xbias.st xbias.pg
let ramp_end = @vdd[pwl][2]
let stop = ramp_end + 100u
let step = ramp_end/500
if step > 0.1u
  let step = 0.1u
end
tran $&step $&stop uic

* Settling
* Both waveforms start at zero, so each crosses its 1 % band at least once.
let final_current = vl1#branch[length(vl1#branch)-1]
let final_vcm = vcm[length(vcm)-1]
let error_current = abs(vl1#branch/final_current - 1)
let error_vcm = abs(vcm/final_vcm - 1)
meas tran current_settled when error_current=0.01 cross=last
meas tran vcm_settled when error_vcm=0.01 cross=last
let settle_us = (current_settled - ramp_end)*1e6
if vcm_settled > current_settled
  let settle_us = (vcm_settled - ramp_end)*1e6
end
let late = stop - 10u
meas tran supply_current avg vdd#branch from=$&late to=$&stop
let supply_ua = -supply_current*1e6
let iout_ua = final_current*1e6
let vcm_final = final_vcm
let startup_gate_v = xbias.st[length(xbias.st)-1]
echo "settle_us = $&settle_us"
echo "iout_ua = $&iout_ua"
echo "vcm_final = $&vcm_final"
echo "supply_ua = $&supply_ua"
echo "startup_gate_v = $&startup_gate_v"
.endc
.end
