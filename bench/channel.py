"""LO channel to divider settings: the one place that turns a channel in MHz into words.

    N    = f_LO / f_ref                      (f_ref = 120 MHz; LO 1750-1840 MHz -> N 14.583-15.333)
    nint = 14 where N < 15, else 15          (the accumulator's carry adds one: /14-15 or /15-16)
    frac = round((N - nint) * 2**16)         (16-bit fraction, 1.83 kHz steps at the LO)
    gain = round(16 * T_LO / LSB)            (DTC code per LO period, in 1/16 code as rtl/accum.sv
                                              takes it; LSB = 600 ps / 256)

Run as a script it prints the words, or stops with an error for a channel outside the range.
"""
import sys

F_REF = 120e6
LO_MIN_MHZ, LO_MAX_MHZ = 1750.0, 1840.0
FRAC_BITS = 16
DTC_LSB = 600e-12 / 256


class ChannelError(ValueError):
    pass


def words(channel_mhz, dtc_lsb=DTC_LSB):
    f_lo = float(channel_mhz) * 1e6
    if not LO_MIN_MHZ <= channel_mhz <= LO_MAX_MHZ:
        raise ChannelError(f"channel {channel_mhz} MHz is outside the LO range "
                           f"{LO_MIN_MHZ:g}-{LO_MAX_MHZ:g} MHz; nothing simulated")
    n = f_lo / F_REF
    nint = 14 if n < 15 else 15
    frac = round((n - nint) * (1 << FRAC_BITS))
    if frac >= (1 << FRAC_BITS):
        nint, frac = nint + 1, 0
    gain = round(16 * (1.0 / f_lo) / dtc_lsb)
    return {"f_lo": f_lo, "n": n, "nint": nint, "frac": frac, "gain": gain,
            "f_vco": 2 * f_lo,
            "f_lo_exact": F_REF * (nint + frac / (1 << FRAC_BITS))}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: channel.py CHANNEL_MHZ")
    try:
        w = words(float(argv[1]))
    except (ChannelError, ValueError) as err:
        sys.exit(f"error: {err}")
    for k, v in w.items():
        print(f"{k} = {v:.10g}")


if __name__ == "__main__":
    main(sys.argv)
