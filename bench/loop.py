#!/usr/bin/env python3
"""loop bench: the corner's whole transistor deck locks from preset codes with a phase error.

Every analog block is its transistor leaf, wired by the hand-written spice/pll_top.spice, and the
fb-domain logic (rtl/tt_fb.sv, LMS off, through bench/tt_fb_cosim.sv) acts through d_cosim,
clocked by fb. What the logic does not yet do
(band search, LMS) is preset here, from this corner's own transistors, in this same run:

  1. band and vctrl preset: the IP as built (pll_top, loop open, vctrl forced) runs in every band
     at 0.9 V and the two bands nearest the channel once more at a second voltage; the band whose
     interpolated lock voltage lies nearest 0.9 V is chosen (what the band search's final choice
     of the nearer band does).
     The oscillator is measured in place, loaded by its own divider, because the vco bench's
     doubled wire estimate moves its frequency by about 2 % (doc/notes/loop-band-preset-load.md);
  2. DTC gain word: the converter alone runs at codes 0 and 255 at the range trim the loop uses,
     and the preset gain word is 16 T_LO / LSB (1/16 code per LO period) with this corner's LSB\n     (what the LMS, off in this bench, would trim);
  3. the closed loop (bench/loop_behav.py --top, the deck writer shared with the behavioural loop)
     from the preset state: ngspice's operating point of the whole deck, with the DTC's slow bias
     filter at its DC value, the detector cleared and the filter at vmid, as the preset leaves it
     (loop_behav.preset_state), started as a whole; the reference edges are placed 200 ps ahead
     of the grid of fb edges of an open-loop run (the third fb edge on). The restart of the tank
     from that state makes the first edges irregular, so the phase error the loop first sees is
     larger than 200 ps. It runs 2 us and bench/lockcheck.py judges lock (its header holds the
     rule).

Figures: locked, phase_err_ps, phase_rms_ps, phase_pp_ps, settle_ns, vctrl_v (lockcheck); band,
gain_word, cpu_s_per_us, analog_mw (supply power of the whole analog IP over the lock window);
vctrl_expected_v (the band preset's estimate of the lock voltage), dtc_lsb_ps. The channel comes
from CHANNEL_MHZ (default 1776 MHz); TANKTUNE_PLOT names a PNG of the lock transient. Exit
non-zero when any simulation fails or a figure is missing.

Cost at tt: 210-250 CPU s per simulated us with the session's ngspice build, 871 with the stock
build that CI runs (signoff sim ... loop --corner tt, 2026-12-21; doc/notes/loop-bench-cost.md):
about 33 minutes for the corner in CI, over the specification's 30 minutes past which the two-run
form stands in (listed in signoff/pending as loop-two-run-form).
"""
import concurrent.futures as cf
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import channel  # noqa: E402

HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
WORK = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "work", "loop", "tr"))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
CHANNEL_MHZ = float(os.environ.get("CHANNEL_MHZ", "1776"))
PLOT = os.environ.get("TANKTUNE_PLOT")
JOBS = int(os.environ.get("LOOP_JOBS", "2"))

V_LO, V_HI = 0.66, 1.14          # two control voltages per band for the band preset
V_TARGET = 0.9                   # the band whose lock point lies nearest mid-range (vmid)
RTRIM = 4                        # range trim the loop uses (mid code, 100)
TMAX_PS = 5.5                    # largest step: 50 a cycle at 3.64 GHz (trap)
TSTOP_US = 2.0                   # settling (0.3-1.2 us), its slow tail, lockcheck's 32-cycle window


def log(*a):
    print(*a, file=sys.stderr)


