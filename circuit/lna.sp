.subckt lna in out t0 t1 t2 pd vdd vss

XMATCH in x vbp bcp kick release releaseb vdd vss match
XCANCEL in s vbp bcp t0 t1 t2 release releaseb vdd vss cancel
XFOLLOWER x s vg bn vdd vss follower
XBUFFER s out vdd vss buffer
XBIAS vg bn vbp bcp s pd kick release releaseb vdd vss bias

.ends lna
