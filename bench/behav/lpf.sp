* lpf_b -- the planned third-order loop filter (tanktune architecture,
* "Blocks", row lpf; design review DR-9) with the port list of lpf, as ideal
* R and C.  Used only by benches until the drawn filter (build/netlist/lpf.spice)
* replaces it (loop_behav.py --lpf real).
*   zero  1/(2 pi R1 C1)                    = 0.39 MHz (bandwidth/5)
*   pole  (C1 + C2)/(2 pi R1 C1 C2)         = 9.5 MHz
*   pole  1/(2 pi R3 C3)                    = 26.5 MHz (C3 without the VCO's load)
* preset (high) ties C1 and vctrl to vmid through 1 kohm switches.

.subckt lpf_b vss cpout vctrl preset vmid
R1   cpout n1 31k
C1   n1 vss 13p
C2   cpout vss 0.56p
R3   cpout vctrl 75k
C3   vctrl vss 0.08p
S1   n1 vmid preset vss lpf_sw
S3   vctrl vmid preset vss lpf_sw
.model lpf_sw sw(vt={vdd/2} vh=0.1 ron=1k roff=1e12)
.ends lpf_b
