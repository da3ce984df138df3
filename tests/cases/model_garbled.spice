* Typed-in core for the model bench with a capacitor line that has lost its value
.subckt ladder_core inp inn outp outn ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcm vdd vss
Cw0 n1p n1n 2f
Cw1 n1p vss
X0 n1p n1n cap_cmim w=10u l=10u
.ends ladder_core
