* channel_filter released from node 2 held low
* The operating point is solved with both sides of node 2 held at 0.2 V, the latched state once met in
* the dac sweep, and the transient starts from it with the hold let go. The post judges the record
* against the intended operating point, as in the start-up bench.
.include filter_tb.spice
.ic v(xdut.xcore.n2p)=0.2 v(xdut.xcore.n2n)=0.2
Vcode code_at 0 {code}

.control
save v(vcm) v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(xdut.xcore.n2p) v(xdut.xcore.n2n) v(outp) v(outn) i(vdd) v(code_at)
tran 20n 60u 0 50n
let error1 = (v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2 - v(vcm)
let error2 = (v(xdut.xcore.n2p)+v(xdut.xcore.n2n))/2 - v(vcm)
let error3 = (v(outp)+v(outn))/2 - v(vcm)
let supply = -i(vdd)
let release_at = time*0
let node2_start_v = (v(xdut.xcore.n2p)[0]+v(xdut.xcore.n2n)[0])/2
print node2_start_v
wrdata latch_0.txt v(vcm) error1 error2 error3 supply release_at v(code_at)
.endc
.end
