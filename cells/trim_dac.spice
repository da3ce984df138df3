* Trim DAC with output feedback and the bias mirror bank
.subckt trim_dac iref trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss

* Law and ratios
* Every output but ib1 is Ibase (1 + u k) / (1 - v k). PMOS units are 1u/4u fingers (w follows ng).
* With NR, NB, NXG, NS, NG, NO the fingers of XPR, XPB, XPXG, XPS, XPG, XPO:
*   v = NG / (32 NS) = 9 / 640 = 0.01406
*   u + v = NO NXG / (32 NS NB) = 20 * 14 / (32 * 20 * 11) = 0.03977, so u = 0.02571
* and Ibase = Iref NB / NR = Iref 11 / 16.

* Reference input
XPR iref iref vdd vdd sg13_lv_pmos w=16u l=4u ng=16  $ 16 units, 0.2 uA each
XPXG vc iref vdd vdd sg13_lv_pmos w=14u l=4u ng=14  $ Ix + gamma Ibase, 14 units
XPG vc sum vdd vdd sg13_lv_pmos w=9u l=4u ng=9  $ gamma times the DAC share, 9 units

* DAC input stack
* XNDC sits on XND so that vc is one switch Vgs above the unit gate. Driven to vc, every
* switch then holds its unit at exactly the Vds of XND, which the NMOS units need because
* their current rises about 10 % for 0.3 V of extra drain voltage.
XND dg dg vss vss sg13_lv_nmos w=128u l=24u ng=32  $ 32 units of 4u/24u, sigma(dI/I) below 1 % per unit
XNDC vc vc dg vss sg13_lv_nmos w=64u l=1u ng=32  $ 32 cascode units of 2u/1u

* DAC units
XNC0 c0 dg vss vss sg13_lv_nmos w=4u l=24u ng=1  $ 1 unit of 4u/24u
XNC1 c1 dg vss vss sg13_lv_nmos w=8u l=24u ng=2  $ 2 units of 4u/24u
XNC2 c2 dg vss vss sg13_lv_nmos w=16u l=24u ng=4  $ 4 units of 4u/24u
XNC3 c3 dg vss vss sg13_lv_nmos w=32u l=24u ng=8  $ 8 units of 4u/24u
XNC4 c4 dg vss vss sg13_lv_nmos w=64u l=24u ng=16  $ 16 units of 4u/24u

* Steering
XNS0 c0 on0 sum vss sg13_lv_nmos w=2u l=1u ng=1  $ 1 cascode unit, as XNDC
XNDUMP0 vdd trimb0 c0 vss sg13_lv_nmos w=1u l=0.5u ng=1  $ dump to vdd
XNS1 c1 on1 sum vss sg13_lv_nmos w=4u l=1u ng=2  $ 2 cascode units, as XNDC
XNDUMP1 vdd trimb1 c1 vss sg13_lv_nmos w=1u l=0.5u ng=1  $ dump to vdd
XNS2 c2 on2 sum vss sg13_lv_nmos w=8u l=1u ng=4  $ 4 cascode units, as XNDC
XNDUMP2 vdd trimb2 c2 vss sg13_lv_nmos w=1u l=0.5u ng=1  $ dump to vdd
XNS3 c3 on3 sum vss sg13_lv_nmos w=16u l=1u ng=8  $ 8 cascode units, as XNDC
XNDUMP3 vdd trimb3 c3 vss sg13_lv_nmos w=1u l=0.5u ng=1  $ dump to vdd
XNS4 c4 on4 sum vss sg13_lv_nmos w=32u l=1u ng=16  $ 16 cascode units, as XNDC
XNDUMP4 vdd trimb4 c4 vss sg13_lv_nmos w=1u l=0.5u ng=1  $ dump to vdd

* Bit levels
* The switch gates swing between vss and vc, so the on switch works as a cascode.
XIN0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter
XIP0 trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum inverter
XJN0 on0 trimb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter on vc
XJP0 on0 trimb0 vc vc sg13_lv_pmos w=1u l=0.13u ng=1  $ own well at vc
XIN1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter
XIP1 trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum inverter
XJN1 on1 trimb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter on vc
XJP1 on1 trimb1 vc vc sg13_lv_pmos w=1u l=0.13u ng=1  $ own well at vc
XIN2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter
XIP2 trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum inverter
XJN2 on2 trimb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter on vc
XJP2 on2 trimb2 vc vc sg13_lv_pmos w=1u l=0.13u ng=1  $ own well at vc
XIN3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter
XIP3 trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum inverter
XJN3 on3 trimb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter on vc
XJP3 on3 trimb3 vc vc sg13_lv_pmos w=1u l=0.13u ng=1  $ own well at vc
XIN4 trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter
XIP4 trimb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum inverter
XJN4 on4 trimb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter on vc
XJP4 on4 trimb4 vc vc sg13_lv_pmos w=1u l=0.13u ng=1  $ own well at vc

* DAC share
XPS sum sum vdd vdd sg13_lv_pmos w=20u l=4u ng=20  $ 20 units take the steered current

* Outputs
* gm_input's output takes less of Ibase and more of the DAC share, and at code 31 about the same
* current as the others (1.5% less).
* Its Gm follows the code less than the loop cells' because of its larger T, so with the plain law
* the passband gain fell 2.3 dB from code 0 to 31, and a fast part, trimmed low, had the most gain
* and the most distortion.
XPB1 ib1 iref vdd vdd sg13_lv_pmos w=8u l=4u ng=8  $ 8 units of Ibase
XPO1 ib1 sum vdd vdd sg13_lv_pmos w=22u l=4u ng=22  $ 22 units of the DAC share
XPB2 ib2 iref vdd vdd sg13_lv_pmos w=11u l=4u ng=11  $ Ibase, 11 units
XPO2 ib2 sum vdd vdd sg13_lv_pmos w=20u l=4u ng=20  $ DAC share, 20 units as XPS
XPB3 ib3 iref vdd vdd sg13_lv_pmos w=11u l=4u ng=11  $ Ibase, 11 units
XPO3 ib3 sum vdd vdd sg13_lv_pmos w=20u l=4u ng=20  $ DAC share, 20 units as XPS
XPB4 ib4 iref vdd vdd sg13_lv_pmos w=11u l=4u ng=11  $ Ibase, 11 units
XPO4 ib4 sum vdd vdd sg13_lv_pmos w=20u l=4u ng=20  $ DAC share, 20 units as XPS
XPB5 ib5 iref vdd vdd sg13_lv_pmos w=11u l=4u ng=11  $ Ibase, 11 units
XPO5 ib5 sum vdd vdd sg13_lv_pmos w=20u l=4u ng=20  $ DAC share, 20 units as XPS
XPB6 ib6 iref vdd vdd sg13_lv_pmos w=11u l=4u ng=11  $ Ibase, 11 units
XPO6 ib6 sum vdd vdd sg13_lv_pmos w=20u l=4u ng=20  $ DAC share, 20 units as XPS
XPB7 ib7 iref vdd vdd sg13_lv_pmos w=11u l=4u ng=11  $ Ibase, 11 units
XPO7 ib7 sum vdd vdd sg13_lv_pmos w=20u l=4u ng=20  $ DAC share, 20 units as XPS
XPB8 ib8 iref vdd vdd sg13_lv_pmos w=11u l=4u ng=11  $ Ibase, 11 units
XPO8 ib8 sum vdd vdd sg13_lv_pmos w=20u l=4u ng=20  $ DAC share, 20 units as XPS

.ends trim_dac
