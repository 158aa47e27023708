rioquell whole-LNA transient gain at 400 MHz

.param tone=400e6 emf=6.3246e-3
.csparam tone={tone}
.csparam emf={emf}

* supply, code 4 and power-down low
VDD vdd 0 dc {vdd}
VPIN0 pin0 0 dc 0
RPIN0 pin0 t0 1k
VPIN1 pin1 0 dc 0
RPIN1 pin1 t1 1k
VPIN2 pin2 0 dc {vdd}
RPIN2 pin2 t2 1k
VPD pinpd 0 dc 0
RPD pinpd pd 1k

* source and load behind dc blocks
* -40 dBm available from 50 ohm is 6.32 mV peak of open-circuit voltage
VSOURCE source 0 dc 0 sin(0 {emf} {tone} 0 0 0)
RSOURCE source port1 50
CBLOCKIN port1 in 1n
XLNA in out t0 t1 t2 pd vdd 0 lna
CBLOCKOUT out load 1n
RLOAD load 0 50
CLOAD load 0 200f

.control
save v(load) v(source)
tran 5p 60n 0 5p
let quadrature = v(load)*sin(2*pi*tone*time)
let inphase = v(load)*cos(2*pi*tone*time)
meas tran q integ quadrature from=40n to=60n
meas tran i integ inphase from=40n to=60n
let amplitude = 2*sqrt(q^2 + i^2)/20n
let gain_db = 20*log10(2*amplitude/emf)
print gain_db
.endc
.end
