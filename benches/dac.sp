* channel_filter cutoff at each of the 32 trim codes
* The sweep stops at 3 MHz, far above the highest cutoff, because only the cutoff is read here.
.include filter_tb.spice

.control
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac dec 40 10k 3meg
  let gain_db = db(v(outp)-v(outn))
  wrdata dac{$&k}.txt gain_db
  let k = k + 1
end
.endc
.end
