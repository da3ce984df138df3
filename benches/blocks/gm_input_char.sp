gm_input characterisation: Gm, gain, common mode, HD3, headroom, noise
* x1 is open with its own sense network and 1 pF per side (gain, common mode, headroom, supply, noise).
* x2 has both outputs held at vcm by 0 V sources, so the difference of their currents is Gm times vid (Gm, HD3).
* vcm is servoed until the tail units of a gm_cell (x0) sit at V_DS,sat + tail_margin, which is the rule vcm_gen follows.

.include ../../cells/gm_cell.spice
.include ../../cells/gm_input.spice
.include ../../cells/cmfb_amp.spice

.param tail_margin=30m ib=4u amp=100m

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
ib1 0 ibias1 {ib}
ib2 0 ibias2 {ib}
vvcm vcm 0 0.6
vmargin margin 0 {tail_margin}

* vcm reference
vdd0 vdd0 0 {vdd}
ib0 0 ibias0 {ib}
x0 vcm vcm o0p o0n ibias0 vcm vdd0 0 gm_cell
c0p o0p 0 1p
c0n o0n 0 1p

* differential drive, vid = v(vd)
vd vd 0 dc 0 ac 1 sin(0 {amp} 200k)
ep inp vcm vd 0 0.5
en inn vcm vd 0 -0.5

x1 inp inn o1p o1n ibias1 vcm vdd1 0 gm_input
c1p o1p 0 1p
c1n o1n 0 1p

x2 inp inn o2p o2n ibias2 vcm vdd2 0 gm_input
vhp o2p vcm 0
vhn o2n vcm 0

.control
set specwindow = none

* vcm servo
let vcm_set = 0.6
let step = 0
while step < 5
  alter vvcm dc = vcm_set
  op
  let vcm_set = vcm_set + v(margin) - @n.x0.xt1.nsg13_lv_nmos[vsat]
  let step = step + 1
end
alter vvcm dc = vcm_set
op
let vcm_v = v(vcm)
let vout_cm_error_mv = 1000*((v(o1p) + v(o1n))/2 - v(vcm))
let supply_ua = -1e6*i(vdd1)
let total_ua = supply_ua + 1e6*@ib1[dc]

* saturation margins, V_DS - V_DS,sat of every device, by group
let sat = vector(11)
let sat[0] = @n.x1.xt1.nsg13_lv_nmos[vsat]
let sat[1] = @n.x1.xt2.nsg13_lv_nmos[vsat]
let sat[2] = @n.x1.xt3.nsg13_lv_nmos[vsat]
let sat[3] = @n.x1.xt4.nsg13_lv_nmos[vsat]
let sat[4] = @n.x1.xt5.nsg13_lv_nmos[vsat]
let sat[5] = @n.x1.xt6.nsg13_lv_nmos[vsat]
let sat[6] = @n.x1.xt7.nsg13_lv_nmos[vsat]
let sat[7] = @n.x1.xt8.nsg13_lv_nmos[vsat]
let sat[8] = @n.x1.xt9.nsg13_lv_nmos[vsat]
let sat[9] = @n.x1.xt10.nsg13_lv_nmos[vsat]
let sat[10] = @n.x1.xt11.nsg13_lv_nmos[vsat]
let sat_tail_mv = 1000*vecmin(sat)
let sat = vector(2)
let sat[0] = @n.x1.xm1.nsg13_lv_nmos[vsat]
let sat[1] = @n.x1.xm2.nsg13_lv_nmos[vsat]
let sat_pair_mv = 1000*vecmin(sat)
let sat = vector(2)
let sat[0] = @n.x1.xl1.nsg13_lv_pmos[vsat]
let sat[1] = @n.x1.xl2.nsg13_lv_pmos[vsat]
let sat_load_mv = 1000*vecmin(sat)
let sat = vector(2)
let sat[0] = @n.x1.xk1.nsg13_lv_pmos[vsat]
let sat[1] = @n.x1.xk2.nsg13_lv_pmos[vsat]
let sat_control_mv = 1000*vecmin(sat)
let sat = vector(5)
let sat[0] = @n.x1.xa.xm1.nsg13_lv_nmos[vsat]
let sat[1] = @n.x1.xa.xm3.nsg13_lv_nmos[vsat]
let sat[2] = @n.x1.xa.xm4.nsg13_lv_nmos[vsat]
let sat[3] = @n.x1.xa.xm5.nsg13_lv_pmos[vsat]
let sat[4] = @n.x1.xa.xm6.nsg13_lv_pmos[vsat]
let sat_cmfb_mv = 1000*vecmin(sat)
let sat = vector(4)
let sat[0] = @n.x1.xr0.nsg13_lv_nmos[vsat]
let sat[1] = @n.x1.xq.nsg13_lv_nmos[vsat]
let sat[2] = @n.x1.xp0.nsg13_lv_pmos[vsat]
let sat[3] = @n.x1.xsl.nsg13_lv_nmos[vsat]
let sat_bias_mv = 1000*vecmin(sat)
let groups = vector(6)
let groups[0] = sat_tail_mv
let groups[1] = sat_pair_mv
let groups[2] = sat_load_mv
let groups[3] = sat_control_mv
let groups[4] = sat_cmfb_mv
let groups[5] = sat_bias_mv
let sat_min_mv = vecmin(groups)
let pair_gm_over_id = @n.x1.xm1.nsg13_lv_nmos[gm]/@n.x1.xm1.nsg13_lv_nmos[ids]
let pair_id_ua = 1e6*@n.x1.xm1.nsg13_lv_nmos[ids]
print vcm_v vout_cm_error_mv supply_ua total_ua pair_id_ua pair_gm_over_id
print sat_tail_mv sat_pair_mv sat_load_mv sat_control_mv sat_cmfb_mv sat_bias_mv sat_min_mv

* Gm and open-circuit gain at 10 Hz
ac lin 1 10 10
let gm_us = 1e6*mag(i(vhp) - i(vhn))
let gain = mag(v(o1p) - v(o1n))
let rout_mohm = gain/gm_us
print gm_us gain rout_mohm

* HD3 from one coherent period of the held-output current
tran 39.0625n 14.9609375u 10u 10n
linearize i(vhp) i(vhn)
let iod = i(vhp) - i(vhn)
fft iod
let hd3_dbc = db(mag(iod[3])/mag(iod[1]))
let hd2_dbc = db(mag(iod[2])/mag(iod[1]))
print hd3_dbc hd2_dbc

* input-referred noise, referred to vid
noise v(o1p,o1n) vd dec 10 1k 1meg 1
setplot previous
let noise_1k_nv = 1e9*inoise_spectrum[0]
let noise_10k_nv = 1e9*inoise_spectrum[10]
let noise_100k_nv = 1e9*inoise_spectrum[20]
let noise_1m_nv = 1e9*inoise_spectrum[30]
print noise_1k_nv noise_10k_nv noise_100k_nv noise_1m_nv
setplot next
let noise_uvrms = 1e6*inoise_total
print noise_uvrms
.endc

.end
