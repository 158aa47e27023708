* a small lna of five blocks over kit devices, in the schematic's form
.subckt match in x vbp vdd vss
XRF in x vss rppd w=4u l=4u b=0
XM1 x in vss vss sg13_lv_nmos w=9u l=0.13u ng=2
XRP vbp pg vss rppd w=0.5u l=38u b=0
XM2 drain pg vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XPM x vss drain vdd sg13_lv_pmos w=10u l=0.13u ng=1
.ends match

.subckt unit in s on vss
XMN s in sn vss sg13_lv_nmos w=5u l=0.13u ng=1
XSN sn on vss vss sg13_lv_nmos w=12u l=0.13u ng=2
.ends unit

.subckt follower x s vg vdd vss
XCC x g cap_cmim w=36.5u l=36.5u
XRG vg g vss rppd w=0.5u l=38u b=0
XM5 vdd g s vss sg13_lv_nmos w=10u l=0.25u ng=2
.ends follower

.subckt buffer s out vss
XM6 out s vss vss sg13_lv_nmos w=20u l=0.18u ng=2
.ends buffer

.subckt bias vg vdd vss
XN2 pgate ngate degen vss sg13_lv_nmos w=8u l=1u ng=2
XR1 degen vss vss rppd w=2u l=16u b=0
XP1 pgate pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=1
XP2 ngate pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=1
XN13 vg ngate vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends bias

.subckt lna in out t0 vbp vdd vss
XMATCH in x vbp vdd vss match
XU0 in s vdd vss unit
XU1 in s t0 vss unit
XFOLLOWER x s vg vdd vss follower
XBUFFER s out vss buffer
XBIAS vg vdd vss bias
XWIN in vss cparasitic c=25f
.ends lna
