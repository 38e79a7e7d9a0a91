#!/usr/bin/env python3
"""Closed loop of tanktune on behavioural blocks, any block swappable for its leaf.

Writes and runs one ngspice deck: ideal 120 MHz reference; vco -> div2 ->
six lobufs (I+, I-, Q+, Q- into 100 fF, feed, dummy) -> presc23/pscnt ->
dtc -> pfd/cp -> lpf -> vco; bias, saff; the fb-domain logic rtl/tt_fb.sv
(LMS off) run by Icarus through d_cosim (bench/tt_fb_cosim.sv), clocked by fb.  The band is preset to the one
whose centre (f at vctrl = 0.9 V, planned table: code 0 = 3.85 GHz, a
higher code a lower frequency, 33.3 MHz steps) is nearest the channel,
vctrl is preset by .ic to the behavioural oscillator's lock voltage, and
the reference leads the fb edges by --phase-ps (200 ps).

Two ngspice runs: a short one with vctrl forced (the loop open) that finds
the grid of fb edges, so the reference can be placed --phase-ps ahead of it
whatever blocks are real; then the closed loop for --tstop-us (2 us).  The
ref and fb edges and vctrl go to bench/lockcheck.py (the lock rule is in
its header).  Figures on stdout as `name = number`; chatter on stderr.
A run whose log shows a time-step failure or a d_cosim desync ("XSPICE
time is behind vtime") is run once more with the largest step 3 % shorter;
a second failure fails the bench.

  --real dtc,cp       those cells as transistors: build/netlist/<cell>.spice
                      (vco: spice/coil.spice + spice/vco.spice +
                      build/netlist/vco_core.spice), kit models from --header
  --lpf real          the drawn filter build/netlist/lpf.spice (same as
                      --real lpf)
  --band B, --vctrl-preset V
                      override the planned table's band and preset (a
                      transistor oscillator has its own table)
  --code N            force the DTC code to N (the accumulator still sets
                      mod): the phase error shows the accumulator's sawtooth
  --compare-code N    after the run, run again with the code forced to N and
                      overlay it in the plot (figures prefixed const_)

Channel: 1750-1840 MHz, N = f/120 MHz = nint + frac/2^16, nint 14 or 15.
DTC gain word = 16 T_LO / LSB, LSB = --dtc-fs-ps / 256 (600 ps at tt).
Exit status non-zero when the channel is out of range (nothing is
simulated), a simulation fails, or an edge or figure is missing.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import channel  # noqa: E402
import lockcheck  # noqa: E402

FREF = 120e6
CELLS = ["vco", "div2", "lobuf", "presc23", "pscnt", "dtc", "pfd", "cp",
         "lpf", "bias", "saff"]
# planned oscillator table (architecture "Blocks", vco_core): 16 bands,
# 3.85 GHz at code 0 down to 3.35 GHz at code 15, 60 MHz/V about 0.9 V
FTOP, FSTEP, KVCO = 3.85e9, 0.5e9 / 15, 60e6
CH_MIN, CH_MAX = channel.LO_MIN_MHZ, channel.LO_MAX_MHZ
RTRIM = 4            # DTC range trim preset (mid code 100); the LMS, off here, would step it


def log(*a):
    print(*a, file=sys.stderr)


def channel_plan(ch_mhz, fs_ps):
    """nint, frac, gain word (bench/channel.py), band, preset vctrl, exact VCO frequency."""
    w = channel.words(ch_mhz, dtc_lsb=fs_ps * 1e-12 / 256)
    f_lo = w["f_lo_exact"]
    f_vco = 2 * f_lo
    band = min(range(16), key=lambda b: abs(FTOP - b * FSTEP - f_vco))
    vpre = 0.9 + (f_vco - (FTOP - band * FSTEP)) / KVCO
    return dict(n=w["n"], nint=w["nint"], frac=w["frac"], f_lo=f_lo, f_vco=f_vco,
                gain=w["gain"], band=band, vpre=vpre)


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def rtl_vvp():
    """Compile the fb-domain logic (rtl/tt_fb.sv with accum and lms) and its d_cosim wrapper
    (bench/tt_fb_cosim.sv) when the image is missing or stale."""
    srcs = [os.path.join(HERE, "tt_fb_cosim.sv")] + [
        os.path.join(ROOT, "rtl", f) for f in ("tt_fb.sv", "accum.sv", "lms.sv")]
    out = os.path.join(ROOT, "build", "rtl", "tt_fb_cosim.vvp")
    if not os.path.exists(out) or os.path.getmtime(out) < max(map(os.path.getmtime, srcs)):
        os.makedirs(os.path.dirname(out), exist_ok=True)
        cmd = ["iverilog", "-g2012", "-o", out] + srcs
        log("loop_behav: " + " ".join(cmd))
        subprocess.run(cmd, check=True)
    return out


def includes(real, header, netlist, top=False):
    lines = []
    if header:
        lines.append(".include %s" % header)
    if netlist:
        lines.append(".include %s" % netlist)
    for cell in CELLS:
        if cell in real:
            if cell == "vco":
                lines += [".include %s/spice/coil.spice" % ROOT,
                          ".include %s/spice/vco.spice" % ROOT]
                if not netlist:
                    lines.append(".include %s/build/netlist/vco_core.spice" % ROOT)
            elif not netlist:
                lines.append(".include %s/build/netlist/%s.spice" % (ROOT, cell))
        else:
            lines.append(".include %s/behav/%s.sp" % (HERE, cell))
    if top:
        lines.append(".include %s/spice/pll_top.spice" % ROOT)
    return lines


def header_vdd(header):
    """The supply a header sets with .param vdd=..., else None."""
    if not header:
        return None
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", open(header).read(),
                  re.M | re.I)
    return float(m.group(1)) if m else None


def preset_source(a, mode, td_ref):
    """The preset control. With every block as transistors (--top) the loop starts as the
    sequencer leaves it: preset high through the operating point, released 0.5 ns before the
    first reference edge. Otherwise preset stays low and vctrl starts from .ic."""
    if a.top and mode in ("loop", "op"):
        t_rel = max(td_ref - 0.5e-9, 1e-9)
        return ("Vpre  preset 0 PWL(0 {vdd} %.6e {vdd} %.6e 0)" % (t_rel, t_rel + 50e-12))
    return "Vpre  preset 0 0"


def deck(p, a, mode, td_ref, code_const, datafile, tmax_ps):
    """The loop deck; mode 'cal' forces vctrl (loop open), 'loop' closes it."""
    real = set(a.real)
    name = {c: (c if c in real else c + "_b") for c in CELLS}
    T = 1 / FREF
    L = ["* tanktune loop, channel %.4f MHz (N = %.6f: nint %d, frac %d), "
         "band %d, vctrl preset %.4f V, %s"
         % (p["f_lo"] / 1e6, p["nint"] + p["frac"] / 65536, p["nint"], p["frac"],
            p["band"], p["vpre"], "open (first-edge run)" if mode == "cal"
            else "closed")]
    L += includes(real, a.header, a.netlist, a.top)
    if not header_vdd(a.header):
        L.append(".param vdd=%g" % a.vdd)
    L += [".options method=trap",
          "",
          "Vdd   vdd 0 {vdd}",
          "Ven   en 0 {vdd}",
          preset_source(a, mode, td_ref)]
    hi, lo = "{vdd}", "0"
    for i, b in zip((3, 2, 1, 0), bits(p["band"], 4)):
        L.append("Vb%d   band%d 0 %s" % (i, i, hi if b else lo))
    # rtrim preset (RTRIM), icp mid (1000), saff trim mid (1000)
    for i, b in zip((2, 1, 0), bits(RTRIM, 3)):
        L.append("Vrt%d  rtrim%d 0 %s" % (i, i, hi if b else lo))
    for i, b in zip((3, 2, 1, 0), (1, 0, 0, 0)):
        L.append("Vicp%d icp%d 0 %s" % (i, i, hi if b else lo))
        L.append("Vtr%d  trim%d 0 %s" % (i, i, hi if b else lo))
    if a.top:
        # every block as transistors, through the hand-written top level
        L += ["",
              "* the whole analog IP (spice/pll_top.spice); 100 fF of mixer load on each LO output;",
              "* pre_lvl tied low (level 0: the filter's own preset to vmid); ref_d, fb_d unloaded",
              "Xtop  vdd 0 ref en preset lo_ip lo_in lo_qp lo_qn",
              "+     band3 band2 band1 band0 icp3 icp2 icp1 icp0 rtrim2 rtrim1 rtrim0"
              " trim3 trim2 trim1 trim0",
              "+     code7 code6 code5 code4 code3 code2 code1 code0 mod1 mod0 fb sign vctrl",
              "+     0 0 ref_d fb_d pll_top",
              "Cip   lo_ip 0 100f",
              "Cin   lo_in 0 100f",
              "Cqp   lo_qp 0 100f",
              "Cqn   lo_qn 0 100f"]
        if mode == "cal":
            L.append("Vforce vctrl 0 %.6f" % p["vpre"])
        L.append("")
    else:
        vco_par = "" if "vco" in real else " f0=%.6e" % p["f_vco"]
        L += ["",
              "Xbias vdd 0 en ib0 ib1 ib2 ib3 vmid %s" % name["bias"],
              "Xvco  vdd 0 xp xn vctrl_vco band3 band2 band1 band0 ib0 %s%s"
              % (name["vco"], vco_par)]
        if mode == "cal":
            L.append("Vforce vctrl_vco 0 %.6f" % p["vpre"])
        else:
            L.append("Vlink vctrl vctrl_vco 0")
        L += ["Xdiv2 vdd 0 xp xn ip in qp qn ib1 %s" % name["div2"],
              "Xbip  vdd 0 ip in lo_ip %s" % name["lobuf"],
              "Xbin  vdd 0 in ip lo_in %s" % name["lobuf"],
              "Xbqp  vdd 0 qp qn lo_qp %s" % name["lobuf"],
              "Xbqn  vdd 0 qn qp lo_qn %s" % name["lobuf"],
              "Xbfd  vdd 0 ip in feed %s" % name["lobuf"],
              "Xbdm  vdd 0 qp qn lo_dum %s" % name["lobuf"],
              "Cip   lo_ip 0 100f",
              "Cin   lo_in 0 100f",
              "Cqp   lo_qp 0 100f",
              "Cqn   lo_qn 0 100f",
              "Xps   vdd 0 feed mc psout %s" % name["presc23"],
              "Xcnt  vdd 0 feed psout mod1 mod0 mc div %s" % name["pscnt"],
              "Xdtc  vdd 0 div fb code7 code6 code5 code4 code3 code2 code1 code0"
              " rtrim2 rtrim1 rtrim0 ib2 %s" % name["dtc"],
              "Xpfd  vdd 0 ref fb up upb dn dnb 0 %s" % name["pfd"],
              "Xcp   vdd 0 up upb dn dnb cpout icp3 icp2 icp1 icp0 ib3 %s" % name["cp"],
              "Xlpf  0 cpout vctrl preset vmid %s" % name["lpf"],
              "Xsaff vdd 0 fb ref trim3 trim2 trim1 trim0 sign %s" % name["saff"],
              ""]
    L += ["* reference: ideal 120 MHz, first rising edge --phase-ps before fb's"]
    if a.top and mode in ("loop", "op") and a.fb_starts_high:
        # fb rests high at the operating point: the reference rests high too, so that both
        # sides of the detector start alike (armed only once their inputs fall)
        L.append("* starts high like fb, falls half a period before its first rising edge")
        L.append("Vref  ref 0 PULSE({vdd} 0 %.6e 20p 20p %.6e %.9e)"
                 % (td_ref - T / 2, T / 2 - 20e-12, T))
    else:
        L.append("Vref  ref 0 PULSE(0 {vdd} %.6e 20p 20p %.6e %.9e)"
                 % (td_ref, T / 2 - 20e-12, T))
    L += ["",
          "* fb-domain logic (rtl/tt_fb.sv, LMS off) through d_cosim (bench/tt_fb_cosim.sv),",
          "* clocked by fb; rst_n falls at 0.1 ns and rises at 0.3 ns, before the first fb edge",
          "Vrst  rst_n 0 PWL(0 {vdd} 0.1n {vdd} 0.12n 0 0.3n 0 0.32n {vdd})",
          "Aacb  [fb rst_n sign] [dfb drst dsign] acc_in",
          ".model acc_in adc_bridge(in_low={vdd/2} in_high={vdd/2}"
          " rise_delay=1e-12 fall_delay=1e-12)",
          '* accum\'s pipeline loads on fb edges while rst_n is low (rtl/accum.sv, "Registers"); the',
          "* reset lies before the first fb edge, so the logic's clock is (fb AND rst_n) OR NOT rst_n:",
          '* fb masked 1 ps after rst_n falls, high 5 ps after, so one rising edge in the reset',
          "* whatever fb's level, and fb itself once rst_n is high",
          'Aprg  [dfb drst] dfbg pre_and',
          '.model pre_and d_and(rise_delay=1e-12 fall_delay=1e-12)',
          'Aprn  drst dnrst pre_inv',
          '.model pre_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12)',
          'Apre  [dfbg dnrst] dfbp pre_or',
          '.model pre_or d_or(rise_delay=1e-12 fall_delay=1e-12)',
          "Adhi  dhi acc_hi",
          ".model acc_hi d_pullup",
          "Adlo  dlo acc_lo",
          ".model acc_lo d_pulldown"]
    const = ["dhi" if b else "dlo" for b in
             bits(p["nint"], 5) + bits(p["frac"], 16) + bits(p["gain"], 12) + bits(RTRIM, 3)]
    L += ["* inputs: clk rst_n sign nint[4:0]=%d frac[15:0]=%d gain_preset[11:0]=%d"
          " rtrim_preset[2:0]=%d" % (p["nint"], p["frac"], p["gain"], RTRIM),
          "Aacc  [dfbp drst dsign %s]" % " ".join(const),
          "+     [dmod1 dmod0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 drt2 drt1 drt0] acc_rtl",
          "* outputs 0.3 ns after fb's edge (the flops' clock-to-output); with the LMS off the",
          "* logic's rtrim is its preset, which the sources Vrt* drive (defined before reset)",
          ".model acc_rtl d_cosim simulation=\"ivlng\" sim_args=[\"%s\"]"
          " delay=0.3e-9" % a.vvp,
          "Aaco  [dmod1 dmod0] [mod1 mod0] acc_out"]
    if code_const is None:
        L.append("Aacc2 [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]"
                 " [code7 code6 code5 code4 code3 code2 code1 code0] acc_out")
    else:
        L.append("* DTC code forced to %d (accumulator's code unused)" % code_const)
        for i, b in zip(range(7, -1, -1), bits(code_const, 8)):
            L.append("Vcode%d code%d 0 %s" % (i, i, hi if b else lo))
    L += [".model acc_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}"
          " t_rise=50e-12 t_fall=50e-12)",
          ""]
    if mode == "loop" and not a.top:
        L.append(".ic v(vctrl)=%.6f v(cpout)=%.6f" % (p["vpre"], p["vpre"]))
    tstop = a.cal_ns * 1e-9 if mode == "cal" else a.tstop_us * 1e-6
    tmax = tmax_ps * 1e-12
    optran = ["* where Newton fails, the operating point comes from a transient with the sources on",
              "* (10 us); with every block real the slow DTC filter is then preset (preset_state)",
              "optran 1 1 1 100n 10u 0"]
    if mode == "op":
        # the operating point alone, written as .ic lines for the closed-loop run (--top)
        return "\n".join(L + [".control", "set num_threads=1"] + optran
                         + ["op", "wrnodev %s" % datafile, "quit", ".endc", ".end"]) + "\n"
    uic = ""
    if mode == "loop" and a.top:
        # start from the preset state (operating_point, preset_state), taken as a whole
        # (uic): the transient's own operating point leaves the dynamic detector half set and
        # the pump draining the filter while it settles. The open-loop run that places the
        # reference keeps its own operating point: from uic the divider's first edges are
        # irregular while the tank rebuilds its swing
        L.append(".include %s" % a.op_ic)
        uic = " uic"
    L += [".save v(ref) v(fb) v(vctrl)" + (" i(Vdd)" if a.top else ""),
          ".control",
          "set num_threads=1",
          "set wr_singlescale",
          "set wr_vecnames",
          "option numdgt=15"] + optran + [
          "tran %.3e %.6e 0 %.3e%s" % (tmax, tstop, tmax, uic),
          "wrdata %s v(ref) v(fb) v(vctrl)" % datafile]
    if mode == "loop" and a.top:
        # supply current of the whole analog IP over lockcheck's window (the last 32 cycles)
        L += ["meas tran idd_avg avg i(Vdd) from=%.6e to=%.6e" % (tstop - 32 * T, tstop),
              "echo SUPPLY_A $&idd_avg"]
    L += [
          "quit",
          ".endc",
          ".end"]
    return "\n".join(L) + "\n"


SUPPLY = {}          # run name -> mean supply current (A) over the lock window (--top only)


def run(workdir, name, make_text, tmax_ps, cpu, keep=False):
    """Run a deck; on a time-step failure or a co-simulation desync (d_cosim
    cannot step back when ngspice rejects a step: "XSPICE time is behind
    vtime"), run it once more with the largest step 3 % shorter.  Two
    failures fail the run."""
    for attempt, tmax in enumerate((tmax_ps, 0.97 * tmax_ps)):
        try:
            return run_once(workdir, name, make_text(tmax), cpu, keep)
        except RuntimeError as exc:
            if attempt == 1:
                raise
            os.replace(os.path.join(workdir, name + ".log"),
                       os.path.join(workdir, name + ".fail.log"))
            log("loop_behav: %s; again with a %.3g ps largest step" % (exc, 0.97 * tmax_ps))


def ngspice(path, workdir, logfile):
    """ngspice -b on a deck; its exit code. No wall-clock bound [DR-19]: a run ends at its
    simulated stop time or when ngspice's own limits (time step, iteration counts) stop it."""
    return subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=logfile,
                          stderr=subprocess.STDOUT).returncode


