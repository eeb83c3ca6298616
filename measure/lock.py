# ----------------------------------------------------------------------------
# lock.py   Lock judgement of the whole-loop bench
# ----------------------------------------------------------------------------

from collections import namedtuple

import numpy as np

from .checks import increasing, series

PhaseTail = namedtuple("PhaseTail", "held largest mean")
PhaseDrift = namedtuple("PhaseDrift", "held drift")


def nearest_error(ref_edges, fb_edges):
    """fb - ref for each reference edge and the fb edge nearest to it.

    Unlike phase.phase_error this accepts a missing or extra fb edge, because
    a settling loop can slip a cycle. A tie goes to the earlier fb edge.
    """
    ref = increasing("reference edges", ref_edges)
    fb = increasing("feedback edges", fb_edges)

    index = np.searchsorted(fb, ref)
    before = np.maximum(index - 1, 0)
    after = np.minimum(index, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    return fb[nearest] - ref


def count_misses(counted, n_int, k, m):
    """Misses of the divider counts against the fractional-N pattern.

    Every count must be n_int or n_int + 1, and every m counts in a row must
    sum to n_int * m + k. Each count and each window that breaks its rule is
    one miss.
    """
    if m < 1:
        raise ValueError(f"window of {m} counts")
    counted = series("counts", counted, minimum=m)

    wrong = np.count_nonzero((counted != n_int) & (counted != n_int + 1))
    sums = np.convolve(counted, np.ones(m), "valid")
    wrong += np.count_nonzero(sums != n_int * m + k)
    return int(wrong)


def phase_tail(error, cycles, band):
    """Held flag, largest |error| and mean error over the last cycles."""
    if cycles < 1:
        raise ValueError(f"tail of {cycles} cycles")
    last = series("phase errors", error, minimum=cycles)[-cycles:]
    largest = np.max(np.abs(last))
    return PhaseTail(bool(largest <= band), float(largest), float(np.mean(last)))


def phase_drift(ref_edges, error, cycles, limit):
    """Held flag and drift of the phase error across the last cycles.

    The drift is the slope of a least-squares line through the errors
    against their reference edges, times the span of those edges, so the
    DTC's cycle-to-cycle pattern does not count as drift.
    """
    if cycles < 2:
        raise ValueError(f"drift over {cycles} cycles")
    edges = increasing("reference edges", ref_edges, minimum=cycles)
    error = series("phase errors", error, minimum=cycles)
    if edges.size != error.size:
        raise ValueError(f"{edges.size} reference edges against {error.size} phase errors")
    edges, error = edges[-cycles:], error[-cycles:]
    slope = np.polyfit(edges - edges[0], error, 1)[0]
    drift = float(slope * (edges[-1] - edges[0]))
    return PhaseDrift(bool(abs(drift) <= limit), drift)


def cycle_power(t, supply_current, vdd, ref_edges, cycles):
    """Mean supply power over the last cycles whole reference cycles.

    supply_current is the current of the ngspice supply source, which is
    negative while it delivers. Only the samples inside the window are
    integrated, and the result is divided by the whole window.
    """
    if cycles < 1:
        raise ValueError(f"window of {cycles} cycles")
    t = increasing("t", t, minimum=2)
    current = series("supply current", supply_current, minimum=2)
    if t.size != current.size:
        raise ValueError(f"t has {t.size} samples, the supply current {current.size}")
    ref = increasing("reference edges", ref_edges, minimum=cycles + 1)

    start, end = ref[-cycles - 1], ref[-1]
    window = (t >= start) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise ValueError("fewer than 2 samples between the reference edges")
    energy = np.trapezoid(-current[window], t[window]) * vdd
    return float(energy / (end - start))
