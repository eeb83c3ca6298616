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


def law_errors(up, dn, tolerance, reference=None):
    """Codes whose current misses I(3) (4 + k) / 7 by more than tolerance.

    up and dn are the currents into vctrl at codes 0, 1, ..., so up is
    positive and dn negative. I(3) is reference where given, else the mean
    of up and down at code 3. Returns one note a miss, empty when every code
    lies on the law.
    """
    up = series("up", up, minimum=4)
    dn = series("dn", dn, minimum=4)
    if up.size != dn.size:
        raise ValueError(f"{up.size} up codes against {dn.size} down codes")
    if np.any(up <= 0) or np.any(dn >= 0):
        raise ValueError("up must flow into vctrl and down out of it at every code")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance {tolerance!r} outside 0 to 1")
    unit = (up[3] - dn[3]) / 2 if reference is None else reference
    if not (np.isfinite(unit) and unit > 0):
        raise ValueError(f"I(3) of {unit!r}")

    law = unit * (4 + np.arange(up.size)) / 7
    misses = []
    for name, current in (("up", up), ("down", -dn)):
        for code, error in enumerate(current / law - 1):
            if abs(error) > tolerance:
                misses.append(f"{name} code {code} {error:+.1%}")
    return misses


def offset_extremes(points):
    """Least and greatest offset of (offset, code, vctrl) points, each with its place.

    Returns two dicts of offset, code and vctrl. Every offset must be finite.
    """
    points = list(points)
    if not points:
        raise ValueError("no offset points")
    for point in points:
        if len(point) != 3:
            raise ValueError(f"{point!r} is not (offset, code, vctrl)")
        if not all(np.isfinite(value) for value in point):
            raise ValueError(f"non-finite value in {point!r}")
    low = min(points, key=lambda point: point[0])
    high = max(points, key=lambda point: point[0])
    return ({"offset": float(low[0]), "code": int(low[1]), "vctrl": float(low[2])},
            {"offset": float(high[0]), "code": int(high[1]), "vctrl": float(high[2])})
