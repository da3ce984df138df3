* Constant-gm reference current
.subckt bias_gen iout vdd vss

* PMOS mirror
XP1 pg pg vdd vdd sg13_lv_pmos w=16u l=8u ng=2  $ long for supply rejection
XP2 nc pg vdd vdd sg13_lv_pmos w=16u l=8u ng=2  $ matches XP1

* NMOS core, K = 4
* The stacked diode XNC1 cascodes XN2 and XN3 so that their drains do not follow the supply.
* NMOS current in this kit rises 10 to 15 % for 0.3 V more drain voltage in weak inversion.
XNC1 nc nc ng vss sg13_lv_nmos w=4u l=1u ng=1  $ cascode diode, as XN1
XNC2 pg nc xd vss sg13_lv_nmos w=4u l=1u ng=1  $ cascode for XN2
* XN1 runs at the current density of the transconductor pair at code 16 (1 uA per square
* assumed), so its W/L is the core current in uA divided by that density. XN1 to XN3 use
* l=2u, twice the pair length, to halve the mismatch of the output current.
XN1 ng ng vss vss sg13_lv_nmos w=6u l=2u ng=2  $ 3.2 uA at about the pair density
XN2 xd ng rs vss sg13_lv_nmos w=24u l=2u ng=8  $ K = 4 times XN1

