* Typed-in extracted core for the twin balance, with known sums on each side of every node
* n1: p 110 fF, n 109 fF. n2: p 204 fF, n 194 fF. out: p 300 fF, n 324 fF.
.subckt ladder_core inp inn outp outn ib1 vcm vdd vss
Cw0 n1p n1n 500f
Cw1 n1p vss 100f
Cw2 n1p xt1_d1 10f
Cw3 n1n vss 1e-13
Cw4 n1n vdd 5f
Cw5 n2p n1n 4f
Cw6 n2p vss 200f
Cw7 n2n vss 190f
Cw8 n2n
+ vdd 4f
Cw9 n2p n2n 1p  $ between the twins, left out
Cw10 outp vss 300f
Cw11 outn vss 300f
Cw12 outn xt3_nload 24f
X0 n1p n1n cap_cmim w=18u l=18u
X1 outp xt3_nload vdd vdd sg13_lv_pmos w=8u l=16u
R0 n2n n2p 1k
.ends ladder_core
