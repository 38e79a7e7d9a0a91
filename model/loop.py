"""tanktune loop law: open-loop gain, bandwidth, phase margin and phase-step response.

Every figure this file gives is a model estimate, from block figures measured by the model
bench (bench/model.py) at one corner and written to its blocks.json.

The loop law of the architecture (section "Model"), K_VCO in Hz/V at the oscillator [DR-7],
the detector's measured small-signal gain k_pd [DR-14]:

    G(s) = k_pd * Icp * Z(s) * K_VCO / (2 N s)

N = f_LO / f_ref and the 2 is the divide-by-2 between oscillator and LO.  Phase is counted in
cycles, so no 2 pi appears: the pump gives k_pd * Icp per cycle of error, the oscillator moves
K_VCO cycles per second per volt.

Z(s) is the lpf leaf as drawn [DR-9]: C2 shunt at the pump node, R1 in series with C1 shunt at
the pump node, R3 on to vctrl, where C3 and the oscillator's measured vctrl load sit:

    tau1 = R1 C1,  tau3 = R3 (C3 + C_load)
    Y(s) = s C2 + s C1 / (1 + s tau1) + s C3' / (1 + s tau3)
    Z(s) = 1 / (Y(s) (1 + s tau3))  =  (1 + s tau1) / (s P(s))
    P(s) = C2 (1 + s tau1)(1 + s tau3) + C1 (1 + s tau3) + C3' (1 + s tau1)

so G(s) = K (1 + s tau1) / (s^2 P(s)) with K = k_pd Icp K_VCO / (2 N), and the phase error
after a reference step follows E(s) = 1 / (1 + G(s)) = s^2 P / (s^2 P + K (1 + s tau1)).

Bandwidth is the unity-gain frequency of G; phase margin is 180 deg + arg G there.

API (tanktune interfaces, section 4):
    loop_from_blocks(blocks, band, channel_hz, icp_code) -> Loop
    phase_step(loop, t_s, step_s) -> phase error (s) at the fb edge after a reference step
"""
import argparse
import json
import math
import os
import re
from dataclasses import dataclass

import numpy as np

F_REF = 120e6          # reference, Hz
VCTRL_WINDOW = (0.42, 1.38)   # control range the gain rows hold over [DR-5]


@dataclass
class Loop:
    kpd: float         # detector gain, share of Icp per unit of phase error
    icp: float         # pump current, A
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float          # C3 of the filter plus the oscillator's vctrl load, F
    kvco: float        # oscillator gain, Hz/V
    n: float           # LO / reference

    @property
    def k(self):
        """K = k_pd Icp K_VCO / (2 N), in A Hz / V."""
        return self.kpd * self.icp * self.kvco / (2.0 * self.n)


def z_filter(loop, s):
    """Transimpedance from pump current to vctrl (ohm) at complex s (rad/s)."""
    y = s * loop.c2 + s * loop.c1 / (1 + s * loop.r1 * loop.c1) + s * loop.c3 / (1 + s * loop.r3 * loop.c3)
    return 1.0 / (y * (1 + s * loop.r3 * loop.c3))


