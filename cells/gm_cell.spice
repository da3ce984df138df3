* gm_cell: degenerated NMOS transconductor for the ladder loops
* ibias takes the trim current into a w=4u l=2u diode, and cmfb_amp gets its tail bias as that diode's gate voltage.
* vcm drives gates only.

.subckt gm_cell inp inn outp outn ibias vcm vdd vss

* bias diode and tail
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ fixed bias diode
XT1 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT2 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT3 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT4 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT5 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT6 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT7 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT8 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT9 tail ibias vss vss sg13_lv_nmos w=2u l=2u ng=1  $ half unit, the units run 6% low at the tail V_DS

* load reference, held at the tail V_DS by a quarter replica of one half
XR0 r0 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ one tail unit
XRQ q0 r0 vss rppd w=1u l=19u  $ four times Rdeg
XQ x vcm q0 vss sg13_lv_nmos w=3u l=4u ng=1  $ quarter of a pair device
XP0 x nload vdd vdd sg13_lv_pmos w=21u l=8u ng=2  $ PMOS unit plus 5% for the shift current, low density for headroom at 1.08 V
XRL x nload vss rhigh w=0.5u l=246u  $ 800 kOhm, lifts x about 0.2 V above the diode gate so XQ keeps its V_DS at slow process and 1.08 V
XSL nload ibias vss vss sg13_lv_nmos w=0.5u l=8u ng=1  $ small shift current, adds little to the load reference

* cascode bias, referred to the tail node so it follows the input common mode
XR2 nw ibias vss vss sg13_lv_nmos w=0.5u l=8u ng=1  $ small current, the cascode bias only needs a voltage
XP2 nw nw vdd vdd sg13_lv_pmos w=2u l=8u ng=1  $ low density, low V_SD,sat
XP1 ncas nw vdd vdd sg13_lv_pmos w=2u l=8u ng=1  $ copy of XP2
XMD ncas ncas tail vss sg13_lv_nmos w=0.2u l=16u ng=1  $ narrow and long, sets the pair V_DS at 0.2 uA

* input pair
XM1 d1 inp s1 vss sg13_lv_nmos w=12u l=4u ng=2  $ gm/Id 10 at 16 uA
XM2 d2 inn s2 vss sg13_lv_nmos w=12u l=4u ng=2  $ gm/Id 10 at 16 uA

* degeneration, six rppd heads and one rsil per side
XRA1 s1 a1 vss rsil w=1u l=10u  $ 7% rsil cancels the rppd head TC
XRA2 a1 a2 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA3 a2 a3 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA4 a3 a4 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA5 a4 a5 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA6 a5 a6 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA7 a6 tail vss rppd w=1u l=0.5u  $ head-dominated segment
XRB1 s2 b1 vss rsil w=1u l=10u  $ 7% rsil cancels the rppd head TC
XRB2 b1 b2 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB3 b2 b3 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB4 b3 b4 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB5 b4 b5 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB6 b5 b6 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB7 b6 tail vss rppd w=1u l=0.5u  $ head-dominated segment

* cascodes
XC1 outn ncas d1 vss sg13_lv_nmos w=64u l=1u ng=8  $ weak inversion, low V_DS,sat
XC2 outp ncas d2 vss sg13_lv_nmos w=64u l=1u ng=8  $ weak inversion, low V_DS,sat

* fixed loads and control devices
XL1 outp nload vdd vdd sg13_lv_pmos w=64u l=8u ng=8  $ 3.2 PMOS units, 12 uA
XL2 outn nload vdd vdd sg13_lv_pmos w=64u l=8u ng=8  $ 3.2 PMOS units, 12 uA
XK1 outp ctrlg vdd vdd sg13_lv_pmos w=32u l=4u ng=4  $ two CMFB diodes, 4 uA
XK2 outn ctrlg vdd vdd sg13_lv_pmos w=32u l=4u ng=4  $ two CMFB diodes, 4 uA

* common-mode sense
XS1 outp sense vss rhigh w=0.5u l=1200u  $ about 4 MOhm
XS2 outn sense vss rhigh w=0.5u l=1200u  $ about 4 MOhm
XF1 outp sense cap_cmim w=16u l=16u  $ bypasses the sense pole and the rhigh body capacitance
XF2 outn sense cap_cmim w=16u l=16u  $ bypasses the sense pole and the rhigh body capacitance
XA sense vcm ctrl ibias vdd vss cmfb_amp
XRB ctrl ctrlg vss rppd w=1u l=0.5u  $ 200 Ohm link, the CMFB testbench opens the loop here

.ends gm_cell
