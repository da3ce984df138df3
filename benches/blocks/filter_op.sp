* channel_filter operating point at one trim code
.include ../filter_tb.spice

.control
op
let supply_ua = -1e6*i(vdd)
let vcm_v = v(vcm)
print supply_ua vcm_v
.endc
.end