def open_loop(loop, f):
    """G(j 2 pi f), dimensionless."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return loop.kpd * loop.icp * z_filter(loop, s) * loop.kvco / (2.0 * loop.n * s)


def crossover(loop):
    """Unity-gain frequency (Hz) and phase margin (deg); |G| falls monotonically, so a fixed
    80-step bisection in log f between 1 kHz and 1 GHz finds it."""
    lo, hi = 1e3, 1e9
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if abs(open_loop(loop, mid)) > 1.0:
            lo = mid
        else:
            hi = mid
    fc = math.sqrt(lo * hi)
    return fc, 180.0 + math.degrees(np.angle(open_loop(loop, fc)))


def _polys(loop):
    """Numerator and denominator of E(s)/s = s P(s) / (s^2 P(s) + K (1 + s tau1)), highest power first."""
    t1 = loop.r1 * loop.c1
    t3 = loop.r3 * loop.c3
    p = np.polyadd(loop.c2 * np.polymul([t1, 1], [t3, 1]),
                   loop.c1 * np.array([t3, 1.0]) + loop.c3 * np.array([t1, 1.0]))
    s2p = np.polymul([1, 0, 0], p)
    den = np.polyadd(s2p, loop.k * np.array([t1, 1.0]))
    num = np.polymul([1, 0], p)
    return num, den


def phase_step(loop, t_s, step_s):
    """Phase error at the fb edge, in seconds, after the reference moves by step_s at t = 0.

    The error is fb's edge time minus the reference edge's new place (fb late is positive, as
    the pump's up): it jumps to step_s at t = 0+ and returns to zero as the loop pulls fb along.  Exact step response of
    E(s) = 1/(1 + G(s)) by partial fractions (its poles are distinct for any real filter).
    """
    num, den = _polys(loop)
    poles = np.roots(den)
    dden = np.polyder(den)
    res = np.polyval(num, poles) / np.polyval(dden, poles)
    t = np.asarray(t_s, dtype=float)
    e = np.real(np.sum(res[:, None] * np.exp(np.outer(poles, np.clip(t, 0, None))), axis=0))
    return np.where(t >= 0, step_s * e, 0.0)


def closed_loop_noise_transfer(loop, f):
    """|1/(1+G)|^2 and |G/(1+G)|^2 at f (Hz): the oscillator's noise goes through the first,
    every source at the detector's input (reference, pump, DTC) through N times the second."""
    g = open_loop(loop, f)
    return np.abs(1.0 / (1.0 + g)) ** 2, np.abs(g / (1.0 + g)) ** 2


# ---- the loop at a channel, from the blocks measured at one corner ---------------------------

def band_curve(blocks, band):
    """Oscillator frequency (Hz) against vctrl (V) in one band, as measured by the slow ramp."""
    v = np.asarray(blocks["vco"]["vctrl_v"], dtype=float)
    f = np.asarray(blocks["vco"]["f_hz"][band], dtype=float)
    return v, f


def local_gain(v, f, vc):
    """K_VCO (Hz/V) at vc from the measured curve: slope over the 80 mV around vc [DR-10]."""
    lo, hi = max(v[0], vc - 0.04), min(v[-1], vc + 0.04)
    return (np.interp(hi, v, f) - np.interp(lo, v, f)) / (hi - lo)


def lock_point(blocks, band, channel_hz):
    """vctrl at which the band puts the oscillator on 2 x channel, or None outside its reach."""
    v, f = band_curve(blocks, band)
    fo = 2.0 * channel_hz
    if not (f.min() <= fo <= f.max()):
        return None
    return float(np.interp(fo, f, v))     # f rises with vctrl (vco bench checks monotonic)


def icp_amps(blocks, icp_code):
    """Pump current at a trim code, from the measured current at each code."""
    by_code = blocks["pump"].get("icp_by_code_a")
    if by_code:
        return float(by_code[int(icp_code)])
    p = blocks["pump"]
    return p["icp_a"] * (1.0 + p["icp_step"] * (icp_code - p["icp_code"]))


def loop_from_blocks(blocks, band, channel_hz, icp_code, vctrl=None):
    """The loop on one channel in one band at one pump trim; K_VCO at the lock point (or at
    vctrl when given)."""
    v, f = band_curve(blocks, band)
    vc = vctrl if vctrl is not None else lock_point(blocks, band, channel_hz)
    if vc is None:
        raise ValueError(f"band {band} cannot reach {channel_hz / 1e6:.2f} MHz")
    lpf = blocks["lpf"]
    return Loop(kpd=blocks["pump"]["kpd"], icp=icp_amps(blocks, icp_code),
                r1=lpf["r1"], c1=lpf["c1"], c2=lpf["c2"], r3=lpf["r3"],
                c3=lpf["c3"] + blocks["vco"]["vctrl_load_f"],
                kvco=local_gain(v, f, vc), n=channel_hz / F_REF)


# ---- the pump trim the logic sets from the band's gain [DR-14] -------------------------------

GAIN_WINDOW = 512       # reference cycles of each band-gain count (rtl/band_search.sv, step 3)
REGS_SV = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "regs.sv")


def reset_dn(path=REGS_SV):
    """The pump-trim target dn the logic holds after reset (rtl/regs.sv, register 7), read from
    the register block itself so that the model and the logic cannot disagree."""
    with open(path) as fh:
        found = re.findall(r"\bdn\s*<=\s*8'd(\d+)\s*;", fh.read())
    if len(found) != 1:
        raise RuntimeError(f"{path}: expected one reset value of dn, found {len(found)}")
    return int(found[0])


