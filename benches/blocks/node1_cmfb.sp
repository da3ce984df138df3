node 1 common-mode loops: gm_input, the T1 termination and G12, all three opened at once
* Each cell joins its CMFB output (ctrl) to the control gates (ctrlg) through a 200 Ohm rppd link.
* Here that link is cancelled at AC by -R in series with 1 F, and ctrlg is driven from vinj through 1 F.
* So the loops stay closed at DC and are open above a few mHz. The return ratio of cell k is -v(ctrl_k)/v(vinj).

.include ../../cells/gm_cell.spice
.include ../../cells/gm_input.spice
.include ../../cells/cmfb_amp.spice

.param tail_margin=30m ib=4u

vdd vdd 0 {vdd}
vvcm vcm 0 0.6
vmargin margin 0 {tail_margin}
iin 0 ibias_in {ib}
it1 0 ibias_t1 {ib}
i12 0 ibias_12 {ib}

* node 1: gm_input, T1 reading its own node with inverted sign, G12 with node 2 held at vcm
xin vcm vcm n1p n1n ibias_in vcm vdd 0 gm_input
xt1 n1n n1p n1p n1n ibias_t1 vcm vdd 0 gm_cell
x12 vcm vcm n1p n1n ibias_12 vcm vdd 0 gm_cell

* node capacitance: C1 floating, 2 pF MIM per side, wiring estimate
xc1 n1p n1n cap_cmim w=110u l=110u
xgp n1p 0 cap_cmim w=35u l=35u
xgn n1n 0 cap_cmim w=35u l=35u
cwp n1p 0 100f
cwn n1n 0 100f

* reference copy of the link resistor, for its small-signal value
vref rref 0 1m
xrref rref 0 0 rppd w=1u l=0.5u

* loop openings
vinj inj 0 dc 0 ac 1
rnin xin.ctrl kin -200
cbin kin xin.ctrlg 1
cjin inj xin.ctrlg 1
rnt1 xt1.ctrl kt1 -200
cbt1 kt1 xt1.ctrlg 1
cjt1 inj xt1.ctrlg 1
rn12 x12.ctrl k12 -200
cb12 k12 x12.ctrlg 1
cj12 inj x12.ctrlg 1

.control
* vcm servo on the T1 tail
let vcm_set = 0.6
let step = 0
while step < 5
  alter vvcm dc = vcm_set
  op
  let vcm_set = vcm_set + v(margin) - @n.xt1.xt1.nsg13_lv_nmos[vsat]
  let step = step + 1
end
alter vvcm dc = vcm_set
op
let vcm_v = v(vcm)
let node1_cm_error_mv = 1000*((v(n1p) + v(n1n))/2 - v(vcm))
let rlink = 1m/(-i(vref))
print vcm_v node1_cm_error_mv rlink
alter rnin = -rlink
alter rnt1 = -rlink
alter rn12 = -rlink

ac dec 40 1k 1g
let t_in = -v(xin.ctrl)
let t_t1 = -v(xt1.ctrl)
let t_12 = -v(x12.ctrl)
let m_in = mag(t_in)
let m_t1 = mag(t_t1)
let m_12 = mag(t_12)
let p_in = 180/pi*cph(t_in)
let p_t1 = 180/pi*cph(t_t1)
let p_12 = 180/pi*cph(t_12)
let dc_gain_in = m_in[0]
let dc_gain_t1 = m_t1[0]
let dc_gain_12 = m_12[0]
meas ac ugf_in_hz when m_in=1 fall=1
meas ac ugf_t1_hz when m_t1=1 fall=1
meas ac ugf_12_hz when m_12=1 fall=1
meas ac phase_in find p_in at=ugf_in_hz
meas ac phase_t1 find p_t1 at=ugf_t1_hz
meas ac phase_12 find p_12 at=ugf_12_hz
let pm = vector(3)
let pm[0] = 180 + phase_in
let pm[1] = 180 + phase_t1
let pm[2] = 180 + phase_12
let phase_margin_deg = vecmin(pm)
let ugf = vector(3)
let ugf[0] = ugf_in_hz
let ugf[1] = ugf_t1_hz
let ugf[2] = ugf_12_hz
let unity_gain_mhz = vecmax(ugf)/1e6
let pm_in = pm[0]
let pm_t1 = pm[1]
let pm_12 = pm[2]
print dc_gain_in dc_gain_t1 dc_gain_12 pm_in pm_t1 pm_12
print phase_margin_deg unity_gain_mhz
.endc

.end
