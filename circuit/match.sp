.subckt match in x vbp bcp kick release releaseb vdd vss

* feedback resistor
XRF in x vss rppd w=4u l=4u b=0 ; 300 ohm, R_F/R_S = 6 sets the canceling ratio and 0.17 of F - 1, and brings Rin back to 50 ohm with the wider pair

* complementary pair
XM1 x in vss vss sg13_lv_nmos w=50u l=0.18u ng=10 as=9p ad=7.5p ps=21.8u pd=3u ; with M2 gives gm_m near 29 mS at 1.3 mA, short for little gate capacitance at in, since M2's AC-coupled gate leaves V_GS1 free, and 0.18 rather than 0.13 for matching and noise

* M2 carries a mirrored current and takes the signal through XCP, since a self-biased pair starves at ss and 1.08 V
XCP in pg cap_cmim w=57.7u l=57.7u ; 5 pF, ten times the PMOS gate, so M2 keeps 90% of its gm
XRP vbp pg vss rppd w=0.5u l=38u b=0 ; 20 kohm, corner near 1.6 MHz, short enough for the pair to settle from start-up within a microsecond or two, and its noise current far below the source
XM2 drain pg vdd vdd sg13_lv_pmos w=210u l=0.13u ng=42 as=34.5p ad=31.5p ps=31.6u pd=12.6u ; shortest PMOS for fT, 21 times the XP6 diode in the bias block

* wake drive
XRW pg boost vss rppd w=0.5u l=38u b=0 ; 20 kohm against XRP, so the kick takes M2's gate to about half of vbp and M2 recharges the source's DC block through R_F
XNW boost kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; switch, far below XRW
* The release window shorts XRP after the kick, so the gate returns to vbp without its 20 kohm tail, and only then, since a PMOS gate back before in drives s high.
XNS vbp release pg vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; transmission gate, a few kohm at any level of pg
XPS pg releaseb vbp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; with XNS

* cascode
* M2's drain sits where the array's PMOS drains sit, behind a cascode at the same density, so that the array's PMOS units stay matched to M2 and M2's C_gd loses its Miller gain.
XPM x bcp drain vdd sg13_lv_pmos w=70u l=0.13u ng=14 as=12p ad=10.5p ps=10.6u pd=4.2u ; at the density of the XPB cascode in the bias block

.ends match
