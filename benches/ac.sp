* channel_filter AC response at one trim code
.include filter_tb.spice

.control
op
let vcm_v = v(vcm)
let cm_error_node1_mv = 1e3*((v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2 - v(vcm))
let cm_error_node2_mv = 1e3*((v(xdut.xcore.n2p)+v(xdut.xcore.n2n))/2 - v(vcm))
let cm_error_node3_mv = 1e3*((v(outp)+v(outn))/2 - v(vcm))
let supply_ua = -1e6*i(vdd)
print vcm_v cm_error_node1_mv cm_error_node2_mv cm_error_node3_mv supply_ua

ac dec 40 1k 10meg
let gain_db = db(v(outp)-v(outn))
wrdata ac.txt gain_db
.endc
.end
