* cmfb_amp: common-mode error amplifier with a PMOS-diode output
* ibias is the gate of the host cell's w=16u l=2u bias diode.

.subckt cmfb_amp sense vcm ctrl ibias vdd vss

* tail, one unit
XM1 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2

* pair
* The width is a compromise. At full current into XM4 the tail must stay out of triode, or the
* control devices lose their range and the ladder can latch with one node low. The sense resistors
* see the gate area as a pole, so it stays small.
XM3 nsense sense tail vss sg13_lv_nmos w=2u l=2u ng=1
XM4 ctrl vcm tail vss sg13_lv_nmos w=2u l=2u ng=1

* diode loads
* XM6 is half of a loop cell's control device, so ctrl sits at the control devices' gate voltage.
XM5 nsense nsense vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XM6 ctrl ctrl vdd vdd sg13_lv_pmos w=16u l=4u ng=2

.ends cmfb_amp