def run_once(workdir, name, text, cpu, keep=False):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    data = os.path.join(workdir, name + ".dat")
    if os.path.exists(data):
        os.remove(data)
    # ngspice reads .spiceinit from its working folder before the deck
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset num_threads=1\n")
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    w0 = time.time()
    with open(os.path.join(workdir, name + ".log"), "w") as lf:
        rc = ngspice(path, workdir, lf)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[name] = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    log("loop_behav: %s: ngspice exit %d, %.1f s CPU, %.1f s wall"
        % (name, rc, cpu[name], time.time() - w0))
    logtxt = open(os.path.join(workdir, name + ".log")).read()
    if rc != 0 or not os.path.exists(data) or re.search(
            r"(^\s*Error|simulation\(s\) aborted|Timestep too small|"
            r"XSPICE time is behind vtime)", logtxt, re.M | re.I):
        raise RuntimeError("%s: simulation failed, see %s.log" % (name, name))
    m = re.search(r"^SUPPLY_A\s+(\S+)", logtxt, re.M)
    if m:
        SUPPLY[name] = -float(m.group(1))
    cols = lockcheck.read_wrdata(data)
    if not keep:
        os.remove(data)          # tens of MB a run: waveforms are not kept
    return cols


def operating_point(a, p, td, code, cpu):
    """Run the closed-loop deck's operating point alone and return the .ic file it wrote."""
    name = "op"
    path = os.path.join(a.workdir, name + ".sp")
    ic = os.path.join(a.workdir, name + ".ic")
    with open(path, "w") as f:
        f.write(deck(p, a, "op", td, code, ic, a.tmax_ps))
    if os.path.exists(ic):
        os.remove(ic)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(a.workdir, name + ".log"), "w") as lf:
        rc = ngspice(path, a.workdir, lf)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[name] = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    logtxt = open(os.path.join(a.workdir, name + ".log")).read()
    if rc != 0 or not os.path.exists(ic) or re.search(
            r"(^\s*Error|simulation\(s\) aborted)", logtxt, re.M | re.I):
        raise RuntimeError("operating point failed, see %s.log" % name)
    log("loop_behav: op: ngspice exit %d, %.1f s CPU" % (rc, cpu[name]))
    return preset_state(ic, a.vdd)


