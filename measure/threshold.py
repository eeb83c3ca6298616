# ----------------------------------------------------------------------------
# threshold.py   Trip points, decision thresholds and code tables
# ----------------------------------------------------------------------------

import numpy as np

from . import edges
from .checks import increasing, series


def trip_point(x, y, level):
    """x where y crosses level in a sweep, which must cross exactly once."""
    x = increasing("sweep", x, minimum=2)
    y = series("response", y, minimum=2)
    if x.size != y.size:
        raise ValueError(f"sweep has {x.size} points, response {y.size}")

    found = np.concatenate((edges.crossings(x, y, level, "rise"),
                            edges.crossings(x, y, level, "fall")))
    if found.size != 1:
        raise ValueError(f"response crosses {level} {found.size} times, once expected")
    return float(found[0])


def decision_threshold(skews, early):
    """Skew at which a bang-bang decision flips from early to late.

    early is true where fb led ref, which must hold for every skew below
    the threshold and for none above it. The threshold is the middle of
    the gap between the last early and the first late skew.
    """
    skews = series("skews", skews, minimum=2)
    early = np.asarray(early)
    if early.shape != skews.shape or early.dtype.kind not in "bi" or np.any((early != 0) & (early != 1)):
        raise ValueError("decisions must be one 0 or 1 for each skew")
    early = early.astype(bool)
    if early.all() or not early.any():
        raise ValueError("every decision is the same, the threshold is outside the skews")

    last_early = skews[early].max()
    first_late = skews[~early].min()
    if last_early >= first_late:
        raise ValueError(f"early at {last_early:.4e} s but late at {first_late:.4e} s")
    return float((last_early + first_late) / 2)


def fill_codes(codes, values, count):
    """Values at every code 0 to count - 1, linear between measured codes."""
    codes = increasing("codes", codes, minimum=2)
    values = series("values", values, minimum=2)
    if codes.size != values.size:
        raise ValueError(f"{codes.size} codes against {values.size} values")
    if codes[0] != 0 or codes[-1] != count - 1 or np.any(codes != np.round(codes)):
        raise ValueError(f"codes must be whole and run from 0 to {count - 1}")
    return np.interp(np.arange(count), codes, values)
