# ----------------------------------------------------------------------------
# loopgain.py   Phase and gain margin of a swept loop gain
# ----------------------------------------------------------------------------

from collections import namedtuple

import numpy as np

from .checks import increasing

Margins = namedtuple("Margins", "phase_deg crossover_hz gain_db low_gain_db")


def _share(y0, y1, level):
    """Fraction of the way from y0 to y1 at which level is passed."""
    return (level - y0) / (y1 - y0)


def margins(f, gain):
    """Phase and gain margin of a loop gain T swept over f.

    T is the loop gain of a negative feedback loop, so its phase at the
    lowest frequency lies within 90 degrees of zero. The phase is unwrapped
    from there. The phase margin is 180 degrees plus the phase at each
    frequency where |T| passes 1, the least of them, and the gain margin is
    the least -20 log |T| where the phase passes -180 degrees (inf when it
    never does). Both are read by interpolation on log f, with |T| in dB.
    Where |T| stays below 1 over the sweep the phase margin and its
    crossover are None. Raises ValueError on a sweep that is garbled, that
    ends above unity gain, or whose feedback is positive.
    """
    f = increasing("frequencies", f, minimum=8)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != f.shape or not np.all(np.isfinite(gain)):
        raise ValueError("loop gain must be one finite value for each frequency")
    if f[0] <= 0 or np.any(gain == 0):
        raise ValueError("frequencies and loop gain must be non-zero")

    db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) >= 90:
        raise ValueError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency: positive feedback")
    if db[-1] >= 0:
        raise ValueError(f"loop gain {db[-1]:.1f} dB at the highest frequency: the sweep ends above unity")

    log_f = np.log10(f)
    crossings = []
    above = db >= 0
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = _share(db[k], db[k + 1], 0.0)
        crossings.append((180 + phase[k] + share * (phase[k + 1] - phase[k]),
                          10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))))
    gain_margin = np.inf
    ahead = phase >= -180
    for k in np.nonzero(ahead[:-1] != ahead[1:])[0]:
        share = _share(phase[k], phase[k + 1], -180.0)
        gain_margin = min(gain_margin, -(db[k] + share * (db[k + 1] - db[k])))
    if not crossings:
        return Margins(None, None, float(gain_margin), float(db[0]))
    phase_margin, crossover = min(crossings)
    return Margins(float(phase_margin), float(crossover), float(gain_margin), float(db[0]))


def least(points):
    """The (label, Margins) of least phase margin among points that have one.

    Raises ValueError when no point has a crossover.
    """
    crossing = [(label, found) for label, found in points if found.phase_deg is not None]
    if not crossing:
        raise ValueError("no point of the sweep reaches unity loop gain")
    return min(crossing, key=lambda point: point[1].phase_deg)
