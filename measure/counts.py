# ----------------------------------------------------------------------------
# counts.py   Edge counts between marker edges
# ----------------------------------------------------------------------------

import numpy as np

from .checks import increasing, series


def count_between(fast_edges, marker_edges):
    """Number of fast edges in each interval [marker_k, marker_k+1)."""
    fast = increasing("fast edges", fast_edges, minimum=0)
    markers = increasing("marker edges", marker_edges, minimum=2)
    positions = np.searchsorted(fast, markers, side="left")
    return np.diff(positions).astype(int)


def misses(counts, expected):
    """Number of positions where counts differ from the expected sequence."""
    counts = series("counts", counts)
    expected = series("expected", expected)
    if counts.size != expected.size:
        raise ValueError(f"{counts.size} counts against {expected.size} expected")
    return int(np.count_nonzero(counts != expected))
