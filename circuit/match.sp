.subckt match in x vbp vdd vss

* feedback resistor
XRF in x vss rppd w=4u l=4u b=0 ; 300 ohm, R_F/R_S = 6 sets the canceling ratio and 0.17 of F - 1, and brings Rin back to 50 ohm with the wider pair

* complementary pair
XM1 x in vss vss sg13_lv_nmos w=80u l=0.25u ng=16 as=15p ad=12p ps=26u pd=4.8u ; with M2 gives gm_m near 33 mS at 1.5 mA in moderate inversion, L 0.25 keeps V_TN low for 1.08 V

* M2 carries a mirrored current and takes the signal through XCP, since a self-biased pair starves at ss and 1.08 V
XCP in pg cap_cmim w=57.7u l=57.7u ; 5 pF, ten times the PMOS gate, so M2 keeps 90% of its gm
XRP vbp pg vss rppd w=0.5u l=38u b=0 ; 20 kohm, corner near 1.6 MHz, short enough for the pair to settle from start-up within a microsecond or two, and its noise current far below the source
XM2 x pg vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48 as=39p ad=36p ps=35.6u pd=14.4u ; shortest PMOS for fT, 24 times the XP6 diode in the bias block

.ends match
