"""tanktune fractional spur after LMS trim: a model estimate.

Every figure here is an estimate of the model, from block figures the model bench measured at one
corner (blocks.json): the DTC's delay per code with its INL, the pump's detector gain, static offset
and up/down mismatch, and the loop law of model/loop.py.

The fb timing error of edge n (tanktune architecture, "Loop"; rtl/accum.sv, "Which residue goes
with which divider edge"): the divider edge is early by r_n T, the DTC delays it by

    t_d(code_n) = offset + code_n LSB + INL(code_n),
    code_n      = floor(r_n g / 16 + e_{n-1}),   e_n its kept fraction (centre g / 32)

(the accumulator's arithmetic bit for bit: 16-bit residue, 12-bit gain word g in 1/16 code per LO
period, the first-order noise-shaped truncation [DR-6]), so fb's error is

    x_n = t_d(code_n) - r_n T  - mean.

It holds, in phase at the residue's harmonics, the INL (measured in the same run), the gain error
the LMS leaves and the truncation's shaped error.

The gain word. The model bench gives the word the logic leaves (word=): the logic run from the
IP's reset values around its models at the corner, to its learnt bit (bench/model.py). On a
channel within 0.05 of an integer the tap is frozen and that word stays; elsewhere the sign-sign
LMS dithers by one step about it, so the worst of word - 1, word, word + 1 counts. Without a word
(a design estimate only) the optimum is taken as the least-squares gain of t_d against r over the
codes the channel visits (ls_gain), and the word as that optimum rounded, plus or minus
(2^step + 1/2) LSBs; the worse of the two signs counts. ls_gain is printed beside the logic's word.

The pump's charge into the loop: charge per cycle k_pd Icp (x_n + t_0) (1 + m/2) for a positive
error and (1 - m/2) for a negative one (m the measured up/down mismatch), around the operating
point t_0 where the mean charge is zero (the loop's lock); the equivalent timing error is the
charge over k_pd Icp. The pump's static offset moves t_0 only.

The spur at the LO: a tone of peak A seconds at f in fb's timing moves the LO phase by
2 pi f_LO A |H(f)| radians, H = G/(1+G) the loop's closed-loop gain (model/loop.py), so

    spur = 20 log10(pi f_LO A |H(f)|)   dBc

(Architecture, "Budgets": 0.96 ps in phase at the first harmonic gives -45 dBc at 1.84 GHz.)
The sequence runs one full period of the residue (up to 2^16 fb cycles), tones at the FFT bins.
"""
import math

import numpy as np

import loop

F_REF = 120e6
FRAC_BITS = 16


def dtc_delay(dtc, code):
    """DTC delay (s) at integer codes, from the fitted line and INL table."""
    code = np.asarray(code)
    return dtc["offset_s"] + code * dtc["lsb_s"] + np.asarray(dtc["inl_s"])[code]


def residues(frac, n):
    """r_n = acc_n / 2^16 of the first-order accumulator from acc = 1/2 (its reset)."""
    acc = (0x8000 + frac * np.arange(1, n + 1, dtype=np.int64)) % (1 << FRAC_BITS)
    return acc


def codes(acc, gain):
    """The accumulator's code, bit for bit as rtl/accum.sv forms it (noise-shaped truncation)."""
    rc = acc.astype(np.int64) - 32768
    x = (rc * int(gain)) >> 12                # 1/256 code, floor
    out = np.empty(len(acc), dtype=np.int64)
    e = 0x80
    for i, xi in enumerate(x):
        v = 8 * int(gain) + int(xi) + e          # centre gain / 32 codes (x = r gain / 16)
        if v < 0:
            c = 0
        elif v > 65535:
            c = 255
        else:
            c = v >> 8
        e = v & 0xFF
        out[i] = c
    return out


