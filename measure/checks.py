# ----------------------------------------------------------------------------
# checks.py   Input checks shared by the measurements
# ----------------------------------------------------------------------------

import numpy as np


def series(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D series, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite value")
    return array


def increasing(name, values, minimum=1):
    array = series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return array
