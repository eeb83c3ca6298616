# ----------------------------------------------------------------------------
# phase.py   Feedback against reference edge timing
# ----------------------------------------------------------------------------

import numpy as np

from .checks import increasing


def phase_error(ref_edges, fb_edges):
    """fb - ref for each reference edge and its nearest feedback edge.

    Every feedback edge inside the reference span must pair with exactly one
    reference edge within half a reference period, so a slipped, missing or
    doubled edge raises instead of shifting the pairing.
    """
    ref = increasing("reference edges", ref_edges, minimum=2)
    fb = increasing("feedback edges", fb_edges, minimum=1)
    half = 0.5 * np.median(np.diff(ref))

    index = np.searchsorted(fb, ref)
    before = np.clip(index - 1, 0, fb.size - 1)
    after = np.clip(index, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    error = fb[nearest] - ref

    unpaired = np.flatnonzero(np.abs(error) >= half)
    if unpaired.size:
        first = unpaired[0]
        raise ValueError(
            f"reference edge {first} at {ref[first]:.6e} s has no feedback edge "
            f"within half a period")

    inside = np.count_nonzero((fb > ref[0] - half) & (fb < ref[-1] + half))
    if inside != ref.size:
        raise ValueError(f"{inside} feedback edges against {ref.size} reference edges")

    return error
