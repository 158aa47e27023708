.subckt lna in out t0 t1 t2 vdd vss

XMATCH in x vbp bcp vdd vss match
XCANCEL in s vbp bcp t0 t1 t2 vdd vss cancel
XFOLLOWER x s vg bn vdd vss follower
XBUFFER s out vdd vss buffer
XBIAS vg bn vbp bcp s vdd vss bias

* estimated wire loads
XWIN in vss cparasitic c=25f ; pad side to M1, M2 and the array gates
XWX x vss cparasitic c=15f
XWS s vss cparasitic c=30f ; spans the array, M5, M7 and M6
XWOUT out vss cparasitic c=20f
XWVG vg vss cparasitic c=10f
XWBN bn vss cparasitic c=10f
XWVBP vbp vss cparasitic c=15f ; runs to both the matching pair and the array

.ends lna
