* Common-mode reference for the ladder
.subckt vcm_gen ib vcm vdd vss

* Input diode
XN0 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1  $ the cells' bias diode, 4 uA at code 16

* Reference currents
XN1 pr ib vss vss sg13_lv_nmos w=1u l=2u ng=1  $ quarter of XN0, 1 uA
XP0 pr pr vdd vdd sg13_lv_pmos w=4u l=4u ng=1  $ PMOS diode at 1 uA, low density for 1.08 V
XP1 hi pr vdd vdd sg13_lv_pmos w=4u l=4u ng=1  $ as XP0
XP2 vref pr vdd vdd sg13_lv_pmos w=4u l=4u ng=1  $ as XP0, feeds the replica

* Tail level
* zt sits a dense diode's Vgs minus a follower's Vgs above vss. It follows the tail's V_DS,sat
* over the codes, but not fully over the corners: the margin left above V_DS,sat is about
* 45 mV at slow_cold, 100 mV at typical and 160 mV at fast_hot.
XHI hi hi vss vss sg13_lv_nmos w=0.5u l=8u ng=1  $ dense diode, 16 times the tail density
XF vdd hi zt vss sg13_lv_nmos w=2u l=2u ng=1  $ half the tail density, sets the 50 mV margin
XN6 zt ib vss vss sg13_lv_nmos w=2u l=2u ng=1  $ 2 uA sink for the follower and the replica

* Pair replica
* One pair device at the cells' density above the input cell's degeneration drop
* (about 21 uA through 2.9 kOhm), scaled to 1 uA.
XR vref vref rv vss sg13_lv_nmos w=1u l=1u ng=1  $ pair density, 1 uA per square
XRV1 rv rv1 vss rppd w=0.5u l=20u  $ 61 kOhm for the 61 mV drop at 1 uA
XRV2 rv1 rv2 vss rppd w=0.5u l=20u  $ drop replica
XRV3 rv2 rv3 vss rppd w=0.5u l=20u  $ drop replica
XRV4 rv3 rv4 vss rppd w=0.5u l=20u  $ drop replica
XRV5 rv4 rv5 vss rppd w=0.5u l=20u  $ drop replica
XRV6 rv5 zt vss rppd w=0.5u l=20u  $ drop replica

* Buffer amplifier
XN2 tail ib vss vss sg13_lv_nmos w=1u l=2u ng=1  $ 1 uA tail
XN3 o1 vref tail vss sg13_lv_nmos w=4u l=1u ng=1  $ weak inversion pair for gain
XN4 o2 vcm tail vss sg13_lv_nmos w=4u l=1u ng=1  $ as XN3
XP3 o2 o2 vdd vdd sg13_lv_pmos w=8u l=4u ng=1  $ mirror load, low V_SG keeps the pair saturated at vcm 0.82 V and 1.08 V
XP4 o1 o2 vdd vdd sg13_lv_pmos w=8u l=4u ng=1  $ as XP3

* Output stage
XP5 vcm o1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2  $ common source, about 2 uA
XN5 vcm ib vss vss sg13_lv_nmos w=2u l=2u ng=1  $ 2 uA sink
XCC vcm o1 cap_cmim w=36u l=36u  $ Miller capacitor, about 2 pF

.ends vcm_gen
