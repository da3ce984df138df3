* vcm_gen: common-mode reference for the ladder, a replica of the loop cells' input stack
.subckt vcm_gen ib vcm vdd vss

* input diode, one unit of the cells' tails
XN0 ib ib vss vss sg13_lv_nmos w=16u l=2u ng=2

* reference currents
XN1 pr ib vss vss sg13_lv_nmos w=4u l=2u ng=1
XP0 pr pr vdd vdd sg13_lv_pmos w=4u l=4u ng=1
XP1 hi pr vdd vdd sg13_lv_pmos w=16u l=4u ng=4
XP2 vref pr vdd vdd sg13_lv_pmos w=17u l=4u ng=4

* tail level
* zt is the V_GS difference of two l=2u devices 48 times apart in density, so it follows the
* V_DS,sat of the weak-inversion tail units over the corners. Both keep the tail's length, because
* in this kit a different length brings a different threshold at each process corner.
XHI hi hi vss vss sg13_lv_nmos w=8u l=2u ng=2
XF vdd hi zt vss sg13_lv_nmos w=384u l=2u ng=48
XN6 zt ib vss vss sg13_lv_nmos w=32u l=2u ng=4  $ replica and follower, one unit each

* loop cell replica
* Two fingers of the loop pair at the pair's density, above four times the loop Rdeg.
XR vref vref rv vss sg13_lv_nmos w=4u l=4u ng=2
XRV rv zt vss rppd w=1u l=19u

* buffer amplifier
XN2 tail ib vss vss sg13_lv_nmos w=4u l=2u ng=1
XN3 o1 vref tail vss sg13_lv_nmos w=4u l=1u ng=1
XN4 o2 vcm tail vss sg13_lv_nmos w=4u l=1u ng=1
XP3 o2 o2 vdd vdd sg13_lv_pmos w=8u l=4u ng=1
XP4 o1 o2 vdd vdd sg13_lv_pmos w=8u l=4u ng=1

* output stage
XP5 vcm o1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XN5 vcm ib vss vss sg13_lv_nmos w=8u l=2u ng=1
XCC vcm o1 cap_cmim w=36u l=36u  $ Miller capacitor, about 2 pF

.ends vcm_gen
