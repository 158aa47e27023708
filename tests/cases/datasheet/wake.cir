wake of s and out after pd falls at 100 ns, each a first-order step from its off level to its active level
* tt is made with the parameters below, and ss_cold with settle=250n s_active=0.462 out_active=0.703 out_off=1.08
.param settle=150n s_active=0.414 out_active=0.612 out_off=1.2
xlna out lna

.subckt lna out
vs drive_s 0 pwl(0 0.001 100n 0.001 101n {s_active})
rs drive_s s 1k
cs s 0 {settle/1k}
vout drive_out 0 pwl(0 {out_off} 100n {out_off} 101n {out_active})
rout drive_out out 1k
cout out 0 {2*settle/1k}
.ends

.control
set filetype=ascii
tran 10n 3.1u 0 50n
write wake_transient_tran.raw v(xlna.s) v(out)
.endc
.end
