* gm_cell: degenerated NMOS transconductor for the ladder loops
* ibias takes the trim current into a w=4u l=2u diode. vcm drives gates only.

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
XT9 tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ ninth unit returns the cascode bias current

* load reference
XR0 r0 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  $ one tail unit
XQ nload vcm q0 vss sg13_lv_nmos w=3u l=4u ng=1  $ quarter of a pair device, holds XR0 at the tail V_DS
XRQ q0 r0 vss rppd w=1u l=19u  $ four times Rdeg
XP0 nload nload vdd vdd sg13_lv_pmos w=10u l=8u ng=1  $ PMOS unit, gm/Id about 7

* cascode bias, referred to the tail node so it follows the input common mode
XP1 ncas nload vdd vdd sg13_lv_pmos w=10u l=8u ng=1  $ one PMOS unit
XMD ncas ncas tail vss sg13_lv_nmos w=1u l=4u ng=1  $ sets the pair V_DS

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
XC1 outn ncas d1 vss sg13_lv_nmos w=40u l=1u ng=4  $ weak inversion, low V_DS,sat
XC2 outp ncas d2 vss sg13_lv_nmos w=40u l=1u ng=4  $ weak inversion, low V_DS,sat

* fixed loads and control devices
XL1 outp nload vdd vdd sg13_lv_pmos w=30u l=8u ng=3  $ three PMOS units, 12 uA
XL2 outn nload vdd vdd sg13_lv_pmos w=30u l=8u ng=3  $ three PMOS units, 12 uA
XK1 outp ctrl vdd vdd sg13_lv_pmos w=5u l=4u ng=1  $ copy of the CMFB diode, 4 uA
XK2 outn ctrl vdd vdd sg13_lv_pmos w=5u l=4u ng=1  $ copy of the CMFB diode, 4 uA

* common-mode sense
XS1 outp sense vss rhigh w=0.5u l=1200u  $ about 4 MOhm
XS2 outn sense vss rhigh w=0.5u l=1200u  $ about 4 MOhm
XF1 outp sense cap_cmim w=8u l=8u  $ bypasses the sense pole
XF2 outn sense cap_cmim w=8u l=8u  $ bypasses the sense pole
XA sense vcm ctrl ibias vdd vss cmfb_amp

.ends gm_cell
