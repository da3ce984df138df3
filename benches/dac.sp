* channel_filter cutoff at each of the 32 trim codes
* The trim pins are set by alter, which keeps the parsed circuit, and KLU solves the large extracted
* core faster; neither changes a cutoff by more than a few ppm. The sweep stops at 3 MHz, far above
* the highest cutoff, because only the cutoff is read here. The plain Newton attempt has failed on
* every operating point of the whole filter, and dynamic gmin stepping then starts again from zero,
* so noopiter skips that attempt.
.include filter_tb.spice
.option klu noopiter

.control
* Every AC plot of the extracted core holds all its nodes, about 110 MB a code, unless the saves are cut.
save v(outp) v(outn)
let supply = @vdd[dc]
let k = 0
while k < 32
  let level0 = supply*(floor(k/1)-2*floor(k/2))
  let level1 = supply*(floor(k/2)-2*floor(k/4))
  let level2 = supply*(floor(k/4)-2*floor(k/8))
  let level3 = supply*(floor(k/8)-2*floor(k/16))
  let level4 = supply*(floor(k/16)-2*floor(k/32))
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  ac dec 40 10k 3meg
  let gain_db = db(v(outp)-v(outn))
  wrdata dac{$&k}.txt gain_db
  let k = k + 1
end
.endc
.end
