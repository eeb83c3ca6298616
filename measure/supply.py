# ----------------------------------------------------------------------------
# supply.py   Time averages of supply currents
# ----------------------------------------------------------------------------

import numpy as np

from .checks import increasing, series


def mean_between(t, y, start, end):
    """Time average of y from start to end, with y interpolated at both ends."""
    t = increasing("t", t, minimum=2)
    y = series("y", y, minimum=2)
    if t.size != y.size:
        raise ValueError(f"t has {t.size} samples, y has {y.size}")
    if not (np.isfinite(start) and np.isfinite(end)):
        raise ValueError("window end is not finite")
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"window {start:.6e} to {end:.6e} s is empty or outside the waveform")

    inside = (t > start) & (t < end)
    grid = np.concatenate(([start], t[inside], [end]))
    values = np.interp(grid, t, y)
    return np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (end - start)
