.subckt cancel_unit in pg s on off vdd vss

* canceling pair, a fifth of M1 and M2
XMN s in sn vss sg13_lv_nmos w=16.8u l=0.25u ng=4 as=5.04p ad=2.52p ps=19.2u pd=1.2u ; unit of gm_c, same L and density as M1, so it mirrors M1 at V(s) near V(in)
XMP s pg sp vdd sg13_lv_pmos w=43.2u l=0.13u ng=8 as=9.72p ad=6.48p ps=25.2u pd=2.4u ; unit of gm_c, same L and density as M2, moderate inversion for gm/ID near 12

* source switches
XSN sn on vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.4p ad=3.6p ps=14.7u pd=1.8u ; R_on near 27 ohm, R_on gm_n near 0.08
XSP sp off vdd vdd sg13_lv_pmos w=105u l=0.13u ng=21 as=18p ad=15.75p ps=22.2u pd=6.3u ; R_on near 20 ohm, R_on gm_p equal to the NMOS side

.ends cancel_unit

.subckt cancel_inverter a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u ; static level, smallest practical size
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u ; twice the NMOS for a mid-supply trip point
.ends cancel_inverter

.subckt cancel in s vbp t0 t1 t2 vdd vss

* pmos gates coupled from in
XCP in pg cap_cmim w=81.6u l=81.6u ; 10 pF against about 1.2 pF of PMOS gates with Miller
XRP vbp pg vss rppd w=0.5u l=38u b=0 ; 20 kohm as in the matching stage, corner near 0.8 MHz

* bit drivers
XI0A t0 off0 vdd vss cancel_inverter
XI0B off0 on0 vdd vss cancel_inverter
XI1A t1 off1 vdd vss cancel_inverter
XI1B off1 on1 vdd vss cancel_inverter
XI2A t2 off2 vdd vss cancel_inverter
XI2B off2 on2 vdd vss cancel_inverter

* nine fixed units
XU0 in pg s vdd vss vdd vss cancel_unit
XU1 in pg s vdd vss vdd vss cancel_unit
XU2 in pg s vdd vss vdd vss cancel_unit
XU3 in pg s vdd vss vdd vss cancel_unit
XU4 in pg s vdd vss vdd vss cancel_unit
XU5 in pg s vdd vss vdd vss cancel_unit
XU6 in pg s vdd vss vdd vss cancel_unit
XU7 in pg s vdd vss vdd vss cancel_unit
XU8 in pg s vdd vss vdd vss cancel_unit

* bit 0
XU9 in pg s on0 off0 vdd vss cancel_unit

* bit 1
XU10 in pg s on1 off1 vdd vss cancel_unit
XU11 in pg s on1 off1 vdd vss cancel_unit

* bit 2
XU12 in pg s on2 off2 vdd vss cancel_unit
XU13 in pg s on2 off2 vdd vss cancel_unit
XU14 in pg s on2 off2 vdd vss cancel_unit
XU15 in pg s on2 off2 vdd vss cancel_unit

.ends cancel
