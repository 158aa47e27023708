.subckt lna in out t0 t1 t2 vdd vss
.ends