* Composite resistor, about 17.9 kOhm
* 84 short rppd segments (about -220 ppm/K each, head-dominated) carry about 93 % of it and rsil
* (+3100 ppm/K) the rest, so their first-order temperature coefficients cancel the same way as in
* the degeneration of the cells.
XRP1 rs r1 vss rppd w=1u l=0.5u
XRP2 r1 r2 vss rppd w=1u l=0.5u
XRP3 r2 r3 vss rppd w=1u l=0.5u
XRP4 r3 r4 vss rppd w=1u l=0.5u
XRP5 r4 r5 vss rppd w=1u l=0.5u
XRP6 r5 r6 vss rppd w=1u l=0.5u
XRP7 r6 r7 vss rppd w=1u l=0.5u
XRP8 r7 r8 vss rppd w=1u l=0.5u
XRP9 r8 r9 vss rppd w=1u l=0.5u
XRP10 r9 r10 vss rppd w=1u l=0.5u
XRP11 r10 r11 vss rppd w=1u l=0.5u
XRP12 r11 r12 vss rppd w=1u l=0.5u
XRP13 r12 r13 vss rppd w=1u l=0.5u
XRP14 r13 r14 vss rppd w=1u l=0.5u
XRP15 r14 r15 vss rppd w=1u l=0.5u
XRP16 r15 r16 vss rppd w=1u l=0.5u
XRP17 r16 r17 vss rppd w=1u l=0.5u
XRP18 r17 r18 vss rppd w=1u l=0.5u
XRP19 r18 r19 vss rppd w=1u l=0.5u
XRP20 r19 r20 vss rppd w=1u l=0.5u
XRP21 r20 r21 vss rppd w=1u l=0.5u
XRP22 r21 r22 vss rppd w=1u l=0.5u
XRP23 r22 r23 vss rppd w=1u l=0.5u
XRP24 r23 r24 vss rppd w=1u l=0.5u
XRP25 r24 r25 vss rppd w=1u l=0.5u
XRP26 r25 r26 vss rppd w=1u l=0.5u
XRP27 r26 r27 vss rppd w=1u l=0.5u
XRP28 r27 r28 vss rppd w=1u l=0.5u
XRP29 r28 r29 vss rppd w=1u l=0.5u
XRP30 r29 r30 vss rppd w=1u l=0.5u
XRP31 r30 r31 vss rppd w=1u l=0.5u
XRP32 r31 r32 vss rppd w=1u l=0.5u
XRP33 r32 r33 vss rppd w=1u l=0.5u
XRP34 r33 r34 vss rppd w=1u l=0.5u
XRP35 r34 r35 vss rppd w=1u l=0.5u
XRP36 r35 r36 vss rppd w=1u l=0.5u
XRP37 r36 r37 vss rppd w=1u l=0.5u
XRP38 r37 r38 vss rppd w=1u l=0.5u
XRP39 r38 r39 vss rppd w=1u l=0.5u
XRP40 r39 r40 vss rppd w=1u l=0.5u
XRP41 r40 r41 vss rppd w=1u l=0.5u
XRP42 r41 r42 vss rppd w=1u l=0.5u
XRP43 r42 r43 vss rppd w=1u l=0.5u
XRP44 r43 r44 vss rppd w=1u l=0.5u
XRP45 r44 r45 vss rppd w=1u l=0.5u
XRP46 r45 r46 vss rppd w=1u l=0.5u
XRP47 r46 r47 vss rppd w=1u l=0.5u
XRP48 r47 r48 vss rppd w=1u l=0.5u
XRP49 r48 r49 vss rppd w=1u l=0.5u
XRP50 r49 r50 vss rppd w=1u l=0.5u
XRP51 r50 r51 vss rppd w=1u l=0.5u
XRP52 r51 r52 vss rppd w=1u l=0.5u
XRP53 r52 r53 vss rppd w=1u l=0.5u
XRP54 r53 r54 vss rppd w=1u l=0.5u
XRP55 r54 r55 vss rppd w=1u l=0.5u
XRP56 r55 r56 vss rppd w=1u l=0.5u
XRP57 r56 r57 vss rppd w=1u l=0.5u
XRP58 r57 r58 vss rppd w=1u l=0.5u
XRP59 r58 r59 vss rppd w=1u l=0.5u
XRP60 r59 r60 vss rppd w=1u l=0.5u
XRP61 r60 r61 vss rppd w=1u l=0.5u
XRP62 r61 r62 vss rppd w=1u l=0.5u
XRP63 r62 r63 vss rppd w=1u l=0.5u
XRP64 r63 r64 vss rppd w=1u l=0.5u
XRP65 r64 r65 vss rppd w=1u l=0.5u
XRP66 r65 r66 vss rppd w=1u l=0.5u
XRP67 r66 r67 vss rppd w=1u l=0.5u
XRP68 r67 r68 vss rppd w=1u l=0.5u
XRP69 r68 r69 vss rppd w=1u l=0.5u
XRP70 r69 r70 vss rppd w=1u l=0.5u
XRP71 r70 r71 vss rppd w=1u l=0.5u
XRP72 r71 r72 vss rppd w=1u l=0.5u
XRP73 r72 r73 vss rppd w=1u l=0.5u
XRP74 r73 r74 vss rppd w=1u l=0.5u
XRP75 r74 r75 vss rppd w=1u l=0.5u
XRP76 r75 r76 vss rppd w=1u l=0.5u
XRP77 r76 r77 vss rppd w=1u l=0.5u
XRP78 r77 r78 vss rppd w=1u l=0.5u
XRP79 r78 r79 vss rppd w=1u l=0.5u
XRP80 r79 r80 vss rppd w=1u l=0.5u
XRP81 r80 r81 vss rppd w=1u l=0.5u
XRP82 r81 r82 vss rppd w=1u l=0.5u
XRP83 r82 r83 vss rppd w=1u l=0.5u
XRP84 r83 rt vss rppd w=1u l=0.5u
XRS1 rt s1 vss rsil w=1u l=40u
XRS2 s1 s2 vss rsil w=1u l=40u
XRS3 s2 s3 vss rsil w=1u l=40u
XRS4 s3 s4 vss rsil w=1u l=40u
XRS5 s4 vss vss rsil w=1u l=10u

* Output sink
XN3 xo ng vss vss sg13_lv_nmos w=6u l=2u ng=2  $ as XN1, same length because the kit's Vth falls with length
XNC3 iout nc xo vss sg13_lv_nmos w=4u l=1u ng=1  $ cascode, as XNC1

* Start-up
* XPS holds st high while the core is off, and XN4 pulls it low once the core conducts.
* XPS carries about 1 uA for as long as the supply is on. With a 0.1 uA pull-up the operating
* point of the whole filter at slow_cold failed both gmin stepping methods and fell back to a
* transient, because the start-up could not lift st against the stepping conductances.
XPS1 st vss vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1  $ pull-up, 0.8 to 1.4 uA over the corners
XN4 st ng vss vss sg13_lv_nmos w=4u l=1u ng=1  $ far stronger than the pull-up
XN5 pg st vss vss sg13_lv_nmos w=1u l=1u ng=1  $ injects into the PMOS diode until st falls

.ends bias_gen
