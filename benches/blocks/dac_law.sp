trim DAC law over the 32 codes
.include ../../cells/bias_gen.spice
.include ../../cells/trim_dac.spice
.param code=0
.include ../trim_bits.spice

vdd vdd 0 {vdd}
XBIAS iref vdd 0 bias_gen
XDAC iref trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 trim_dac

* Trim bits
vt0 trim0 0 {vdd*bit0}
vt1 trim1 0 {vdd*bit1}
vt2 trim2 0 {vdd*bit2}
vt3 trim3 0 {vdd*bit3}
vt4 trim4 0 {vdd*bit4}

* Cell bias diodes
vl1 ib1 n1 0
XL1 n1 n1 0 0 sg13_lv_nmos w=16u l=2u ng=2
vl2 ib2 n2 0
XL2 n2 n2 0 0 sg13_lv_nmos w=16u l=2u ng=2
vl3 ib3 n3 0
XL3 n3 n3 0 0 sg13_lv_nmos w=16u l=2u ng=2
vl4 ib4 n4 0
XL4 n4 n4 0 0 sg13_lv_nmos w=16u l=2u ng=2
vl5 ib5 n5 0
XL5 n5 n5 0 0 sg13_lv_nmos w=16u l=2u ng=2
vl6 ib6 n6 0
XL6 n6 n6 0 0 sg13_lv_nmos w=16u l=2u ng=2
vl7 ib7 n7 0
XL7 n7 n7 0 0 sg13_lv_nmos w=16u l=2u ng=2
vl8 ib8 n8 0
XL8 n8 n8 0 0 sg13_lv_nmos w=16u l=2u ng=2

.control
* Results live in the constant plot, because every reset and op opens a new plot.
let current = vector(32)
let outputs = vector(8)
let supply_middle = vector(1)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  op
  let current[$c] = i(vl1)*1e6
  let value = current[$c]
  echo "i_code$c = $&value"
end

* Eight outputs at code 16
alterparam code=16
reset
op
let supply_middle[0] = vdd#branch*(-1e6)
let outputs[0] = i(vl1)
let outputs[1] = i(vl2)
let outputs[2] = i(vl3)
let outputs[3] = i(vl4)
let outputs[4] = i(vl5)
let outputs[5] = i(vl6)
let outputs[6] = i(vl7)
let outputs[7] = i(vl8)

* Headroom and supply at code 31
alterparam code=31
reset
op
let pin_top = v(n1)
let drop_top = v(vdd) - v(ib1)
let supply_top = vdd#branch*(-1e6)
let margin_top = drop_top - max(abs(@n.xdac.xpo1.nsg13_lv_pmos[vdss]), abs(@n.xdac.xpb1.nsg13_lv_pmos[vdss]))

* Figures
let upper = current[1,31]
let lower = current[0,30]
let steps = 100*(upper/lower - 1)
let largest_step_pct = vecmax(steps)
let smallest_step_pct = vecmin(steps)
let ratio_0_16 = current[0]/current[16]
let ratio_31_16 = current[31]/current[16]
let spread_16_pct = 100*(vecmax(outputs) - vecmin(outputs))/mean(outputs)
echo "largest_step_pct = $&largest_step_pct"
echo "smallest_step_pct = $&smallest_step_pct"
echo "ratio_0_16 = $&ratio_0_16"
echo "ratio_31_16 = $&ratio_31_16"
echo "spread_16_pct = $&spread_16_pct"
echo "pin_v_31 = $&pin_top"
echo "source_drop_v_31 = $&drop_top"
echo "saturation_margin_v_31 = $&margin_top"
echo "supply_ua_16 = $&supply_middle"
echo "supply_ua_31 = $&supply_top"
.endc
.end
