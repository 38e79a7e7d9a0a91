"""Frequency searches shared by the benches."""


def highest_passing(passes, start, step, ceiling, bisect_steps):
    """Highest frequency at which passes(f) holds: step up from start (which the caller has
    checked) by step until the first failure or the ceiling, then bisect the last interval a
    fixed number of times. Returns (f, at_ceiling); at_ceiling is True when every step passed."""
    lo, hi, f = start, None, start
    while f + step <= ceiling + 1e-9:
        f = round(f + step, 6)
        if passes(f):
            lo = f
        else:
            hi = f
            break
    if hi is None:
        return lo, True
    for _ in range(bisect_steps):
        mid = round((lo + hi) / 2, 6)
        if passes(mid):
            lo = mid
        else:
            hi = mid
    return lo, False
