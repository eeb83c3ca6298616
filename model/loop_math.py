# ----------------------------------------------------------------------------
# loop_math.py   Type II third-order loop gain and bandwidth
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal
from scipy.optimize import brentq


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    icp:  float    # A
    r1:   float    # ohm
    c1:   float    # F
    c2:   float    # F
    kvco: float    # Hz/V
    n:    float    # division ratio

    def __post_init__(self):
        for name, value in vars(self).items():
            if not math.isfinite(value) or value < 0 or (value == 0 and name != "c2"):
                raise ValueError(f"loop parameter {name} = {value!r} out of range")

    def scaled(self, factor):
        """The same filter with the loop gain kvco * icp / n times factor."""
        return Loop(self.icp * factor, self.r1, self.c1, self.c2, self.kvco, self.n)


FIRST_CUT = Loop(
    icp  = 19e-6,
    r1   = 20e3,
    c1   = 11e-12,
    c2   = 0.7e-12,
    kvco = 1.0e9,
    n    = 23,
)


# ----------------------------------------------------------------------------
# Transfer functions
# ----------------------------------------------------------------------------

def filter_impedance(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c_total = loop.c1 + loop.c2
    pole_tau = loop.r1 * loop.c1 * loop.c2 / c_total
    return (1 + s * loop.r1 * loop.c1) / (s * c_total * (1 + s * pole_tau))


def open_loop_gain(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    vco = 2 * np.pi * loop.kvco / s
    return loop.icp / (2 * np.pi) * filter_impedance(loop, f) * vco / loop.n


def closed_loop_gain(loop, f):
    """Output phase over reference phase, N at low frequency."""
    gain = open_loop_gain(loop, f)
    return loop.n * gain / (1 + gain)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

SEARCH_HZ = np.logspace(2, 11, 1801)


def last_fall_through(magnitude, level):
    """Highest frequency in the search range where magnitude falls through level."""
    values = magnitude(SEARCH_HZ) - level
    above = np.flatnonzero(values >= 0)
    if above.size == 0 or above[-1] == SEARCH_HZ.size - 1:
        raise ValueError(f"no fall through {level:g} between "
                         f"{SEARCH_HZ[0]:g} and {SEARCH_HZ[-1]:g} Hz")
    low, high = SEARCH_HZ[above[-1]], SEARCH_HZ[above[-1] + 1]
    return brentq(lambda f: magnitude(f) - level, low, high, xtol=1e-6, rtol=1e-12)


def crossover_hz(loop):
    return last_fall_through(lambda f: np.abs(open_loop_gain(loop, f)), 1.0)


def phase_margin_deg(loop):
    gain = open_loop_gain(loop, crossover_hz(loop))
    return 180.0 + math.degrees(np.angle(gain))


def bandwidth_hz(loop):
    """-3 dB frequency of the closed loop, after any peaking."""
    return last_fall_through(lambda f: np.abs(closed_loop_gain(loop, f)),
                             loop.n / math.sqrt(2))


# ----------------------------------------------------------------------------
# Time response
# ----------------------------------------------------------------------------

def error_step(loop, t):
    """Phase error after a unit step of reference phase, 1 at t = 0, 0 at the end.

    1 / (1 + G_ol) as a ratio of polynomials in s, stepped by scipy.signal.
    """
    c_total = loop.c1 + loop.c2
    pole_tau = loop.r1 * loop.c1 * loop.c2 / c_total
    gain = loop.icp * loop.kvco / loop.n
    numerator = [c_total * pole_tau, c_total, 0.0, 0.0]
    denominator = [c_total * pole_tau, c_total, gain * loop.r1 * loop.c1, gain]
    t = np.asarray(t, dtype=float)
    _, response = signal.step(signal.lti(numerator, denominator), T=t)
    return response
