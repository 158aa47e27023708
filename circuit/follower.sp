.subckt follower x s vg bn vdd vss

* ac coupling to the follower gate
XCC x g cap_cmim w=41.6u l=41.6u ; 2.6 pF, with R_G puts the high-pass corner near 3 MHz and holds g firmly to x, which lowers the NF across the band and R_G's noise at g
XRG vg g vss rppd w=0.5u l=38u b=0 ; 20 kohm, high against the 2.6 pF at 100 MHz, with the servo loop's pole at g near 3 MHz

* follower
XM5 vdd g s vss sg13_lv_nmos w=200u l=0.25u ng=40 as=31.5p ad=30p ps=22.6u pd=12u ; gm5 near 16 mS at 1.07 mA, moderate inversion keeps V_GS5 low for the 1.08 V headroom

* tail driven from x
XCT x t cap_cmim w=36.5u l=36.5u ; 2 pF, couples x to the tail gate
XRT bn t vss rppd w=0.5u l=38u b=0 ; 20 kohm, filters the reference noise off the tail
XM7 s t tail vss sg13_lv_nmos w=90u l=0.5u ng=18 as=18p ad=13.5p ps=37.2u pd=5.4u ; 0.87 mA, wide so its V_DSAT stays below V(s) minus the tail drop
XR7 tail vss vss rppd w=10u l=2.5u b=0 ; 70 ohm, brings the effective gm7 near 0.4 of gm5, so that the tail takes enough of the canceling current off M5 for IIP3 at ss_cold, and linearises the tail

.ends follower
