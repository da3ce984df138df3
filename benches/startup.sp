* channel_filter start-up after supply ramps of 1 us and 1 ms
.include filter_tb.spice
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
  let step = ramp_end/200 + 20n
  tran $&step $&stop uic
  let output_cm = (v(outp)+v(outn))/2
  let supply = -i(vdd)
  let ramp_at = time*0 + ramp_end
  wrdata startup_{$&k}.txt v(vcm) output_cm supply ramp_at
  let k = k + 1
end
.endc
.end
