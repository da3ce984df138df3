* Typed-in extracted core for the twin balance with a capacitor line that has lost its value
.subckt ladder_core inp inn outp outn ib1 vcm vdd vss
Cw0 n1p vss 100f
Cw1 n1n vss
Cw2 n2p vss 100f
.ends ladder_core
