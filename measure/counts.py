# ----------------------------------------------------------------------------
# counts.py   Edge counts between marker edges
# ----------------------------------------------------------------------------

import numpy as np

from .checks import increasing, series


def count_between(fast_edges, marker_edges):
    """Number of fast edges in each interval [marker_k, marker_k+1)."""
    fast = increasing("fast edges", fast_edges, minimum=0)
    markers = increasing("marker edges", marker_edges, minimum=2)
    positions = np.searchsorted(fast, markers, side="left")
    return np.diff(positions).astype(int)


def misses(counts, expected):
    """Number of positions where counts differ from the expected sequence."""
    counts = series("counts", counts)
    expected = series("expected", expected)
    if counts.size != expected.size:
        raise ValueError(f"{counts.size} counts against {expected.size} expected")
    return int(np.count_nonzero(counts != expected))


def alternating_moduli(t, select, times, level, moduli):
    """Modulus asked at each time, moduli[1] where select is at or above level.

    The select line must toggle between successive times. A stuck line would
    check the divider against one modulus only and could still pass.
    """
    t = increasing("t", t, minimum=2)
    select = series("select", select, minimum=2)
    times = increasing("times", times, minimum=2)
    if t.size != select.size:
        raise ValueError(f"t has {t.size} samples, select has {select.size}")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("sample time outside the waveform")

    asked = np.interp(times, t, select) >= level
    if np.any(asked[1:] == asked[:-1]):
        raise ValueError("the select line did not change on every cycle")
    return np.where(asked, moduli[1], moduli[0])