OPEN_DECK = """* loop bench: the oscillator as loaded in the IP, band {band}, vctrl {vc} V (loop open)
.include {header}
.include {netlist}
.include {root}/spice/coil.spice
.include {root}/spice/vco.spice
.include {root}/spice/pll_top.spice
.option method=trap
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpre preset 0 0
Vref ref 0 0
Vc vctrl 0 {vc}
{levels}
Xtop vdd 0 ref en preset lo_ip lo_in lo_qp lo_qn
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0 rtrim2 rtrim1 rtrim0 trim3 trim2 trim1 trim0
+ code7 code6 code5 code4 code3 code2 code1 code0 mod1 mod0 fb sign vctrl pll_top
Cip lo_ip 0 100f
Cin lo_in 0 100f
Cqp lo_qp 0 100f
Cqn lo_qn 0 100f
.tran {tmax} {tstop} 0 {tmax}
.control
set num_threads=1
run
meas tran t1 when v(lo_ip)={vhalf} rise=1 from={t0}
meas tran t2 when v(lo_ip)={vhalf} rise={n1} from={t0}
echo RESULT $&t1 $&t2
.endc
.end
"""
T0, N_LO = 12e-9, 16             # LO edges measured after 12 ns (start-up), over 16 periods
F_LO_MIN = 1.4e9                 # the run is long enough for LO periods down to this frequency


def run_pair(path):
    """Run a deck in its folder; the two numbers of its RESULT line, or None when ngspice fails
    or a measure is missing. The log goes beside the deck."""
    # no wall-clock bound [DR-19]: the run ends at its simulated stop time or by ngspice's limits
    r = subprocess.run(["ngspice", "-b", path], cwd=os.path.dirname(path),
                       capture_output=True, text=True)
    with open(path[:-3] + ".log", "w") as f:
        f.write(r.stdout + r.stderr)
    m = re.search(r"^RESULT\s+(\S+)\s+(\S+)", r.stdout, re.M)
    if r.returncode != 0 or not m:
        return None
    try:
        return float(m.group(1)), float(m.group(2))
    except ValueError:
        return None


def levels(band, code=128, mod=1):
    """DC levels for the digital ports: band, mid trims, a fixed DTC code and modulus."""
    words = {"band": (band, 4), "icp": (8, 4), "rtrim": (RTRIM, 3), "trim": (8, 4),
             "code": (code, 8), "mod": (mod, 2)}
    out = []
    for name, (value, width) in words.items():
        for i in range(width):
            out.append("V%s%d %s%d 0 %s" % (name, i, name, i, "{vdd}" if value >> i & 1 else "0"))
    return "\n".join(out)


def lo_freq_ghz(band, vc):
    """LO frequency (GHz) of the IP with vctrl forced, or None when the run fails."""
    name = "open_b%02d_v%.3f" % (band, vc)
    path = os.path.join(WORK, "bands", name + ".sp")
    tmax = 1 / (3.6e9 * 50)
    with open(path, "w") as f:
        f.write(OPEN_DECK.format(band=band, vc=vc, header=HEADER, netlist=NETLIST, root=ROOT,
                                 vdd=VDD, levels=levels(band), tmax=tmax,
                                 tstop=T0 + (N_LO + 2) / F_LO_MIN, t0=T0, vhalf=VDD / 2,
                                 n1=N_LO + 1))
    t = run_pair(path)
    return None if t is None else N_LO / (t[1] - t[0]) / 1e9