# The detector's cleared state (spice/pll_top.spice instance xpfd, xschem/pfd.sch): both
# one-input dynamic flops disarmed with their clocks high, outputs low, and the reset chain
# held by its off input (wired to preset, high here): r2 low, rst high.
PFD_CLEARED = {"xu": 0, "xd": 0, "ku": 0, "kd": 0, "mu": 1, "md": 1, "yu": 1, "yd": 1,
               "au": 0, "ad": 0, "bu": 1, "bd": 1, "eu": 0, "ed": 0, "fu": 0, "fd": 0,
               "r0": 0, "r1": 1, "r2p": 1, "r2": 0, "r3": 1, "r4": 0, "rst": 1}
PFD_PORTS = {"up": 0, "dn": 0, "upb": 1, "dnb": 1}
DTC_FILTER = ("ibm1", "ibm2", "ibm3", "ibf")          # the DTC's flicker filter (xschem/dtc.sch)
LPF_NODES = ("cpout", "xlpf.r1a", "xlpf.r1b", "xlpf.r1c", "xlpf.r1d", "xlpf.r1e", "xlpf.nc1")


def preset_state(ic, vdd):
    """The loop's starting state: the operating point as ngspice found it, with three parts put
    where the sequencer and a settled bias leave them (no other node is touched):
      - the DTC's flicker filter at its DC value, the voltage of its ib pin (no DC current flows
        in the filter; its time constant, near 100 us, is longer than the operating-point
        transient, doc/notes/dtc-bias-filter-startup.md);
      - the detector cleared (its dynamic flops have no DC state; the operating point can leave
        one side half set, holding the pump on);
      - the filter preset: vctrl, the pump node, R1 and C1 at vmid, where the preset switch holds
        them (doc/notes/loop-preset-against-pump.md: the switch itself cannot, while the pump runs).
    Writes NAME.preset.ic beside NAME.ic and returns its path."""
    lines = open(ic).read().splitlines()
    val = {}
    for ln in lines:
        m = re.match(r"\.ic v\((\S+)\) = (\S+)", ln)
        if m:
            val[m.group(1)] = float(m.group(2))
    for need in ("xtop.ib_dtc", "xtop.vmid"):
        if need not in val:
            raise RuntimeError("operating point lacks %s" % need)
    want = {"xtop.xdtc." + n: val["xtop.ib_dtc"] for n in DTC_FILTER}
    want.update({"xtop.xpfd." + n: v * vdd for n, v in PFD_CLEARED.items()})
    want.update({"xtop." + n: v * vdd for n, v in PFD_PORTS.items()})
    want.update({"xtop." + n: val["xtop.vmid"] for n in LPF_NODES})
    want["vctrl"] = val["xtop.vmid"]
    missing = [n for n in want if n not in val]
    if missing:
        raise RuntimeError("operating point lacks the nodes %s (pll_top, pfd, dtc or lpf changed?)"
                           % missing)
    out = []
    for ln in lines:
        m = re.match(r"\.ic v\((\S+)\) = ", ln)
        out.append(".ic v(%s) = %.6g" % (m.group(1), want[m.group(1)])
                   if m and m.group(1) in want else ln)
    path = ic[:-3] + ".preset.ic"
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return path


