series resistor between two 50 ohm ports
* tt is made with series=50 and ss_cold with series=100
.param series=50
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
rseries in out {series}
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set filetype=ascii
sp dec 4 50e6 1.2e9
write trim_sp_sp.raw sp1.all
* the edge run that the trim bench adds, since the sweep by decades ends at 889 MHz
sp lin 1 1.2e9 1.2e9
write trim_sp_sp_edge.raw sp2.all
.endc
.end
