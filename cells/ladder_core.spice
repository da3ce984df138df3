* ladder_core: the gm-C simulation of the doubly terminated third-order ladder
.include gm_input.spice
.include gm_cell.spice
.include cmfb_amp.spice
.include cap_c1.spice
.include cap_c2.spice

.subckt ladder_core inp inn outp outn ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcm vdd vss

* node 1: input, termination T1 and feedback from node 2
Xgin inp inn n1p n1n ib1 vcm vdd vss gm_input
Xt1 n1n n1p n1p n1n ib2 vcm vdd vss gm_cell
Xg12 n2n n2p n1p n1n ib3 vcm vdd vss gm_cell
Xc1 n1p n1n vss cap_c1

* node 2: the simulated inductor
Xg21 n1p n1n n2p n2n ib4 vcm vdd vss gm_cell
Xg23 outn outp n2p n2n ib5 vcm vdd vss gm_cell
Xc2 n2p n2n vss cap_c2

* node 3: output and termination T3
Xg32 n2p n2n outp outn ib6 vcm vdd vss gm_cell
Xt3 outn outp outp outn ib7 vcm vdd vss gm_cell
Xc3 outp outn vss cap_c1

.ends ladder_core
