# ----------------------------------------------------------------------------
# edges.py   Threshold crossings and periods
# ----------------------------------------------------------------------------

import numpy as np

from .checks import increasing, series


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples.

    A sample at or above level counts as high, so rising and falling
    crossings always alternate.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t = increasing("t", t, minimum=2)
    v = series("v", v, minimum=2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples, v has {v.size}")
    if not np.isfinite(level):
        raise ValueError("level is not finite")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(times):
    times = increasing("edge times", times, minimum=2)
    return np.diff(times)


def frequency(times):
    """Inverse of the mean period of successive edges."""
    return 1 / periods(times).mean()
