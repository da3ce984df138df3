* channel_filter start-up after supply ramps of 1 us and 1 ms
* The post checks each record against the intended operating point, not only against its own end.
.include filter_load.spice
.param code=16 ramp=1u
.include trim_bits.spice

* supply and trim register ramp together
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vtrim0 trim0 0 pwl(0 0 {ramp} {vdd*bit0})
Vtrim1 trim1 0 pwl(0 0 {ramp} {vdd*bit1})
Vtrim2 trim2 0 pwl(0 0 {ramp} {vdd*bit2})
Vtrim3 trim3 0 pwl(0 0 {ramp} {vdd*bit3})
Vtrim4 trim4 0 pwl(0 0 {ramp} {vdd*bit4})
Vcode code_at 0 {code}
.option method=gear reltol=1e-4

.control
let ramps = vector(2)
let ramps[0] = 1u
let ramps[1] = 1m
let k = 0
while k < 2
  let ramp_end = ramps[k]
  alterparam ramp = $&ramp_end
  reset
  let stop = ramp_end + 80u
  let step = ramp_end/1000 + 100n
  tran $&step $&stop 0 $&step uic
  let error1 = (v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2 - v(vcm)
  let error2 = (v(xdut.xcore.n2p)+v(xdut.xcore.n2n))/2 - v(vcm)
  let error3 = (v(outp)+v(outn))/2 - v(vcm)
  let supply = -i(vdd)
  let ramp_at = time*0 + ramp_end
  wrdata startup_{$&k}.txt v(vcm) error1 error2 error3 supply ramp_at v(code_at)
  let k = k + 1
end
.endc
.end
