"""tanktune loop transfer: open-loop gain, bandwidth and phase margin.

The loop law of the architecture ("Model"), with K_VCO in Hz/V at the oscillator [DR-7]:

    G(s) = Icp * Z(s) * K_VCO / (2 N s)

where N = f_LO / f_ref and the 2 is the divide-by-2 between oscillator and LO.  Phase is
counted in cycles throughout, so no 2*pi appears: the detector gives Icp per cycle of error,
the oscillator moves K_VCO cycles per second per volt.

Z(s) is the passive third-order filter (the lpf leaf): C2 shunt at the pump node, R1 in
series with C1 shunt at the pump node, then R3 to vctrl with C3 (plus the oscillator's
vctrl load) to ground:

    Zin(s)  = 1 / ( s C2 + 1/(R1 + 1/(s C1)) + 1/(R3 + 1/(s C3)) )
    Z(s)    = Zin(s) / (1 + s R3 C3)

Bandwidth is the unity-gain frequency of G; phase margin is 180 deg + arg G there.
"""
import argparse
import math

import numpy as np

# Planned values (architecture "Blocks" row lpf and cp, [DR-9]).
PLAN = dict(icp=200e-6, r1=31e3, c1=13e-12, c2=0.56e-12, r3=75e3, c3=0.11e-12,
            kvco=60e6, n=14.8)


def z_filter(s, r1, c1, c2, r3, c3):
    """Transimpedance from pump current to vctrl (ohm), complex s in rad/s."""
    zin = 1.0 / (s * c2 + 1.0 / (r1 + 1.0 / (s * c1)) + 1.0 / (r3 + 1.0 / (s * c3)))
    return zin / (1.0 + s * r3 * c3)


def open_loop(f, icp, r1, c1, c2, r3, c3, kvco, n):
    """G(j 2 pi f): dimensionless loop gain, phase in cycles."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return icp * z_filter(s, r1, c1, c2, r3, c3) * kvco / (2.0 * n * s)


def crossover(icp, r1, c1, c2, r3, c3, kvco, n):
    """Unity-gain frequency (Hz) and phase margin (deg), by bisection on |G| (a fixed 200 steps)."""
    lo, hi = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(open_loop(mid, icp, r1, c1, c2, r3, c3, kvco, n)) > 1.0:
            lo = mid
        else:
            hi = mid
    fc = math.sqrt(lo * hi)
    g = open_loop(fc, icp, r1, c1, c2, r3, c3, kvco, n)
    return fc, 180.0 + math.degrees(np.angle(g))


def closed_loop_step(icp, r1, c1, c2, r3, c3, kvco, n, t_end=3e-6, points=3000):
    """Phase error after a reference phase step, by inverse FFT of E/phi_ref = 1/(1+G).

    Returns (t, e) with e the error as a share of the step (1 at t = 0+).
    """
    # Sample the frequency response densely and take the impulse response of 1/(1+G),
    # then integrate: the step response of the error transfer.
    fs = 2.0 * points / t_end
    nfft = 1 << 18
    f = np.fft.rfftfreq(nfft, 1.0 / fs)
    f[0] = f[1] * 1e-3
    g = open_loop(f, icp, r1, c1, c2, r3, c3, kvco, n)
    h = 1.0 / (1.0 + g)
    # error step response = h(s)/s -> time domain via H(s) * 1/s; use impulse of h then cumsum.
    imp = np.fft.irfft(h, nfft) * fs
    t = np.arange(nfft) / fs
    e = np.cumsum(imp) / fs
    keep = t <= t_end
    return t[keep], e[keep]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    for k, v in PLAN.items():
        ap.add_argument("--" + k, type=float, default=v)
    a = ap.parse_args()
    p = {k: getattr(a, k) for k in PLAN}
    fc, pm = crossover(**p)
    fz = 1.0 / (2 * math.pi * p["r1"] * p["c1"])
    fp2 = 1.0 / (2 * math.pi * p["r1"] * p["c1"] * p["c2"] / (p["c1"] + p["c2"]))
    fp3 = 1.0 / (2 * math.pi * p["r3"] * p["c3"])
    print(f"bw_mhz = {fc / 1e6:.4g}")
    print(f"pm_deg = {pm:.4g}")
    print(f"zero_mhz = {fz / 1e6:.4g}")
    print(f"p2_mhz = {fp2 / 1e6:.4g}")
    print(f"p3_mhz = {fp3 / 1e6:.4g}")
    print(f"icp_r1_v = {p['icp'] * p['r1']:.4g}")
    # a 200 ps reference phase step, as the loop benches apply it: when the error last leaves
    # 30 ps (lockcheck's bound) and how far it undershoots
    t, e = closed_loop_step(**p)
    err = 200.0 * e
    outside = np.where(abs(err) >= 30.0)[0]
    print(f"step_settle_ns = {t[outside[-1]] * 1e9 if len(outside) else 0.0:.4g}")
    print(f"step_undershoot_ps = {err.min():.4g}")


if __name__ == "__main__":
    main()