DN = reset_dn()


def gain_count(blocks, band, channel_hz):
    """gdev as band_search counts it: the fb edges in 512 reference cycles with the filter preset
    to 1.38 V less those with it at 0.42 V, fb = F(v) / (2 N), N the channel's.  Each window's
    count is a whole number, floor or ceiling of 512 F(v) / (2 N f_ref) as its start phase falls;
    the model takes the nearer, the likelier of the two."""
    v, f = band_curve(blocks, band)
    n = channel_hz / F_REF
    lo, hi = (int(round(GAIN_WINDOW * float(np.interp(x, v, f)) / (2.0 * n * F_REF)))
              for x in VCTRL_WINDOW)
    return hi - lo


def icp_code_for(blocks, band, channel_hz, dn=None):
    """The pump code rtl/pump_trim.sv sets: code = round(dn / gdev) - 8, clamped to 0..15, by
    its division (dn + gdev // 2) // gdev; a gdev of 0 or less gives 15.  dn in 1/16 count is
    the register's reset value unless given."""
    dn = DN if dn is None else dn
    g = gain_count(blocks, band, channel_hz)
    if g <= 0:
        return 15
    q = (dn + g // 2) // g
    return 0 if q <= 8 else 15 if q >= 23 else q - 8


def usable_bands(blocks, f_lo=3.50e9, f_hi=3.68e9):
    """Bands whose 0.42-1.38 V reach meets the oscillator's channel range."""
    out = []
    for b in range(len(blocks["vco"]["f_hz"])):
        v, f = band_curve(blocks, b)
        a, c = np.interp(VCTRL_WINDOW, v, f)
        if c >= f_lo and a <= f_hi:
            out.append(b)
    return out


def sweep(blocks, f_lo=3.50e9, f_hi=3.68e9, dv=0.02):
    """Bandwidth and margin over every usable band and every vctrl in 0.42-1.38 V whose frequency
    lies in the channel range, each band at the pump trim the sequencer sets for that channel.
    Returns a list of dicts (band, vctrl, channel, code, kvco, bw, pm)."""
    rows = []
    for b in usable_bands(blocks, f_lo, f_hi):
        v, f = band_curve(blocks, b)
        for vc in np.arange(VCTRL_WINDOW[0], VCTRL_WINDOW[1] + 1e-9, dv):
            fo = float(np.interp(vc, v, f))
            if not (f_lo <= fo <= f_hi):
                continue
            ch = fo / 2
            code = icp_code_for(blocks, b, ch)
            lp = loop_from_blocks(blocks, b, ch, code, vctrl=vc)
            fc, pm = crossover(lp)
            rows.append(dict(band=b, vctrl=float(vc), channel_hz=ch, icp_code=code,
                             kvco=lp.kvco, bw=fc, pm=pm))
    return rows


def main():
    ap = argparse.ArgumentParser(description="loop law on a blocks.json (model estimate)")
    ap.add_argument("blocks", help="blocks.json written by the model bench")
    ap.add_argument("--band", type=int)
    ap.add_argument("--channel-mhz", type=float, default=1776.0)
    ap.add_argument("--icp-code", type=int)
    a = ap.parse_args()
    with open(a.blocks) as fh:
        blocks = json.load(fh)
    ch = a.channel_mhz * 1e6
    bands = [a.band] if a.band is not None else [b for b in usable_bands(blocks)
                                                 if lock_point(blocks, b, ch) is not None]
    for b in bands:
        code = a.icp_code if a.icp_code is not None else icp_code_for(blocks, b, ch)
        lp = loop_from_blocks(blocks, b, ch, code)
        fc, pm = crossover(lp)
        vc = lock_point(blocks, b, ch)
        print(f"model estimate: band {b} vctrl {vc:.3f} V icp code {code} ({lp.icp * 1e6:.1f} uA) "
              f"Kvco {lp.kvco / 1e6:.1f} MHz/V: bandwidth {fc / 1e6:.3f} MHz, margin {pm:.1f} deg")


if __name__ == "__main__":
    main()
