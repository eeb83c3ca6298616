# ----------------------------------------------------------------------------
# linearity.py   INL, DNL and span of a delay code sweep
# ----------------------------------------------------------------------------

import numpy as np

from .checks import series


def inl_dnl(delays):
    """INL and DNL in LSB against the line through the first and last code."""
    delays = series("delays", delays, minimum=3)
    step = lsb(delays)
    if step == 0:
        raise ValueError("delays: first and last code are equal, no LSB")

    codes = np.arange(delays.size)
    inl = (delays - delays[0]) / step - codes
    dnl = np.diff(delays) / step - 1.0
    return inl, dnl


def span(delays):
    delays = series("delays", delays, minimum=2)
    return float(delays[-1] - delays[0])


def lsb(delays):
    """Mean step from the first to the last code."""
    delays = series("delays", delays, minimum=2)
    return span(delays) / (delays.size - 1)


def extremes(inl, dnl):
    """Largest |INL|, largest |DNL| and most negative DNL."""
    inl = series("inl", inl)
    dnl = series("dnl", dnl)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), float(np.min(dnl))
