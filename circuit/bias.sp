.subckt bias vg bn vbp bcp s pd kick release releaseb vdd vss

* constant-gm core
XN1 ngate ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u ; unit side of the 1:4 pair, long for matching
XN2 pgate ngate degen vss sg13_lv_nmos w=40u l=1u ng=8 as=7.5p ad=6p ps=53u pd=42.4u ; four units of the XN1 finger
XR1 degen vss vss rppd w=2u l=16u b=0 ; about 2.1 kOhm, sets 50 uA at tt
XP1 pgate pgate vdd vdd sg13_lv_pmos w=400u l=1u ng=20 as=66p ad=60p ps=446.6u pd=406u ; wide and long for matching across the mirrors
XP2 ngate pgate vdd vdd sg13_lv_pmos w=400u l=1u ng=20 as=66p ad=60p ps=446.6u pd=406u ; same as XP1

* tail mirror diode
XP3 bn pgate vdd vdd sg13_lv_pmos w=200u l=1u ng=10 as=36p ad=30p ps=227.2u pd=203u ; half of XP1, 25 uA
XN3 bn bn tailref vss sg13_lv_nmos w=2.7u l=0.5u ng=1 as=0.81p ad=0.81p ps=6u pd=6u ; a 33rd of the tail's width at its length, 0.87 mA in the tail
XR2 tailref vss vss rppd w=0.5u l=4.3u b=0 ; 2.3 kOhm, 33 times the tail's 70 ohm degeneration
XC1 bn vss cap_cmim w=31.5u l=31.5u ; 1.5 pF

* buffer replica
XP4 r pgate vdd vdd sg13_lv_pmos w=340u l=1u ng=17 as=57.8p ad=51p ps=384.2u pd=345.1u ; 0.85 times XP1, 43 uA, which sets M6's 2.5 mA through the replica
XN5 r r replica vss sg13_lv_nmos w=10u l=0.18u ng=1 as=3p ad=3p ps=20.6u pd=20.6u ; one finger of M6, buffer at 1/50
XR5 replica vss vss rppd w=1u l=0.5u b=0 ; 200 ohm, XR6 at 1/50 of its width and at its length, so V(s) carries R_S's drop at every corner

* follower gate servo
* vg is driven so that V(s) equals the replica's V_GS6, since a replica of M5 stacked on it left M5's density, and so M6's current, to the tail mirror's error.
XRS s sense vss rppd w=0.5u l=38u b=0 ; 20 kohm with XN13's gate keeps the signal at s off the servo
XN15 servo ngate vss vss sg13_lv_nmos w=1u l=1.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; about 3 uA, so vg slews near 3 V/us through XC2 at start-up
XN13 vg sense servo vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; moderate inversion, works with its inputs near 0.4 V
XN14 mirror r servo vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; same as XN13
XP10 mirror mirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; weak inversion, so XP11 drives vg to within 0.1 V of vdd
XP11 vg mirror vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u ; same as XP10
XC2 vg vss cap_cmim w=25.8u l=25.8u ; 1 pF, the servo's dominant pole, small so that the servo's 3 uA also charges C_c quickly at start-up

* pmos gate bias
XN8 vbp ngate vss vss sg13_lv_nmos w=5.6u l=1u ng=1 as=1.68p ad=1.68p ps=11.8u pd=11.8u ; 0.56 times XN1, 31 uA
XP6 diode vbp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; one finger of M2, so M2 carries 42 times its current
XPB vbp bcp diode vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; cascode near the density of M2's, so XP6 sees M2's V_DS, and the least width whose gate strap clears the diode track
XC3 vbp vdd cap_cmim w=25.8u l=25.8u ; 1 pF to vdd, so the PMOS gates follow supply steps

* cascode gate bias
XN16 tap ngate vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 0.4 of XN1, 20 uA
XP12 tap tap vdd vdd sg13_lv_pmos w=0.5u l=0.6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; a ninth of the cascodes' W/L, so their sources sit about twice their overdrive below vdd
XR4 tap bcp vss rppd w=0.5u l=38u b=0 ; 20 kohm with XC4 keeps the bias devices' noise off the cascodes above 8 MHz
XC4 bcp vdd cap_cmim w=25.8u l=25.8u ; 1 pF

* start-up
* XP5 is on whenever pd is low, so it is kept long to cost under 1.5 uA while the core runs.
XP5 wake pd vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak pull-up
XN6 wake ngate vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds wake near 20 mV once ngate is up
XN7 pgate wake vss vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.6p ad=0.3p ps=5.2u pd=2.6u ; pulls the mirror gate while the core is off


* power-down
XNPD pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; static level, smallest practical size
XPPD pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for a mid-supply trip point
XPH1 pgate pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; holds the mirror gate at vdd, so every PMOS mirror is off
XNH1 ngate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds the diode gate at vss, so every NMOS mirror is off
XNH2 wake pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; keeps XN7 off against XPH1
XNH3 sense pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds s low through XRS, so that M6 leaks little, with nothing added on s
XNH4 vg pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds the follower gate low through R_G, so that M5 is off with s low
XPH2 vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; holds the PMOS gate line at vdd, so that M2 and the array's PMOS are off

* wake timers
* Each timer is a copy of the reference charging a MIM capacitor from zero, so a pulse's charge against the
* reference-scaled wake legs holds over process, and no timer draws current once charged or while pd is high.
XPT1 early pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; a fiftieth of XP1, 1 uA at tt
XNT1 early pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; empties the timer while pd is high
XCT1 early vss cap_cmim w=22u l=22u ; 0.73 pF, a kick near 0.3 us at tt, about the time M2 takes to recharge the source's block
XPT3 middle pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; same as XPT1
XNT3 middle pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same as XNT1
XCT3 middle vss cap_cmim w=26u l=26u ; 1 pF, ends the release window a little after the kick
XPT2 late pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; same as XPT1
XNT2 late pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same as XNT1
XCT2 late vss cap_cmim w=32u l=32u ; 1.5 pF, keeps the servo fast until the gate lines are back

* kick, from pd falling until early crosses
XPN1 nor1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; static gate, smallest practical size
XPN2 kick early nor1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNN1 kick pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNN2 kick early vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* servo pulse, until late crosses
XPN3 nor2 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPN4 pulse late nor2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNN3 pulse pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNN4 pulse late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* release window, after the kick until middle crosses
XPN7 nor4 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPN8 window middle nor4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNN7 window pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNN8 window middle vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNP windowb window vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XPP windowb window vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPN5 nor3 windowb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPN6 release kick nor3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XNN5 release windowb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNN6 release kick vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNR releaseb release vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XPR releaseb release vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* wake legs
XNW1 servo pulse servoboost vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; switch, far below the leg's resistance
XNW2 servoboost ngate vss vss sg13_lv_nmos w=10u l=1.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u ; ten times XN15, so XP11 slews vg and C_c ten times faster
XNW3 vbp kick vbpboost vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; switch
XNW4 vbpboost ngate vss vss sg13_lv_nmos w=22.4u l=1u ng=1 as=6.72p ad=6.72p ps=45.6u pd=45.6u ; four times XN8, brings the PMOS gate line down from vdd during the kick

.ends bias
