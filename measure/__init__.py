# ----------------------------------------------------------------------------
# __init__.py   Waveform measurements for the Doura benches
# ----------------------------------------------------------------------------

import math
import numbers

from . import (bands, counts, cycle, duty, edges, impedance, linearity, lock, loopgain, phase, pump, residue,
               supply, threshold, timing, wave)


def worst(values, key=abs):
    """The value with the largest key, returned with its sign."""
    values = list(values)
    if not values:
        raise ValueError("worst of an empty set")

    keys = [key(value) for value in values]
    if any(isinstance(k, numbers.Real) and math.isnan(k) for k in keys):
        raise ValueError("worst: NaN among the values")
    return values[max(range(len(values)), key=keys.__getitem__)]
