* cmfb_amp: common-mode error amplifier with a PMOS-diode output
* ibias is the gate of the host cell's w=4u l=2u bias diode.

.subckt cmfb_amp sense vcm ctrl ibias vdd vss

* tail
XM1 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ one unit, 4 uA at code 16

* pair at the cell's pair density, so the tail tracks the cell's tail through vcm
XM3 nsense sense tail vss sg13_lv_nmos w=0.75u l=2u ng=1  $ pair density at half the length, the higher Vth keeps XM4 saturated at 1.08 V
XM4 ctrl vcm tail vss sg13_lv_nmos w=0.75u l=2u ng=1  $ matched to XM3

* diode loads
XM5 nsense nsense vdd vdd sg13_lv_pmos w=16u l=4u ng=2  $ balances XM6
XM6 ctrl ctrl vdd vdd sg13_lv_pmos w=16u l=4u ng=2  $ half of a control device, low density so ctrl sits high enough for XM4 at 1.08 V hot

.ends cmfb_amp
