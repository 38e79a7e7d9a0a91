* port_varactor: the oscillator core's MOS varactor against a kit junction diode (porting report,
* doc/porting.md, change 1). Not a sign-off bench: `make porting` runs it, or, from the project's
* root, `ngspice -b bench/port_varactor.sp`; the kit's combined models at tt, 27 C, loaded here as
* bench/top_levels.sp loads the kit's files, by $PDK_ROOT.
*
* MOS: one side of vco_core's varactors (xschem/vco_core.sch MV0p-MV3p: nfet_01v8, L = 0.5 um,
* W = 1.1 / 2.05 / 2.4 / 4.0 um, two each, 19.1 um in all), gate on the tank node g, source and
* drain tied on the anode an, body on vss, all four on one anode here. The core's tank common
* mode (node p) is 1.32-1.42 V at tt (bench/port_headroom.sp, band 8, extracted core); the gate
* sits at its middle, 1.37 V, and the anode goes over 0-1.8 V, the range a 1.8 V supply gives
* the anode followers.
* Diode: sky130_fd_pr__diode_pw2nd_05v5 (n+ in p-well), one 10 x 10 um unit (area in um2 and
* perimeter in um, the units of the model's cj and cjsw), reverse bias 0-1.8 V, then to 2.4 V
* so that a 0.5 V swing about 1.8 V stays inside the table. Parallel units scale C and keep the
* ratio and Q, so the unit is scaled to the MOS's largest capacitance by reading (port.py).
*
* Printed (stdout):
*   MOS   va vg c g      small-signal C (F) and G (S) at the gate, 3.6 GHz, anode va, gate vg
*   RCH   va r           channel resistance (ohm) at vg = 1.37 V: 10 mV across a copy of the
*                        devices with source and drain split
*   DIO   vr c g         small-signal C and G at the cathode, 3.6 GHz, reverse bias vr
*   FIG   name = value   the small-signal figures this deck forms itself
* CPU: about 10 s (session ngspice).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param pcm=1.37

* the MOS varactor side, on anode an
Vg  g  0 dc {pcm} ac 1
Va  an 0 dc 0
XV0 an g an 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1.1  nf=1 m=2
XV1 an g an 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.05 nf=1 m=2
XV2 an g an 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.4  nf=1 m=2
XV3 an g an 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4.0  nf=1 m=2

* its channel resistance: the same devices, drain 10 mV above the source (the anode)
Vgr gr 0 dc {pcm}
Var ar 0 dc 0
Vdr dr ar dc 0.01
XR0 dr gr ar 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1.1  nf=1 m=2
XR1 dr gr ar 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.05 nf=1 m=2
XR2 dr gr ar 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.4  nf=1 m=2
XR3 dr gr ar 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4.0  nf=1 m=2

* the junction diode unit: anode (p-well) at 0, cathode k reverse-biased by vr
Vk  k  0 dc 0 ac 1
XD  0 k sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

.option num_threads=1
.control
set num_threads=1
set noaskquit
let w = 2*pi*3.6e9
* the gate's common mode, as .param pcm
let pcm = 1.37
setplot const
* MOS: anode 0-1.8 V in 50 mV steps; gate 1.37 V +- 0.6 V in 50 mV steps (the swing's table)
let va = 0
while va < 1.8 + 1e-6
  alter Va dc = $&va
  let vg = pcm - 0.6
  while vg < pcm + 0.6 + 1e-6
    alter Vg dc = $&vg
    ac lin 1 3.6e9 3.6e9
    let y = -i(Vg)
    setplot const
    let c = imag(ac1.y) / w
    let gr = real(ac1.y)
    echo "MOS $&va $&vg $&c $&gr"
    destroy all
    let vg = vg + 0.05
  end
  let va = va + 0.05
end
* small-signal figures at the gate's common mode, anode 0 and 1.8 V
alter Vg dc = $&pcm
alter Va dc = 0
ac lin 1 3.6e9 3.6e9
let y = -i(Vg)
setplot const
let cmax = imag(ac1.y) / w
let qmax = imag(ac1.y) / real(ac1.y)
destroy all
alter Va dc = 1.8
ac lin 1 3.6e9 3.6e9
let y = -i(Vg)
setplot const
let cmin = imag(ac1.y) / w
let qmin = imag(ac1.y) / real(ac1.y)
destroy all
let ratio = cmax / cmin
echo "FIG mos_cmax_f = $&cmax"
echo "FIG mos_cmin_f = $&cmin"
echo "FIG mos_ratio = $&ratio"
echo "FIG mos_q_model_at_cmax = $&qmax"
echo "FIG mos_q_model_at_cmin = $&qmin"
* channel resistance at the gate's common mode
dc Var 0 1.8 0.05
let r = 0.01 / (-i(Vdr))
let vv = v(ar)
let k = 0
while k < length(vv)
  let vk = vv[k]
  let rk = r[k]
  echo "RCH $&vk $&rk"
  let k = k + 1
end
setplot const
destroy all
* diode: reverse bias 0-2.4 V in 25 mV steps
let vr = 0
while vr < 2.4 + 1e-6
  alter Vk dc = $&vr
  ac lin 1 3.6e9 3.6e9
  let y = -i(Vk)
  setplot const
  let c = imag(ac1.y) / w
  let gr = real(ac1.y)
  echo "DIO $&vr $&c $&gr"
  destroy all
  let vr = vr + 0.025
end
alter Vk dc = 0
ac lin 1 3.6e9 3.6e9
let y = -i(Vk)
setplot const
let d0 = imag(ac1.y) / w
destroy all
alter Vk dc = 1.8
ac lin 1 3.6e9 3.6e9
let y = -i(Vk)
setplot const
let d1 = imag(ac1.y) / w
destroy all
let dratio = d0 / d1
let nunit = cmax / d0
echo "FIG dio_unit_c0_f = $&d0"
echo "FIG dio_unit_c18_f = $&d1"
echo "FIG dio_ratio = $&dratio"
echo "FIG dio_units_for_mos_cmax = $&nunit"
echo "PORT_VARACTOR_DONE"
.endc
.end
