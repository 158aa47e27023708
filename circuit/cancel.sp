.subckt cancel_unit in pg s dp on off vdd vss

* canceling pair, 0.55 of M1 and 0.46 of M2
XMN s in sn vss sg13_lv_nmos w=25.12u l=0.18u ng=4 as=5.65p ad=3.77p ps=15.2u pd=1.2u ; unit of gm_c, same L and density as M1, so it mirrors M1 at V(s) near V(in)
XMP dp pg sp vdd sg13_lv_pmos w=96.48u l=0.13u ng=18 as=21.44p ad=14.47p ps=56.1u pd=5.4u ; unit of gm_c, same L and density as M2, moderate inversion for gm/ID near 12

* source switches
XSN sn on vss vss sg13_lv_nmos w=76.32u l=0.13u ng=12 as=12.4p ad=11.45p ps=44.5u pd=3.6u ; R_on near 9 ohm, R_on gm_n near 0.05, so the switches add little of the array's noise
XSP sp off vdd vdd sg13_lv_pmos w=348.3u l=0.13u ng=54 as=52.9p ad=52.25p ps=72u pd=16.2u ; R_on near 7 ohm, R_on gm_p equal to the NMOS side

.ends cancel_unit

.subckt cancel_inverter a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u ; static level, smallest practical size
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u ; twice the NMOS for a mid-supply trip point
.ends cancel_inverter

.subckt cancel in s vbp bcp t0 t1 t2 release releaseb vdd vss

* pmos gates coupled from in
XCP in pg cap_cmim w=81.6u l=81.6u ; 10 pF against about 1.2 pF of PMOS gates
XRP vbp pg vss rppd w=0.5u l=38u b=0 ; 20 kohm as in the matching stage, corner near 0.8 MHz, short enough for start-up
* The release window shorts XRP after the kick, so the gate returns to vbp without its 20 kohm tail, and only then, since a PMOS gate back before in drives s high.
XNS vbp release pg vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; transmission gate, a few kohm at any level of pg
XPS pg releaseb vbp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; with XNS

* pmos cascode
* The PMOS units' C_gd is the largest part of the input capacitance, so their drains meet at a cascode rather than at s, which takes the Miller gain off it.
XPC s bcp dp vdd sg13_lv_pmos w=220u l=0.13u ng=44 as=34.5p ad=33p ps=24.6u pd=13.2u ; 4 mA at code 4, short for a pole at dp far above the band

* bit drivers
XI0A t0 off0 vdd vss cancel_inverter
XI0B off0 on0 vdd vss cancel_inverter
XI1A t1 off1 vdd vss cancel_inverter
XI1B off1 on1 vdd vss cancel_inverter
XI2A t2 off2 vdd vss cancel_inverter
XI2B off2 on2 vdd vss cancel_inverter

* three fixed units
XU0 in pg s dp vdd vss vdd vss cancel_unit
XU1 in pg s dp vdd vss vdd vss cancel_unit
XU2 in pg s dp vdd vss vdd vss cancel_unit

* bit 0
XU3 in pg s dp on0 off0 vdd vss cancel_unit

* bit 1
XU4 in pg s dp on1 off1 vdd vss cancel_unit
XU5 in pg s dp on1 off1 vdd vss cancel_unit

* bit 2
XU6 in pg s dp on2 off2 vdd vss cancel_unit
XU7 in pg s dp on2 off2 vdd vss cancel_unit
XU8 in pg s dp on2 off2 vdd vss cancel_unit
XU9 in pg s dp on2 off2 vdd vss cancel_unit

.ends cancel
