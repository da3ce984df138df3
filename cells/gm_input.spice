* gm_input: input transconductor, a wide long pair with about three times the loop cells' T
* ibias takes the trim current into a w=16u l=2u diode, the unit of every tail. vcm drives gates only.
* There is no cascode: inputs and outputs both sit at vcm, so on fast silicon the pair's V_GS cannot
* hold a pair and a cascode in saturation. Node 1 is terminated, which makes the lower gain harmless.

.subckt gm_input inp inn outp outn ibias vcm vdd vss

* bias diode and tail
XMB ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT1 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT2 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT3 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT4 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT5 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT6 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT7 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT8 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT9 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT10 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT11 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT12 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XT13 tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=2

* load reference
* One tail unit through three pair fingers and 6.5 times Rdeg, so XR0 sits at the tail V_DS.
XR0 r0 ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
XRQ q0 r0 vss rppd w=1u l=84u
XQ x vcm q0 vss sg13_lv_nmos w=24u l=8u ng=3
XP0 x nload vdd vdd sg13_lv_pmos w=21u l=8u ng=2  $ load density, one unit plus the shift current
XRL x nload vss rhigh w=0.5u l=246u  $ 800 kOhm, keeps XQ out of triode at slow process and 1.08 V
XSL nload ibias vss vss sg13_lv_nmos w=2u l=8u ng=1

* input pair
* Wide and long for a low V_GS at slow process and code 31, with more degeneration to keep HD3.
* 13 tail units, 1.24 times the first cut's 10.5 at its density, raise the passband gain so that
* every later cell's noise is referred through more gain.
XM1 outn inp s1 vss sg13_lv_nmos w=160u l=8u ng=20
XM2 outp inn s2 vss sg13_lv_nmos w=160u l=8u ng=20

* degeneration, rsil for the TC of the rppd heads
XRA1 s1 a1 vss rsil w=1u l=10u
XRA2 a1 a2 vss rsil w=1u l=16u
XRA3 a2 a3 vss rppd w=1u l=0.5u
XRA4 a3 a4 vss rppd w=1u l=0.5u
XRA5 a4 a5 vss rppd w=1u l=0.5u
XRA6 a5 a6 vss rppd w=1u l=0.5u
XRA7 a6 a7 vss rppd w=1u l=0.5u
XRA8 a7 a8 vss rppd w=1u l=0.5u
XRA9 a8 a9 vss rppd w=1u l=0.5u
XRA10 a9 a10 vss rppd w=1u l=0.5u
XRA11 a10 a11 vss rppd w=1u l=0.5u
XRA12 a11 a12 vss rppd w=1u l=0.5u
XRA13 a12 a13 vss rppd w=1u l=0.5u
XRA14 a13 a14 vss rppd w=1u l=0.5u
XRA15 a14 a15 vss rppd w=1u l=0.5u
XRA16 a15 a16 vss rppd w=1u l=0.5u
XRA17 a16 a17 vss rppd w=1u l=0.5u
XRA18 a17 tail vss rppd w=1u l=0.5u
XRB1 s2 b1 vss rsil w=1u l=10u
XRB2 b1 b2 vss rsil w=1u l=16u
XRB3 b2 b3 vss rppd w=1u l=0.5u
XRB4 b3 b4 vss rppd w=1u l=0.5u
XRB5 b4 b5 vss rppd w=1u l=0.5u
XRB6 b5 b6 vss rppd w=1u l=0.5u
XRB7 b6 b7 vss rppd w=1u l=0.5u
XRB8 b7 b8 vss rppd w=1u l=0.5u
XRB9 b8 b9 vss rppd w=1u l=0.5u
XRB10 b9 b10 vss rppd w=1u l=0.5u
XRB11 b10 b11 vss rppd w=1u l=0.5u
XRB12 b11 b12 vss rppd w=1u l=0.5u
XRB13 b12 b13 vss rppd w=1u l=0.5u
XRB14 b13 b14 vss rppd w=1u l=0.5u
XRB15 b14 b15 vss rppd w=1u l=0.5u
XRB16 b15 b16 vss rppd w=1u l=0.5u
XRB17 b16 b17 vss rppd w=1u l=0.5u
XRB18 b17 tail vss rppd w=1u l=0.5u

* loads and control devices
XL1 outp nload vdd vdd sg13_lv_pmos w=105u l=8u ng=15
XL2 outn nload vdd vdd sg13_lv_pmos w=105u l=8u ng=15
XK1 outp ctrlg vdd vdd sg13_lv_pmos w=40u l=4u ng=4
XK2 outn ctrlg vdd vdd sg13_lv_pmos w=40u l=4u ng=4

* common-mode sense
XS1 outp sense vss rhigh w=0.5u l=1200u
XS2 outn sense vss rhigh w=0.5u l=1200u
XF1 outp sense cap_cmim w=16u l=16u  $ bypasses the sense pole and the rhigh body capacitance
XF2 outn sense cap_cmim w=16u l=16u
XA sense vcm ctrl ibias vdd vss cmfb_amp
XRB ctrl ctrlg vss rppd w=1u l=0.5u  $ 200 Ohm link, the CMFB testbench opens the loop here

.ends gm_input
