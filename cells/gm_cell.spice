* gm_cell: degenerated NMOS transconductor for the ladder loops
* ibias takes the trim current into a w=16u l=2u diode, the unit of every tail. vcm drives gates only.

.subckt gm_cell inp inn outp outn ibias vcm vdd vss

* bias diode and tail
* The units run in weak inversion for the lowest V_DS,sat, and their noise is common mode.
XMB ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT1 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT2 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT3 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT4 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT5 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT6 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT7 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT8 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT9 tail ibias vss vss sg13_lv_nmos w=8u l=2u ng=1  $ half unit, the units run low at the tail V_DS

* load reference
* One tail unit through two pair fingers and four times Rdeg, so XR0 sits at the tail V_DS.
XR0 r0 ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XRQ q0 r0 vss rppd w=1u l=19u
XQ x vcm q0 vss sg13_lv_nmos w=4u l=4u ng=2
XP0 x nload vdd vdd sg13_lv_pmos w=128u l=16u ng=16  $ load density, one unit plus the shift current
XRL x nload vss rhigh w=0.5u l=10u  $ about 30 kOhm, a near-diode: a larger shift lets x collapse and starve the loads
XSL nload ibias vss vss sg13_lv_nmos w=2u l=8u ng=1

* cascode bias, referred to the tail node so it follows the input common mode
* XMD sets the split of the pair's V_GS between pair and cascode. At -20 C the pair swings below
* V_DS,sat at the signal peaks, and every millivolt given to it there is taken from the cascode at
* fast, 85 C, code 31, where the cell gain is least.
XR2 nw ibias vss vss sg13_lv_nmos w=2u l=8u ng=1
XP2 nw nw vdd vdd sg13_lv_pmos w=4u l=8u ng=2
XP1 ncas nw vdd vdd sg13_lv_pmos w=6u l=8u ng=3  $ 1.5 times XR2's current into XMD
XMD ncas ncas tail vss sg13_lv_nmos w=0.82u l=40u ng=1

* input pair
* Narrow fingers raise the threshold, which the cascode stack needs on fast silicon.
XM1 d1 inp s1 vss sg13_lv_nmos w=16u l=4u ng=8
XM2 d2 inn s2 vss sg13_lv_nmos w=16u l=4u ng=8

* degeneration, rsil for the TC of the rppd heads
XRA1 s1 a1 vss rsil w=1u l=10u
XRA2 a1 a2 vss rppd w=1u l=0.5u
XRA3 a2 a3 vss rppd w=1u l=0.5u
XRA4 a3 a4 vss rppd w=1u l=0.5u
XRA5 a4 a5 vss rppd w=1u l=0.5u
XRA6 a5 a6 vss rppd w=1u l=0.5u
XRA7 a6 tail vss rppd w=1u l=0.5u
XRB1 s2 b1 vss rsil w=1u l=10u
XRB2 b1 b2 vss rppd w=1u l=0.5u
XRB3 b2 b3 vss rppd w=1u l=0.5u
XRB4 b3 b4 vss rppd w=1u l=0.5u
XRB5 b4 b5 vss rppd w=1u l=0.5u
XRB6 b5 b6 vss rppd w=1u l=0.5u
XRB7 b6 tail vss rppd w=1u l=0.5u

* cascodes
XC1 outn ncas d1 vss sg13_lv_nmos w=96u l=1u ng=12
XC2 outp ncas d2 vss sg13_lv_nmos w=96u l=1u ng=12

* loads and control devices
* The loads are long and wide because their gds sets the cell gain at 85 C, code 31 and 1.08 V.
XL1 outp nload vdd vdd sg13_lv_pmos w=384u l=16u ng=48
XL2 outn nload vdd vdd sg13_lv_pmos w=384u l=16u ng=48
XK1 outp ctrlg vdd vdd sg13_lv_pmos w=32u l=4u ng=4
XK2 outn ctrlg vdd vdd sg13_lv_pmos w=32u l=4u ng=4

* common-mode sense
XS1 outp sense vss rhigh w=0.5u l=2400u  $ about 8 MOhm, the sense takes part in the cell gain
XS2 outn sense vss rhigh w=0.5u l=2400u
XF1 outp sense cap_cmim w=16u l=16u  $ bypasses the sense pole and the rhigh body capacitance
XF2 outn sense cap_cmim w=16u l=16u
XA sense vcm ctrl ibias vdd vss cmfb_amp
XRB ctrl ctrlg vss rppd w=1u l=0.5u  $ 200 Ohm link, the CMFB testbench opens the loop here

.ends gm_cell
