* gm_input: input transconductor, three times the degeneration of gm_cell at the same Gm
* ibias takes the trim current into a w=4u l=2u diode, and cmfb_amp gets its tail bias as that diode's gate voltage.
* vcm drives gates only.

.subckt gm_input inp inn outp outn ibias vcm vdd vss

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
XT9 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT10 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT11 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ tail unit
XT12 tail ibias vss vss sg13_lv_nmos w=2u l=2u ng=1  $ half unit, the units run 6% low at the tail V_DS

* load reference, held at the tail V_DS by a scaled replica of one half
XR0 r0 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ one tail unit
XRQ q0 r0 vss rppd w=1u l=64u  $ 5.7 times Rdeg
XQ x vcm q0 vss sg13_lv_nmos w=2.8u l=4u ng=1  $ pair device scaled to one unit of current
XP0 x nload vdd vdd sg13_lv_pmos w=21u l=8u ng=2  $ PMOS unit plus 5% for the shift current, low density for headroom at 1.08 V
XRL x nload vss rhigh w=0.5u l=246u  $ 800 kOhm, lifts x about 0.2 V above the diode gate so XQ keeps its V_DS at slow process and 1.08 V
XSL nload ibias vss vss sg13_lv_nmos w=0.5u l=8u ng=1  $ small shift current, adds little to the load reference

* cascode bias, referred to the tail node so it follows the input common mode
XR2 nw ibias vss vss sg13_lv_nmos w=0.5u l=8u ng=1  $ small current, the cascode bias only needs a voltage
XP2 nw nw vdd vdd sg13_lv_pmos w=2u l=8u ng=1  $ low density, low V_SD,sat
XP1 ncas nw vdd vdd sg13_lv_pmos w=2u l=8u ng=1  $ copy of XP2
XMD ncas ncas tail vss sg13_lv_nmos w=0.15u l=20u ng=1  $ narrow and long, sets the pair V_DS above the larger Rdeg drop

* input pair
XM1 d1 inp s1 vss sg13_lv_nmos w=16u l=4u ng=2  $ gm/Id 10 at 21 uA
XM2 d2 inn s2 vss sg13_lv_nmos w=16u l=4u ng=2  $ gm/Id 10 at 21 uA

* degeneration, fourteen rppd heads and two rsil per side
XRA1 s1 a1 vss rsil w=1u l=10u  $ 7% rsil cancels the rppd head TC
XRA2 a1 a2 vss rsil w=1u l=12u  $ 7% rsil cancels the rppd head TC
XRA3 a2 a3 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA4 a3 a4 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA5 a4 a5 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA6 a5 a6 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA7 a6 a7 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA8 a7 a8 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA9 a8 a9 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA10 a9 a10 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA11 a10 a11 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA12 a11 a12 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA13 a12 a13 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA14 a13 a14 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA15 a14 a15 vss rppd w=1u l=0.5u  $ head-dominated segment
XRA16 a15 tail vss rppd w=1u l=0.5u  $ head-dominated segment
XRB1 s2 b1 vss rsil w=1u l=10u  $ 7% rsil cancels the rppd head TC
XRB2 b1 b2 vss rsil w=1u l=12u  $ 7% rsil cancels the rppd head TC
XRB3 b2 b3 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB4 b3 b4 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB5 b4 b5 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB6 b5 b6 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB7 b6 b7 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB8 b7 b8 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB9 b8 b9 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB10 b9 b10 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB11 b10 b11 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB12 b11 b12 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB13 b12 b13 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB14 b13 b14 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB15 b14 b15 vss rppd w=1u l=0.5u  $ head-dominated segment
XRB16 b15 tail vss rppd w=1u l=0.5u  $ head-dominated segment

* cascodes
XC1 outn ncas d1 vss sg13_lv_nmos w=80u l=1u ng=8  $ weak inversion, low V_DS,sat
XC2 outp ncas d2 vss sg13_lv_nmos w=80u l=1u ng=8  $ weak inversion, low V_DS,sat

* fixed loads and control devices
XL1 outp nload vdd vdd sg13_lv_pmos w=94u l=8u ng=12  $ 4.7 PMOS units, 17.5 uA
XL2 outn nload vdd vdd sg13_lv_pmos w=94u l=8u ng=12  $ 4.7 PMOS units, 17.5 uA
XK1 outp ctrlg vdd vdd sg13_lv_pmos w=32u l=4u ng=4  $ two CMFB diodes, 4 uA
XK2 outn ctrlg vdd vdd sg13_lv_pmos w=32u l=4u ng=4  $ two CMFB diodes, 4 uA

* common-mode sense
XS1 outp sense vss rhigh w=0.5u l=1200u  $ about 4 MOhm
XS2 outn sense vss rhigh w=0.5u l=1200u  $ about 4 MOhm
XF1 outp sense cap_cmim w=16u l=16u  $ bypasses the sense pole and the rhigh body capacitance
XF2 outn sense cap_cmim w=16u l=16u  $ bypasses the sense pole and the rhigh body capacitance
XA sense vcm ctrl ibias vdd vss cmfb_amp
XRB ctrl ctrlg vss rppd w=1u l=0.5u  $ 200 Ohm link, the CMFB testbench opens the loop here

.ends gm_input
