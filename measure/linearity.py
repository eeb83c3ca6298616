# ----------------------------------------------------------------------------
# linearity.py   INL, DNL and span of a delay code sweep
# ----------------------------------------------------------------------------

import numpy as np

from .checks import series


def inl_dnl(delays):
    """INL and DNL in LSB against the line through the first and last code."""
    delays = series("delays", delays, minimum=3)
    lsb = (delays[-1] - delays[0]) / (delays.size - 1)
    if lsb == 0:
        raise ValueError("delays: first and last code are equal, no LSB")

    codes = np.arange(delays.size)
    inl = (delays - delays[0]) / lsb - codes
    dnl = np.diff(delays) / lsb - 1.0
    return inl, dnl


def span(delays):
    delays = series("delays", delays, minimum=2)
    return float(delays[-1] - delays[0])
