* channel_filter common-mode loop gain at each ladder node
* The loop gain comes from Blackman's formula: a common-mode current is injected into the node, once
* with every CMFB loop of that node's cells active and once with their ctrl nodes held by 1 F, and
* T = Zopen/Zclosed - 1. No wire is cut. The holds name the ctrl nets as the extracted, flat core
* does (xgin_ctrl for xgin.ctrl), so this deck runs on the extracted core only. The injection and
* holds change by alter, so every analysis starts from the first operating point. KLU solves the
* extracted core about a quarter faster.
.include filter_tb.spice
.option klu

* common-mode injection
Ij1p 0 xdut.xcore.n1p dc 0 ac 0
Ij1n 0 xdut.xcore.n1n dc 0 ac 0
Ij2p 0 xdut.xcore.n2p dc 0 ac 0
Ij2n 0 xdut.xcore.n2n dc 0 ac 0
Ij3p 0 outp dc 0 ac 0
Ij3n 0 outn dc 0 ac 0

* loop holds: node 1 is fed by gin, t1 and g12, node 2 by g21 and g23, node 3 by g32 and t3
Ch1a xdut.xcore.xgin_ctrl vdd 1e-18
Ch1b xdut.xcore.xt1_ctrl vdd 1e-18
Ch1c xdut.xcore.xg12_ctrl vdd 1e-18
Ch2a xdut.xcore.xg21_ctrl vdd 1e-18
Ch2b xdut.xcore.xg23_ctrl vdd 1e-18
Ch3a xdut.xcore.xg32_ctrl vdd 1e-18
Ch3b xdut.xcore.xt3_ctrl vdd 1e-18

.control
op
* node 1
alter @ij1p[acmag] = 1
alter @ij1n[acmag] = 1
ac dec 40 10k 1g
let closed = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n))/2
set closed_plot = $curplot
alter ch1a 1
alter ch1b 1
alter ch1c 1
ac dec 40 10k 1g
let loop1 = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n))/2/{$closed_plot}.closed - 1
let loop1_db = db(loop1)
let loop1_deg = 180/pi*cph(loop1)
meas ac unity1_hz when loop1_db=0 fall=1
meas ac loop1_unity_deg find loop1_deg at=unity1_hz
let phase_margin_deg = 180 + loop1_unity_deg
let dc_loop1_db = loop1_db[0]
print dc_loop1_db phase_margin_deg
alter @ij1p[acmag] = 0
alter @ij1n[acmag] = 0
alter ch1a 1e-18
alter ch1b 1e-18
alter ch1c 1e-18

* node 2
alter @ij2p[acmag] = 1
alter @ij2n[acmag] = 1
ac dec 40 10k 1g
let closed = (v(xdut.xcore.n2p) + v(xdut.xcore.n2n))/2
set closed_plot = $curplot
alter ch2a 1
alter ch2b 1
ac dec 40 10k 1g
let loop2 = (v(xdut.xcore.n2p) + v(xdut.xcore.n2n))/2/{$closed_plot}.closed - 1
let loop2_db = db(loop2)
let loop2_deg = 180/pi*cph(loop2)
meas ac unity2_hz when loop2_db=0 fall=1
meas ac loop2_unity_deg find loop2_deg at=unity2_hz
let phase_margin_deg = 180 + loop2_unity_deg
let dc_loop2_db = loop2_db[0]
print dc_loop2_db phase_margin_deg
alter @ij2p[acmag] = 0
alter @ij2n[acmag] = 0
alter ch2a 1e-18
alter ch2b 1e-18

* node 3
alter @ij3p[acmag] = 1
alter @ij3n[acmag] = 1
ac dec 40 10k 1g
let closed = (v(outp) + v(outn))/2
set closed_plot = $curplot
alter ch3a 1
alter ch3b 1
ac dec 40 10k 1g
let loop3 = (v(outp) + v(outn))/2/{$closed_plot}.closed - 1
let loop3_db = db(loop3)
let loop3_deg = 180/pi*cph(loop3)
meas ac unity3_hz when loop3_db=0 fall=1
meas ac loop3_unity_deg find loop3_deg at=unity3_hz
let phase_margin_deg = 180 + loop3_unity_deg
let dc_loop3_db = loop3_db[0]
print dc_loop3_db phase_margin_deg
alter @ij3p[acmag] = 0
alter @ij3n[acmag] = 0
alter ch3a 1e-18
alter ch3b 1e-18
.endc
.end
