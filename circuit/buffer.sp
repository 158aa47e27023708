.subckt buffer s out vdd vss

* common-source stage
XM6 out s vss vss sg13_lv_nmos w=400u l=0.18u ng=40 as=64p ad=60p ps=39.47u pd=12u ; gm6 near 30 mS at 2.1 mA, 33 times XN5, moderate inversion keeps V_GS6 and so V(s) low

* drain resistor
XRD vdd out vss rppd w=10u l=8.8u b=0 ; 240 ohm, with 50 ohm gives 41 ohm and a resistor-ratio gain, and leaves M6 saturated at ff, 85 C and 1.08 V

.ends buffer
