* Typed-in core for the model bench's capacitance reading, with a known matrix among the ladder nodes
* MIM sizes: 10u x 10u and 10u x 20u belong to the arrays, 16u x 16u to a cell's sense network.
.subckt ladder_core inp inn outp outn ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcm vdd vss

* wiring
Cw0 n1p n1n 2f
Cw1 n1p vss 1.5e-15
Cw2 n1n xt1_d1 0.5f
Cw3 n2p outp 3f
Cw4 n2n
+ vdd 4f
Cw5 ib1 inp 7f

* capacitor arrays
X0 n1p n1n cap_cmim w=10u l=10u
X1 n2p vss cap_cmim l=20u w=10u
X4 outn outp cap_cmim w=10e-6 l=10e-6
X3 vss vss cap_cmim w=10u l=10u

* a cell's own MIM, left to the cell
X2 outp xt3_sense cap_cmim w=16u l=16u

* devices that carry no capacitance here
XM1 n1p xt1_ncas outn vss sg13_lv_nmos w=8u l=1u  $ cascode finger
R1 n2n n2p 1k
.ends ladder_core
