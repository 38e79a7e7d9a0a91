* accum through d_cosim (Icarus): code and mod on five fb edges
* Channel 1776 MHz: nint 14, frac 52429 (f = 0.8), gain 3844 (1/16 code per LO period).
* Law (rtl/accum.sv, header): x = gain/32 + (r - 1/2) gain/16 = 120.125 + (r - 1/2) 240.25,
* r the new residue; first-order noise-shaped truncation v = x + e, code = floor(v), e = v - code,
* e starting at 1/2.  After reset (code 128, mod 1, residue 1/2) the residues run
* 0.3 0.1 0.9 0.7 0.5, so x = 72.08 24.03 216.23 168.18 120.13 and, with e carried,
* v = 72.58 24.60 216.83 169.00 120.13: the edges give code 72 24 216 169 120 and mod
* (nint - 14 + carry) 1 1 0 1 1 (by hand).  (Before e572d4a, which put the code's centre at
* gain/32 in place of 128, the codes were 80 32 224 176 128.)
* Needs build/rtl/accum.vvp:  iverilog -g2012 -o build/rtl/accum.vvp rtl/accum.sv
* Run from the repository root:  ngspice -b tests/cases/accum_cosim.sp
* Prints accum_errors = number of wrong samples (0 expected), and
* accum_tco_ns = clk rising (vdd/2) to code bit 6 at vdd/2 (bit 6 rises at the first edge,
* 128 -> 72; negative: a measure failed).
.param vdd=1.8
Vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 4.1167n 8.3333n)
Vrst rst_n 0 PWL(0 {vdd} 0.1n {vdd} 0.12n 0 0.3n 0 0.32n {vdd})
Ain  [clk rst_n] [dclk drst] cin
.model cin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Ahi  dhi chi
.model chi d_pullup
Alo  dlo clo
.model clo d_pulldown
* inputs: clk rst_n nint[4:0]=01110 frac[15:0]=1100110011001101 gain[11:0]=111100000100 dith=0
* accum's pipeline loads on fb edges while rst_n is low (rtl/accum.sv, "Registers"); the
* reset lies before the first fb edge, so the logic's clock is (fb AND rst_n) OR NOT rst_n:
* fb masked 1 ps after rst_n falls, high 5 ps after, so one rising edge in the reset
* whatever fb's level, and fb itself once rst_n is high
Aprg  [dclk drst] dclkg pre_and
.model pre_and d_and(rise_delay=1e-12 fall_delay=1e-12)
Aprn  drst dnrst pre_inv
.model pre_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12)
Apre  [dclkg dnrst] dclkp pre_or
.model pre_or d_or(rise_delay=1e-12 fall_delay=1e-12)
Aacc [dclkp drst dlo dhi dhi dhi dlo
+     dhi dhi dlo dlo dhi dhi dlo dlo dhi dhi dlo dlo dhi dhi dlo dhi
+     dhi dhi dhi dhi dlo dlo dlo dlo dlo dhi dlo dlo dlo]
+    [m1 m0 c7 c6 c5 c4 c3 c2 c1 c0 rh] acc
.model acc d_cosim simulation="ivlng" sim_args=["build/rtl/accum.vvp"] delay=0.3e-9
Aout [m1 m0 c7 c6 c5 c4 c3 c2 c1 c0] [am1 am0 ac7 ac6 ac5 ac4 ac3 ac2 ac1 ac0] cout
.model cout dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.control
set num_threads=1
tran 10p 50n 0 10p
let code = (128*ac7 + 64*ac6 + 32*ac5 + 16*ac4 + 8*ac3 + 4*ac2 + 2*ac1 + ac0)/1.8
let mod = (2*am1 + am0)/1.8
let errs = 0
* sample just before each next edge (edges at 5.025 + k 8.3333 ns)
* a failed meas keeps its old value: preset each to an impossible one
let cr = -1
let mr = -1
meas tran cr find code at=4n
meas tran mr find mod at=4n
if cr ne 128 or mr ne 1
  let errs = errs + 1
end
compose ec values 72 24 216 169 120
compose em values 1 1 0 1 1
let k = 0
while k < 5
  let ts = 5.025e-9 + (k + 1)*8.3333e-9 - 1e-9
  let cs = -1
  let ms = -1
  meas tran cs find code at=$&ts
  meas tran ms find mod at=$&ts
  if abs(cs - ec[k]) > 0.01 or abs(ms - em[k]) > 0.01
    let errs = errs + 1
  end
  let k = k + 1
end
let tclk = 1
let tc4 = 0
meas tran tclk when v(clk)=0.9 rise=1
meas tran tc4 when v(ac6)=0.9 cross=1
let tco = (tc4 - tclk)*1e9
echo accum_errors = $&errs
echo accum_tco_ns = $&tco
.endc
.end
