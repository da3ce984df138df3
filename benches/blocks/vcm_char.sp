vcm over codes and its output resistance
.include ../../cells/bias_gen.spice
.include ../../cells/trim_dac.spice
.include ../../cells/vcm_gen.spice
.param code=16
.include ../trim_bits.spice

vdd vdd 0 {vdd}
XBIAS iref vdd 0 bias_gen
XDAC iref trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 trim_dac
XVCM ib8 vcm vdd 0 vcm_gen

* Trim bits
vt0 trim0 0 {vdd*bit0}
vt1 trim1 0 {vdd*bit1}
vt2 trim2 0 {vdd*bit2}
vt3 trim3 0 {vdd*bit3}
vt4 trim4 0 {vdd*bit4}

* Input cell stand-in on ib1
* Tail of 10.5 units, pair and degeneration as in gm_input.
XIN ib1 ib1 0 0 sg13_lv_nmos w=16u l=2u ng=2
XINT it ib1 0 0 sg13_lv_nmos w=168u l=2u ng=21
RINP it isp 4.1k
RINN it isn 4.1k
XINP pd vcm isp 0 sg13_lv_nmos w=128u l=8u ng=16
XINN pd vcm isn 0 sg13_lv_nmos w=128u l=8u ng=16

* Loop cell stand-in on ib2, 8.5 units, 1.3 kOhm per side
XLC ib2 ib2 0 0 sg13_lv_nmos w=16u l=2u ng=2
XLCT ltail ib2 0 0 sg13_lv_nmos w=136u l=2u ng=17
RLCP ltail lsp 1.3k
RLCN ltail lsn 1.3k
XLCP pd vcm lsp 0 sg13_lv_nmos w=16u l=4u ng=8
XLCN pd vcm lsn 0 sg13_lv_nmos w=16u l=4u ng=8
vpd pd 0 {vdd-0.35}

* Other cells' bias diodes
XL3 ib3 ib3 0 0 sg13_lv_nmos w=16u l=2u ng=2
XL4 ib4 ib4 0 0 sg13_lv_nmos w=16u l=2u ng=2
XL5 ib5 ib5 0 0 sg13_lv_nmos w=16u l=2u ng=2
XL6 ib6 ib6 0 0 sg13_lv_nmos w=16u l=2u ng=2
XL7 ib7 ib7 0 0 sg13_lv_nmos w=16u l=2u ng=2

* Loads on vcm
* Seven CMFB inputs and the stage in front through its 1 kOhm source resistance.
CCMFB vcm 0 0.35p
RFRONT vcm front 1k
CFRONT front 0 1p
itest 0 vcm dc 0 ac 1

.control
* Results live in the constant plot, because every reset and op opens a new plot.
let vcm_code = vector(3)
let margin_input = vector(3)
let margin_loop = vector(3)
let index = 0
foreach c 0 16 31
  alterparam code=$c
  reset
  op
  let vcm_code[index] = v(vcm)
  let margin_input[index] = v(it) - @n.xint.nsg13_lv_nmos[vdss]
  let margin_loop[index] = v(ltail) - @n.xlct.nsg13_lv_nmos[vdss]
  let index = index + 1
end
let vcm_0 = vcm_code[0]
let vcm_16 = vcm_code[1]
let vcm_31 = vcm_code[2]
let input_tail_margin_min = vecmin(margin_input)
let input_tail_margin_max = vecmax(margin_input)
let loop_tail_margin_min = vecmin(margin_loop)
echo "vcm_0 = $&vcm_0"
echo "vcm_16 = $&vcm_16"
echo "vcm_31 = $&vcm_31"
echo "input_tail_margin_min = $&input_tail_margin_min"
echo "input_tail_margin_max = $&input_tail_margin_max"
echo "loop_tail_margin_min = $&loop_tail_margin_min"

* Output resistance at code 16
alterparam code=16
reset
ac dec 10 100 100meg
let z = mag(v(vcm))
meas ac rout_ohm find z at=1e3
meas ac rout_1mhz_ohm find z at=1e6
meas ac zpeak_ohm max z
.endc
.end
