* lna, extracted by Magic
.subckt lna in out t0 vbp vdd vss
X0 vss in x vss sg13_lv_nmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.13u pre_layout=0
X1 x in vss vss sg13_lv_nmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.13u pre_layout=0
X2 xmatch_drain xmatch_pg vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X3 vdd xmatch_pg xmatch_drain vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X4 xmatch_drain xmatch_pg vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X5 x vss xmatch_drain vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X6 s in net_10_2_3_1 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X7 net_12_2_3_1 in s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X8 net_10_2_3_1 vdd vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X9 vss vdd net_10_2_3_1 vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X10 net_12_2_3_1 t0 vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X11 vss t0 net_12_2_3_1 vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X12 vdd xfollower_g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.25u pre_layout=0
X13 s xfollower_g vdd vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.25u pre_layout=0
X14 out s vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.18u pre_layout=0
X15 vss s out vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.18u pre_layout=0
X16 xbias_pgate xbias_ngate xbias_degen vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X17 xbias_degen xbias_ngate xbias_pgate vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X18 xbias_pgate xbias_pgate vdd vdd sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X19 xbias_ngate xbias_pgate vdd vdd sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X20 vg xbias_ngate vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X21 vss vss vss vss sg13_lv_nmos ad=0.855p pd=4.88u as=0 ps=0 w=4.5u l=0.13u pre_layout=0
X22 in x vss rppd l=4u w=4u b=0
X23 xmatch_pg vbp vss rppd l=38u w=0.5u b=0
X24 vg xfollower_g vss rppd l=38u w=0.5u b=0
X25 xbias_degen vss vss rppd l=16u w=2u b=0
X26 x xfollower_g cap_cmim l=36.5u w=36.5u
Cw0 x vss 1.5e-15
Cw1 in xfollower_g 2.1e-16
Rfloat0 net_9_9_9_9 0 1e15
.ends lna
