* cmfb_amp: common-mode error amplifier with a PMOS-diode output
* ibias is the gate of the host cell's w=4u l=2u bias diode.

.subckt cmfb_amp sense vcm ctrl ibias vdd vss

* tail
XM1 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ unit copy of the cell's bias diode
XM2 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ two units, 8 uA at code 16

* pair
XM3 nsense sense tail vss sg13_lv_nmos w=4u l=2u ng=1  $ low gain, gm/Id about 14 at 4 uA
XM4 ctrl vcm tail vss sg13_lv_nmos w=4u l=2u ng=1  $ matched to XM3

* diode loads
XM5 nsense nsense vdd vdd sg13_lv_pmos w=5u l=4u ng=1  $ balances XM6
XM6 ctrl ctrl vdd vdd sg13_lv_pmos w=5u l=4u ng=1  $ same size as the cell's control devices

.ends cmfb_amp
