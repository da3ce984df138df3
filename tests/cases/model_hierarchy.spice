* Typed-in schematic core for the model bench: an array subcircuit and a cell with its own MIM
.subckt pair p n vss
XA p n cap_cmim w=10u l=10u
XG p vss cap_cmim w=10u l=10u
.ends pair

.subckt sense_cell inp inn outp outn vss
XF1 outp sense cap_cmim w=16u l=16u
.ends sense_cell

.subckt ladder_core inp inn outp outn vss
Xc1 n1p n1n vss pair
Xt1 n1n n1p n1p n1n vss sense_cell
.ends ladder_core