def place_reference(a, p, code, cpu):
    """Open loop, vctrl forced: find the grid of fb edges and return the
    delay of the reference pulse that puts its edges --phase-ps ahead."""
    T = 1 / FREF
    t, vref, vfb, vc = run(
        a.workdir, "cal",
        lambda tm: deck(p, a, "cal", 1.0, code, "cal.dat", tm),
        a.tmax_ps, cpu, a.keep)
    fb = lockcheck.rising_edges(t, vfb, a.vdd / 2)
    if len(fb) < 3:
        raise RuntimeError("first-edge run: %d fb edges in %g ns"
                           % (len(fb), a.cal_ns))
    # the grid of whole divisions, from the third edge (the first division
    # may be cut short by the blocks' start-up); the first reference edge is
    # the first grid point after 20 ps (the reference crosses vdd/2 10 ps
    # after its pulse starts)
    td = (fb[2] - a.phase_ps * 1e-12 - 10e-12 - 20e-12) % T + 20e-12
    a.fb_starts_high = vfb[0] > a.vdd / 2
    if a.top and a.fb_starts_high and td < T / 2 + 20e-12:
        td += T                  # room for the reference's falling edge before its first rise
    early = fb[fb < td]
    if len(early):
        log("loop_behav: %d fb edge(s) before the first reference edge: the "
            "pfd starts with dn set" % len(early))
    log("loop_behav: fb edges at %.4f, %.4f, %.4f ns; reference from %.4f ns"
        % (fb[0] * 1e9, fb[1] * 1e9, fb[2] * 1e9, td * 1e9))
    return td


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--channel", type=float, default=1776.0, help="LO channel, MHz")
    ap.add_argument("--real", default="", help="cells as transistors, e.g. dtc,cp")
    ap.add_argument("--lpf", choices=("behav", "real"), default="behav")
    ap.add_argument("--top", action="store_true",
                    help="every block as transistors through spice/pll_top.spice")
    ap.add_argument("--header", help="file with the kit models (real cells)")
    ap.add_argument("--netlist", help="one file holding all real cells")
    ap.add_argument("--vdd", type=float, default=1.8,
                    help="supply when the header sets no .param vdd")
    ap.add_argument("--dtc-fs-ps", type=float, default=600.0)
    ap.add_argument("--phase-ps", type=float, default=200.0,
                    help="initial phase error, ref ahead of fb")
    ap.add_argument("--tstop-us", type=float, default=2.0)
    ap.add_argument("--tmax-ps", type=float, default=4.0, help="largest time step")
    ap.add_argument("--cal-ns", type=float, default=30.0)
    ap.add_argument("--band", type=int,
                    help="band code instead of the planned table's choice")
    ap.add_argument("--vctrl-preset", type=float,
                    help="preset vctrl instead of the planned table's value")
    ap.add_argument("--code", type=int, help="force the DTC code")
    ap.add_argument("--compare-code", type=int,
                    help="also run with the code forced, overlaid in the plot")
    ap.add_argument("--workdir", default=os.environ.get(
        "SIGNOFF_DIR", os.path.join(ROOT, "build", "work", "loop", "run")))
    ap.add_argument("--png", help="plot of phase error and vctrl")
    ap.add_argument("--keep", action="store_true", help="keep the wrdata files")
    a = ap.parse_args()

    if not CH_MIN <= a.channel <= CH_MAX:
        log("loop_behav: channel %g MHz outside %g-%g MHz; nothing simulated"
            % (a.channel, CH_MIN, CH_MAX))
        return 2
    a.header = os.path.abspath(a.header) if a.header else None
    a.netlist = os.path.abspath(a.netlist) if a.netlist else None
    if header_vdd(a.header):
        a.vdd = header_vdd(a.header)       # edges are taken at vdd/2
    a.real = [c for c in a.real.split(",") if c]
    if a.top:
        a.real = list(CELLS)
    if a.lpf == "real" and "lpf" not in a.real:
        a.real.append("lpf")
    bad = [c for c in a.real if c not in CELLS]
    if bad:
        log("loop_behav: unknown cell(s) %s; cells are %s" % (bad, CELLS))
        return 2
    if a.real and not a.header:
        log("loop_behav: --real needs --header with the kit models")
        return 2
    for c in (a.code, a.compare_code):
        if c is not None and not 0 <= c <= 255:
            log("loop_behav: code %d outside 0-255" % c)
            return 2
    p = channel_plan(a.channel, a.dtc_fs_ps)
    # a transistor oscillator has its own table: the caller may give both
    if a.band is not None:
        if not 0 <= a.band <= 15:
            log("loop_behav: band %d outside 0-15" % a.band)
            return 2
        p["band"] = a.band
        p["vpre"] = 0.9 + (p["f_vco"] - (FTOP - a.band * FSTEP)) / KVCO
    if a.vctrl_preset is not None:
        p["vpre"] = a.vctrl_preset
    log("loop_behav: N = %.6f (nint %d, frac %d), f_vco %.6f GHz, band %d, "
        "vctrl preset %.4f V, gain word %d"
        % (p["nint"] + p["frac"] / 65536, p["nint"], p["frac"], p["f_vco"] / 1e9,
           p["band"], p["vpre"], p["gain"]))
    a.workdir = os.path.abspath(a.workdir)
    os.makedirs(a.workdir, exist_ok=True)
    try:
        a.vvp = rtl_vvp()
    except (OSError, subprocess.CalledProcessError) as exc:
        log("loop_behav: cannot compile rtl/tt_fb.sv: %s" % exc)
        return 1
    T = 1 / FREF
    cpu = {}
    figs = {}
    series = {}
    runs = [("loop", a.code)]
    if a.compare_code is not None:
        runs.append(("loop_const", a.compare_code))
    try:
        td = None
        for rname, code in runs:
            if td is None:
                td = place_reference(a, p, code, cpu)
                if a.top:
                    a.op_ic = operating_point(a, p, td, code, cpu)
            # a comparison run keeps the first run's reference, so both start
            # from the same edge times
            t, vref, vfb, vc = run(
                a.workdir, rname,
                lambda tm: deck(p, a, "loop", td, code, rname + ".dat", tm),
                a.tmax_ps, cpu, a.keep)
            fig, ser = lockcheck.analyse(lockcheck.rising_edges(t, vref, a.vdd / 2),
                                         lockcheck.rising_edges(t, vfb, a.vdd / 2),
                                         t, vc, T)
            figs[rname], series[rname] = fig, ser
    except (RuntimeError, ValueError, OSError) as exc:
        log("loop_behav: %s" % exc)
        return 1

    print("channel_mhz = %.6f" % (p["f_lo"] / 1e6))
    print("band = %d" % p["band"])
    print("gain_word = %d" % p["gain"])
    lockcheck.report(figs["loop"])
    print("cpu_s_per_us = %.4g" % (cpu["loop"] / a.tstop_us))
    if a.top:
        if "loop" not in SUPPLY:
            log("loop_behav: the supply-current measure is missing")
            return 1
        print("analog_mw = %.4g" % (SUPPLY["loop"] * a.vdd * 1e3))
    if "loop_const" in figs:
        for k, v in figs["loop_const"].items():
            print("const_%s = %.6g" % (k, v))
    if a.png:
        if a.top:
            title = ("transistor loop (pll_top, every block real), %.3f MHz, band %d"
                     % (p["f_lo"] / 1e6, p["band"]))
        else:
            title = ("behavioural loop, %.3f MHz, band %d%s"
                     % (p["f_lo"] / 1e6, p["band"],
                        ", real: " + ",".join(a.real) if a.real else ""))
        other = series.get("loop_const")
        lockcheck.plot(series["loop"], a.png, title, other,
                       "DTC code fixed at %s" % a.compare_code,
                       "DTC code fixed at %d" % a.code if a.code is not None
                       else "DTC cancelling")
    if "settle_ns" not in figs["loop"]:
        log("loop_behav: the phase error never stays inside %g ps"
            % lockcheck.ERR_MAX_PS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
