# ----------------------------------------------------------------------------
# cycle.py   Bias points over one cycle and cycle means
# ----------------------------------------------------------------------------

import numpy as np

from .checks import increasing, series


def bias_points(t, columns, start, end, count, limit):
    """Each column at count times spread evenly over [start, end).

    The cycle must close: every column must come back to within limit of its
    value at start by end, or the run was not in periodic steady state.
    Returns the phases (0 to 1) and a dict of arrays by column name.
    """
    t = increasing("t", t, minimum=2)
    if not columns:
        raise ValueError("no columns given")
    if count < 3:
        raise ValueError(f"{count} bias points, at least 3 needed")
    if not (np.isfinite(start) and np.isfinite(end)) or not t[0] <= start < end <= t[-1]:
        raise ValueError(f"cycle {start!r} to {end!r} is empty or outside the waveform")

    phases = np.arange(count) / count
    times = start + phases * (end - start)
    found = {}
    for name, values in columns.items():
        values = series(name, values, minimum=2)
        if values.size != t.size:
            raise ValueError(f"t has {t.size} samples, {name} has {values.size}")
        ends = np.interp([start, end], t, values)
        if abs(ends[1] - ends[0]) > limit:
            raise ValueError(f"{name} moved {ends[1] - ends[0]:.4g} over the cycle, more than "
                             f"{limit:.4g}: the cycle does not close")
        found[name] = np.interp(times, t, values)
    return phases, found


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic quantity sampled at phases 0 to 1.

    The samples are joined by straight lines, the last to the first one
    cycle on, so evenly spread samples give their plain mean.
    """
    phases = increasing("phases", phases, minimum=3)
    values = series("values", values, minimum=3)
    if values.size != phases.size:
        raise ValueError(f"{phases.size} phases, {values.size} values")
    if phases[0] < 0 or phases[-1] >= 1:
        raise ValueError("phases must lie in [0, 1)")

    closed = np.append(phases, phases[0] + 1)
    gaps = np.diff(closed)
    if gaps.max() > 0.25:
        raise ValueError(f"a gap of {gaps.max():.3f} cycles between samples")
    return float(np.sum((values + np.roll(values, -1)) * gaps) / 2)