def timing_error(dtc, nint, frac, t_lo, gain, n):
    acc = residues(frac, n)
    c = codes(acc, gain)
    x = dtc_delay(dtc, c) - acc / 65536.0 * t_lo
    return x - x.mean(), c


def pump_equivalent(x, mismatch):
    """Timing error equivalent to the pump's charge, around the zero-mean-charge point."""
    def q(t0):
        y = x + t0
        return np.where(y > 0, y * (1 + mismatch / 2), y * (1 - mismatch / 2))
    lo, hi = -x.max() - 1e-12, -x.min() + 1e-12
    for _ in range(60):                       # bisection, bounded by count
        mid = 0.5 * (lo + hi)
        if q(mid).mean() > 0:
            hi = mid
        else:
            lo = mid
    y = q(0.5 * (lo + hi))
    return y - y.mean()


def ls_gain(dtc, t_lo):
    """Least-squares word (1/16 code per LO period) of t_d against r over all codes a residue
    sweep at the nominal word visits: the sign-sign LMS optimum, taken as that."""
    g0 = 16 * t_lo / dtc["lsb_s"]
    acc = np.arange(0, 65536, 16, dtype=np.int64)
    c = codes(acc, int(round(g0)))
    td = dtc_delay(dtc, c)
    slope = np.polyfit(acc / 65536.0, td, 1)[0]           # s of delay per unit residue
    return g0 * t_lo / slope                               # the word that makes it t_lo


def spur(blocks, channel_hz, step=0, word=None):
    """Worst spur (dBc at the LO) on one channel, with its offset frequency and the word used:
    over the logic's word (and its dither) when word is given, else the optimum +- (2^step + 1/2)."""
    n_ratio = channel_hz / F_REF
    nint = int(math.floor(n_ratio))
    frac = int(round((n_ratio - nint) * 65536))
    if frac == 65536:
        nint, frac = nint + 1, 0
    if frac == 0:
        return -300.0, 0.0, None                           # integer channel: no fractional spur
    t_lo = 1.0 / channel_hz
    dtc, pump = blocks["dtc"], blocks["pump"]
    period = 65536 // math.gcd(frac, 65536)
    n = max(period, 1024)
    n = int(math.ceil(n / period) * period)
    # the loop on this channel: the band whose lock point is nearest 0.9 V, its pump trim
    cands = [(abs(loop.lock_point(blocks, b, channel_hz) - 0.9), b) for b in loop.usable_bands(blocks)
             if loop.lock_point(blocks, b, channel_hz) is not None]
    if not cands:
        raise ValueError("no band reaches %.1f MHz" % (channel_hz / 1e6))
    band = min(cands)[1]
    lp = loop.loop_from_blocks(blocks, band, channel_hz, loop.icp_code_for(blocks, band, channel_hz))
    if word is not None:
        frozen = min(frac, 65536 - frac) < 0.05 * 65536            # the tap frozen (rtl/lms.sv)
        words = [int(word)] if frozen else [int(word) + d for d in (-1, 0, 1)]
    else:
        g_opt = ls_gain(dtc, t_lo)
        words = [int(round(g_opt + sgn * (2 ** step + 0.5))) for sgn in (-1, 1)]
    worst = (-1e9, 0.0, None)
    for g in words:
        g = min(max(g, 0), 4095)
        x, _ = timing_error(dtc, nint, frac, t_lo, g, n)
        y = pump_equivalent(x, pump["up_dn_mismatch"])
        spec = np.fft.rfft(y) / n
        amp = 2 * np.abs(spec[1:])                          # peak amplitude of each tone, s
        f = np.arange(1, len(spec)) * F_REF / n
        h = np.sqrt(loop.closed_loop_noise_transfer(lp, f)[1])
        lvl = 20 * np.log10(np.maximum(math.pi * channel_hz * amp * h, 1e-30))
        k = int(np.argmax(lvl))
        if lvl[k] > worst[0]:
            worst = (float(lvl[k]), float(f[k]), g)
    return worst
