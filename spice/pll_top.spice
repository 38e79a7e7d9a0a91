* tanktune pll_top: every analog block of the synthesizer, wired as the architecture's loop.
* Hand-written above the xschem leaves (build/netlist/*.spice) and spice/vco.spice, which the deck
* includes first. The logic (rtl/, through ngspice d_cosim) sits outside this subcircuit in the
* deck and meets it at code*, mod*, fb, sign, pre_lvl*, ref_d and fb_d; the 100 fF mixer loads
* are the deck's too. The lock detector's delay lines are the kit's sky130hd cells, whose SPICE
* netlist (the kit's, under $PDK_ROOT; ngspice expands the variable) this file includes.
*
* Ports
*   vdd vss          supply
*   ref              120 MHz reference, CMOS
*   en preset        bias enable; preset ties vctrl and C1 to vmid (band search, reset), or vctrl
*                    to a level (pre_lvl), and holds the detector cleared (pfd off), so the pump
*                    is off meanwhile
*   lo_ip lo_in lo_qp lo_qn    quadrature LO outputs (each into 100 fF outside)
*   band3..0         oscillator band          icp3..0   pump current trim
*   rtrim2..0        DTC range trim           trim3..0  SAFF fine delay
*   code7..0 mod1 mod0   from the accumulator (fb domain)
*   fb sign vctrl    feedback edge (DTC output), phase sign, control voltage (observation)
*   pre_lvl1 pre_lvl0  preset level while preset is high: 0 vmid, 1 0.42 V, 2 1.38 V (the band's
*                    gain count [DR-14]); 3 is never set by the logic
*   ref_d fb_d       ref and fb each through two sky130hd dlygate4sd3_1, about 1 ns, for the lock
*                    detector's error window (pe_ok) [DR-11]; each into one flop's clock pin
*   ready            1 once both start-up bypasses have opened: the DTC's bias filter (about
*                    3.1-3.5 us after the bias) and the oscillator core's tail filter (3.3-4.1 us,
*                    extracted core); for the logic's sync2 (rtl/tt_logic.sv), so the band search
*                    opens only with the tail and the DTC up [DR-23]; 0 while en is low

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt pll_top vdd vss ref en preset lo_ip lo_in lo_qp lo_qn
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0 rtrim2 rtrim1 rtrim0 trim3 trim2 trim1 trim0
+ code7 code6 code5 code4 code3 code2 code1 code0 mod1 mod0 fb sign vctrl
+ pre_lvl1 pre_lvl0 ref_d fb_d ready

* bias: ib0 -> oscillator, ib1 -> divide-by-2, ib2 -> DTC, ib3 -> pump; vmid for the preset (level 0)
xbias  vdd vss en ib_vco ib_div ib_dtc ib_cp vmid bias

* oscillator (core + pi coil) at 3.50-3.68 GHz
xvco   vdd vss xp xn vctrl band3 band2 band1 band0 ib_vco rdy_vco vco

* CML divide-by-2: I and Q at the LO
xdiv2  vdd vss xp xn ip in qp qn ib_div div2

* LO buffers: four outputs, the prescaler feed on I, and a dummy on Q so I and Q see equal loads
xbip   vdd vss ip in lo_ip lobuf
xbin   vdd vss in ip lo_in lobuf
xbqp   vdd vss qp qn lo_qp lobuf
xbqn   vdd vss qn qp lo_qn lobuf
xbfeed vdd vss ip in ick   lobuf
xbdum  vdd vss qn qp qdum  lobuf

* 2/3 prescaler and program/swallow counter: /14, /15, /16 of the I clock; div retimed on ick
xpre   vdd vss ick mc pout presc23
xcnt   vdd vss ick pout mod1 mod0 mc div pscnt

* DTC on the divider edge: its output is fb, the loop's feedback edge and the logic's clock
xdtc   vdd vss div fb code7 code6 code5 code4 code3 code2 code1 code0 rtrim2 rtrim1 rtrim0 ib_dtc rdy_dtc dtc

* detector, pump and passive third-order filter
xpfd   vdd vss ref fb up upb dn dnb preset pfd
xcp    vdd vss up upb dn dnb cpout icp3 icp2 icp1 icp0 ib_cp cp
xlpf   vss cpout vctrl pf vmid lpf

* preset level select: pf (the filter's own preset to vmid) only at level 0; at levels 1 and 2 the
* 0.42 / 1.38 V taps of a 7:16:7 string drive vctrl, the pump off meanwhile (pfd held by preset)
xprl   vdd vss preset pre_lvl1 pre_lvl0 pf vctrl prelvl

* lock detector's delay lines [DR-11]: two dlygate4sd3_1 each (about 1 ns at tt; the kit's Liberty
* gives 1.03 / 2.00 / 0.72 ns at tt / ss / ff), their inputs one cell's load on ref and on fb
xdr1   ref vss vss vdd vdd rd1   sky130_fd_sc_hd__dlygate4sd3_1
xdr2   rd1 vss vss vdd vdd ref_d sky130_fd_sc_hd__dlygate4sd3_1
xdf1   fb  vss vss vdd vdd fd1   sky130_fd_sc_hd__dlygate4sd3_1
xdf2   fd1 vss vss vdd vdd fb_d  sky130_fd_sc_hd__dlygate4sd3_1

* ready = rdy_dtc AND rdy_vco, each leaf's timer state (an inverter on its bypass gate); one
* sky130hd and2_1, a kit cell as the delay lines are: its inputs are one small gate on each
* leaf's inverter, and its output drives the logic's sync2 flop
xrdy   rdy_dtc rdy_vco vss vss vdd vdd ready sky130_fd_sc_hd__and2_1

* sign of the phase error, clocked by fb, sampling ref [DR-3]
xsaff  vdd vss fb ref trim3 trim2 trim1 trim0 sign saff
.ends pll_top
