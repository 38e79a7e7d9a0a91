* vco: oscillator core (xschem/vco_core.sch, netlisted) with its coil model.
* Ports: vdd vss xp xn vctrl band3 band2 band1 band0 ib ready
* (ready: the core's start-up bypass has opened, the tail settled; an output, CMOS)
* The deck includes this file and spice/coil.spice; vco_core comes from the netlist.
.subckt vco vdd vss xp xn vctrl band3 band2 band1 band0 ib ready
Xcore vdd vss xp xn p vctrl band3 band2 band1 band0 ib ready vco_core
Xcoil xp xn p coil
.ends vco
