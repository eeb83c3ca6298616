# ----------------------------------------------------------------------------
# pump.py   Charge, pulse overlap and balance point of the pump
# ----------------------------------------------------------------------------

import numpy as np

from . import edges
from .checks import increasing, series
from .supply import mean_between


def charge(t, current, start, end):
    """Integral of current from start to end, interpolated at both ends."""
    return mean_between(t, current, start, end) * (end - start)


def overlap(t, up, dn, level, start, end):
    """Time that up and dn are both high, for one pulse of each in the window."""
    t = increasing("t", t, minimum=2)
    found = {}
    for name, v in (("up", up), ("dn", dn)):
        v = series(name, v, minimum=2)
        if v.size != t.size:
            raise ValueError(f"t has {t.size} samples, {name} has {v.size}")
        inside = (t >= start) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than 2 samples from {start:.4e} to {end:.4e} s")
        rise = edges.crossings(t[inside], v[inside], level, "rise")
        fall = edges.crossings(t[inside], v[inside], level, "fall")
        if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
            raise ValueError(f"{name}: {rise.size} rising and {fall.size} falling edges in the "
                             "window, one pulse expected")
        found[name] = (rise[0], fall[0])

    width = min(found["up"][1], found["dn"][1]) - max(found["up"][0], found["dn"][0])
    if width <= 0:
        raise ValueError("up and dn do not overlap")
    return float(width)


def zero_crossing(x, y):
    """x where the least-squares line through the points crosses y = 0."""
    x = series("x", x, minimum=2)
    y = series("y", y, minimum=2)
    if x.size != y.size:
        raise ValueError(f"{x.size} x values against {y.size} y values")
    if np.ptp(x) == 0:
        raise ValueError("every x is the same")

    slope, intercept = np.polyfit(x, y, 1)
    if abs(slope) * np.ptp(x) <= 1e-9 * np.max(np.abs(y)):
        raise ValueError("y does not move with x")
    return float(-intercept / slope)
