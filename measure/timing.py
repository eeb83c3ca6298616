# ----------------------------------------------------------------------------
# timing.py   Edge delays and windowed frequency
# ----------------------------------------------------------------------------

import numpy as np

from .checks import increasing


def window_frequency(rising, start, end, periods):
    """Mean frequency of the rising edges inside [start, end].

    At least periods whole periods must fall inside the window, so a run
    that was cut short or a stopped oscillator raises.
    """
    rising = increasing("rising edges", rising, minimum=0)
    if not (np.isfinite(start) and np.isfinite(end)) or end <= start:
        raise ValueError(f"window {start!r} to {end!r} is empty")
    if periods < 1:
        raise ValueError(f"{periods} periods asked")

    inside = rising[(rising >= start) & (rising <= end)]
    if inside.size < periods + 1:
        raise ValueError(f"{max(inside.size - 1, 0)} periods from {start:.4e} to {end:.4e} s, "
                         f"{periods} needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def delays(starts, ends):
    """Delay from each start edge to the first end edge after it.

    A start edge that has no end edge before the next start edge raises,
    so a missing output edge cannot pair with a later one.
    """
    starts = increasing("start edges", starts)
    ends = increasing("end edges", ends)

    index = np.searchsorted(ends, starts, side="right")
    if np.any(index >= ends.size):
        raise ValueError("a start edge has no end edge after it")
    paired = ends[index]
    if np.any(paired[:-1] >= starts[1:]):
        raise ValueError("an end edge is missing before the next start edge")
    return paired - starts


def launching_edge(clock, event):
    """The last clock edge at or before event."""
    clock = increasing("clock edges", clock)
    if not np.isfinite(event):
        raise ValueError("event time is not finite")
    index = np.searchsorted(clock, event, side="right") - 1
    if index < 0:
        raise ValueError(f"no clock edge before {event:.4e} s")
    return float(clock[index])
