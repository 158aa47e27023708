supply ripple into a load with a pole at 10 MHz, and a port with a pad at in
* from vdd, 100 ohm to the load and 100 ohm to a quiet source set the gain to one half below the pole
.param pole=10e6
vdd vdd 0 dc 1.2
vsource source 0 dc 0 ac 1
rsource source load 100
rsupply vdd load 100
cload load 0 {1 / (2 * 3.141592653589793 * 50 * pole)}
* the port sees 100 ohm and 1.09 pF at in behind a 1 nF DC block, and the pad from in to ground
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblockin port1 in 1n
rin in 0 100
cin in 0 1.09p
rthrough in out 1k
vport2 out 0 dc 0 ac 0 portnum 2 z0 50