def band_preset(f_lo_ghz):
    """(band, vctrl): the band whose lock voltage, interpolated between V_LO and V_HI in the IP
    as built at this corner, lies nearest V_TARGET."""
    os.makedirs(os.path.join(WORK, "bands"), exist_ok=True)
    with open(os.path.join(WORK, "bands", ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset num_threads=1\n")
    with cf.ThreadPoolExecutor(max_workers=JOBS) as ex:
        first = {b: ex.submit(lo_freq_ghz, b, V_TARGET) for b in range(16)}
        f_mid = {b: fut.result() for b, fut in first.items()}
    bad = [b for b, f in f_mid.items() if f is None]
    if bad:
        raise RuntimeError("open-loop runs failed in bands %s" % bad)
    near = sorted(range(16), key=lambda b: abs(f_mid[b] - f_lo_ghz))[:2]
    best = None
    for b in near:
        v2 = V_HI if f_mid[b] < f_lo_ghz else V_LO
        f2 = lo_freq_ghz(b, v2)
        if f2 is None:
            raise RuntimeError("open-loop run failed in band %d at %.2f V" % (b, v2))
        k = (f2 - f_mid[b]) / (v2 - V_TARGET)
        if k <= 0:
            raise RuntimeError("band %d: LO gain %.4g GHz/V is not positive" % (b, k))
        v = V_TARGET + (f_lo_ghz - f_mid[b]) / k
        log("loop: band %2d  LO %.5f GHz at %.2f V, %.5f GHz at %.2f V: lock at %.3f V"
            % (b, f_mid[b], V_TARGET, f2, v2, v))
        if best is None or abs(v - V_TARGET) < abs(best[1] - V_TARGET):
            best = (b, v)
    return best


DTC_DECK = """* loop bench: DTC delay at code {code}, range trim {rtrim}
.include {header}
.include {netlist}
.option method=trap
Vdd vdd 0 {vdd}
Ib vdd ib 20u
Vin in 0 PULSE(0 {vdd} 1n 40p 40p {thalf} {tref})
{levels}
Xd vdd 0 in out code7 code6 code5 code4 code3 code2 code1 code0 rtrim2 rtrim1 rtrim0 ib dtc
* fb's load in the IP: detector, sign flop and wiring
Cl out 0 10f
.tran 2p {tstop} 0 2p
.control
set num_threads=1
run
meas tran tin when v(in)={vhalf} rise=3
meas tran tout when v(out)={vhalf} rise=3
echo RESULT $&tin $&tout
.endc
.end
"""


def dtc_delay_ps(code):
    """Input-to-output delay of the DTC at a code (third edge), or None when the run fails."""
    d = os.path.join(WORK, "dtc")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset num_threads=1\n")
    bits = "\n".join("Vc%d code%d 0 %s" % (i, i, "{vdd}" if code >> i & 1 else "0") for i in range(8))
    bits += "\n" + "\n".join("Vr%d rtrim%d 0 %s" % (i, i, "{vdd}" if RTRIM >> i & 1 else "0")
                             for i in range(3))
    path = os.path.join(d, "dtc_%03d.sp" % code)
    tref = 1 / 120e6
    with open(path, "w") as f:
        f.write(DTC_DECK.format(code=code, rtrim=RTRIM, header=HEADER, netlist=NETLIST, vdd=VDD,
                                levels=bits, thalf=tref / 2 - 40e-12, tref=tref,
                                tstop=1e-9 + 3 * tref, vhalf=VDD / 2))
    t = run_pair(path)
    return None if t is None else (t[1] - t[0]) * 1e12


def dtc_lsb_ps():
    """This corner's DTC step at the loop's range trim: (delay(255) - delay(0)) / 255."""
    d0, d255 = dtc_delay_ps(0), dtc_delay_ps(255)
    if d0 is None or d255 is None:
        raise RuntimeError("DTC runs failed (code 0: %s, code 255: %s)" % (d0, d255))
    return (d255 - d0) / 255


def main():
    if not HEADER or not NETLIST:
        log("loop: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff sim)")
        return 2
    try:
        w = channel.words(CHANNEL_MHZ)
    except channel.ChannelError as err:
        log("loop: %s" % err)
        return 2
    os.makedirs(WORK, exist_ok=True)
    try:
        band, vpre = band_preset(w["f_lo"] / 1e9)
        lsb_ps = dtc_lsb_ps()
    except RuntimeError as err:
        log("loop: %s" % err)
        return 1
    log("loop: band %d, vctrl preset %.4f V, DTC LSB %.4f ps" % (band, vpre, lsb_ps))
    cmd = [sys.executable, os.path.join(HERE, "loop_behav.py"), "--top",
           "--channel", repr(CHANNEL_MHZ), "--header", HEADER, "--netlist", NETLIST,
           "--band", str(band), "--vctrl-preset", "%.6f" % vpre,
           "--dtc-fs-ps", "%.6f" % (lsb_ps * 256), "--tmax-ps", "%.3f" % TMAX_PS, "--cal-ns", "50",
           "--tstop-us", "%.3f" % TSTOP_US,
           "--workdir", os.path.join(WORK, "loop")]
    if PLOT:
        cmd += ["--png", os.path.join(ROOT, PLOT)]
    log("loop: " + " ".join(cmd))
    r = subprocess.run(cmd, stdout=subprocess.PIPE, text=True)
    sys.stdout.write(r.stdout)
    if r.returncode != 0 or "locked = " not in r.stdout:
        log("loop: the closed-loop run failed (exit %d)" % r.returncode)
        return 1
    print("vctrl_expected_v = %.4f" % vpre)
    print("dtc_lsb_ps = %.4f" % lsb_ps)
    return 0


if __name__ == "__main__":
    sys.exit(main())
