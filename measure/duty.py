# ----------------------------------------------------------------------------
# duty.py   Duty cycle over whole periods
# ----------------------------------------------------------------------------

import numpy as np

from .edges import crossings


def duty_cycle(t, v, level):
    """High fraction from the first to the last rising crossing."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings, a whole cycle needs 2")

    cycles = rises.size - 1
    falls = falls[np.searchsorted(falls, rises[0]):][:cycles]
    if falls.size != cycles or np.any(falls > rises[1:]):
        raise ValueError("falling crossings do not alternate with rising ones")

    high = np.sum(falls - rises[:-1])
    return float(high / (rises[-1] - rises[0]))
