* port_coil: the pi-model coil (spice/coil.spice) seen by the tank: differential inductance, Q,
* parallel loss and self-resonance (porting report, doc/porting.md, change 3). Not a sign-off
* bench and no kit models: `make porting` runs it from the project's root (`ngspice -b
* bench/port_coil.sp` there). The centre tap p is an AC ground (in the core it is held by the
* PMOS network and is a virtual ground for the differential mode); 1 A of differential AC
* current into xp and out of xn (each half of the coil carries it), so v(xp) - v(xn) reads the
* differential impedance.
* Printed: FIG name = value at 3.6 GHz (inductance, series Q, parallel resistance, the tank
* capacitance a side that resonates it there), the least Im Z over 0.1-100 GHz (positive: no
* self-resonance in that span) and the frequency where Im Z peaks. CPU: under 1 s.
.include spice/coil.spice
Xc xp xn p coil
Vp p 0 0
Ip 0 xp dc 0 ac 1
In xn 0 dc 0 ac 1
.control
set num_threads=1
ac dec 400 1e8 1e11
* meas takes plain vectors: the impedance's parts as vectors of their own
let zre = real(v(xp) - v(xn))
let zim = imag(v(xp) - v(xn))
let lz = zim / (2*pi*frequency)
meas ac l36 find lz at=3.6e9
meas ac re36 find zre at=3.6e9
meas ac im36 find zim at=3.6e9
* self-resonance: Im Z's sign over 0.1-100 GHz (the model's lossy shunt branches may keep it
* inductive throughout) and where Im Z peaks
meas ac zimmin min zim
meas ac zimmax max zim
meas ac fzmax when zim=zimmax
let q36 = im36 / re36
let rp36 = (re36^2 + im36^2) / re36
let cside = 2 / ((2*pi*3.6e9)^2 * l36)
echo "FIG coil_l_diff_h = $&l36"
echo "FIG coil_q = $&q36"
echo "FIG coil_rp_diff_ohm = $&rp36"
echo "FIG tank_c_side_f = $&cside"
echo "FIG coil_im_z_min_ohm = $&zimmin"
echo "FIG coil_im_z_peak_hz = $&fzmax"
echo PORT_COIL_DONE
.endc
.end
