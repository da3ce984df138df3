gm_cell and gm_input large-signal transfer, outputs held at vcm, through the real bias chain
* Sweep and sines about vcm. amp_cell and amp_input are differential peaks. In the filter at fast_hot,
* -20 C, 1.08 V, code 8 the peaks are 56 mV at node 1, 64 mV at node 2, 59 mV at the output and 100 mV
* at the input.
* Run: python3 -m geoladder.spice benches/blocks/cell_transfer.sp --corner fast_hot --temp -20 --vdd 1.08 --param code=8
.include ../../cells/bias_gen.spice
.include ../../cells/trim_dac.spice
.include ../../cells/vcm_gen.spice
.include ../../cells/cmfb_amp.spice
.include ../../cells/gm_cell.spice
.include ../../cells/gm_input.spice

.param code=8 amp_cell=64m amp_input=100m sine_hz=200k
.include ../trim_bits.spice

Vdd vdd 0 {vdd}
Vtrim0 trim0 0 {vdd*bit0}
Vtrim1 trim1 0 {vdd*bit1}
Vtrim2 trim2 0 {vdd*bit2}
Vtrim3 trim3 0 {vdd*bit3}
Vtrim4 trim4 0 {vdd*bit4}

* bias chain as in channel_filter
Xbias iref vdd 0 bias_gen
Xdac iref trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 trim_dac
Xvcm ib8 vcm vdd 0 vcm_gen
XB3 ib3 ib3 0 0 sg13_lv_nmos w=16u l=2u ng=2
XB4 ib4 ib4 0 0 sg13_lv_nmos w=16u l=2u ng=2
XB5 ib5 ib5 0 0 sg13_lv_nmos w=16u l=2u ng=2
XB6 ib6 ib6 0 0 sg13_lv_nmos w=16u l=2u ng=2
XB7 ib7 ib7 0 0 sg13_lv_nmos w=16u l=2u ng=2

* drives
* The sines start at zero, so the DC sweep of vsweep drives both cells alike.
Ehold hold 0 vcm 0 1
Vsweep sweep 0 dc 0
Vsc dcell sweep dc 0 sin(0 {amp_cell} {sine_hz})
Vsi dinput sweep dc 0 sin(0 {amp_input} {sine_hz})

* loop cell on ib2
Ecp cinp hold dcell 0 0.5
Ecn cinn hold dcell 0 -0.5
Xcell cinp cinn coutp coutn ib2 vcm vdd 0 gm_cell
Vcop coutp hold 0
Vcon coutn hold 0

* input cell on ib1
Eip iinp hold dinput 0 0.5
Ein iinn hold dinput 0 -0.5
Xinput iinp iinn ioutp ioutn ib1 vcm vdd 0 gm_input
Viop ioutp hold 0
Vion ioutn hold 0

.control
set specwindow = none

* operating point of the pairs
op
let vcm_v = v(vcm)
let cell_id_ua = 1e6*@n.xcell.xm1.nsg13_lv_nmos[ids]
let cell_gm_us = 1e6*@n.xcell.xm1.nsg13_lv_nmos[gm]
let cell_gm_over_id = cell_gm_us/cell_id_ua
let cell_veff_mv = 2e3/cell_gm_over_id
let cell_rdeg_kohm = (v(xcell.s1) - v(xcell.tail))/@n.xcell.xm1.nsg13_lv_nmos[ids]/1e3
let cell_t = cell_gm_us*cell_rdeg_kohm/1e3
let cell_vgs_mv = 1e3*(v(cinp) - v(xcell.s1))
let input_id_ua = 1e6*@n.xinput.xm1.nsg13_lv_nmos[ids]
let input_gm_us = 1e6*@n.xinput.xm1.nsg13_lv_nmos[gm]
let input_gm_over_id = input_gm_us/input_id_ua
let input_veff_mv = 2e3/input_gm_over_id
let input_rdeg_kohm = (v(xinput.s1) - v(xinput.tail))/@n.xinput.xm1.nsg13_lv_nmos[ids]/1e3
let input_t = input_gm_us*input_rdeg_kohm/1e3
let input_vgs_mv = 1e3*(v(iinp) - v(xinput.s1))
print vcm_v cell_id_ua cell_gm_us cell_gm_over_id cell_veff_mv cell_rdeg_kohm cell_t cell_vgs_mv
print input_id_ua input_gm_us input_gm_over_id input_veff_mv input_rdeg_kohm input_t input_vgs_mv

* saturation margins with the outputs at vcm, V_DS - V_DS,sat in mV
let cell_tail_mv = 1e3*@n.xcell.xt1.nsg13_lv_nmos[vsat]
let cell_pair_mv = 1e3*@n.xcell.xm1.nsg13_lv_nmos[vsat]
let cell_cascode_mv = 1e3*@n.xcell.xc1.nsg13_lv_nmos[vsat]
let cell_load_mv = 1e3*@n.xcell.xl1.nsg13_lv_pmos[vsat]
let cell_control_mv = 1e3*@n.xcell.xk1.nsg13_lv_pmos[vsat]
let input_tail_mv = 1e3*@n.xinput.xt1.nsg13_lv_nmos[vsat]
let input_pair_mv = 1e3*@n.xinput.xm1.nsg13_lv_nmos[vsat]
let input_load_mv = 1e3*@n.xinput.xl1.nsg13_lv_pmos[vsat]
let input_control_mv = 1e3*@n.xinput.xk1.nsg13_lv_pmos[vsat]
print cell_tail_mv cell_pair_mv cell_cascode_mv cell_load_mv cell_control_mv
print input_tail_mv input_pair_mv input_load_mv input_control_mv

* DC transfer, half the difference of the held output currents
dc vsweep -0.15 0.15 0.002
let cell_iout = (i(vcop) - i(vcon))/2
let input_iout = (i(viop) - i(vion))/2
wrdata cell_transfer.txt cell_iout input_iout

* HD3 of the held output currents over one period after two
* The stop leaves out the period's last point, so that fft gets exactly 256 points and pads nothing.
tran 19.53125n 14.98046875u 10u 10n
linearize i(vcop) i(vcon) i(viop) i(vion)
let cell_iod = i(vcop) - i(vcon)
let input_iod = i(viop) - i(vion)
fft cell_iod input_iod
let cell_hd3_dbc = db(mag(cell_iod[3])/mag(cell_iod[1]))
let input_hd3_dbc = db(mag(input_iod[3])/mag(input_iod[1]))
let cell_hd2_dbc = db(mag(cell_iod[2])/mag(cell_iod[1]))
let input_hd2_dbc = db(mag(input_iod[2])/mag(input_iod[1]))
print cell_hd3_dbc input_hd3_dbc cell_hd2_dbc input_hd2_dbc
.endc
.end
