# ----------------------------------------------------------------------------
# residue.py   Ring pin currents against their tolerances
# ----------------------------------------------------------------------------

import math

from .checks import increasing
from .supply import mean_between


def whole_cycle_mean(t, current, cycle_edges, start, end):
    """Mean of current over the whole cycles between start and end.

    The window runs from the first cycle edge at or after start to the last
    one at or before end, so a ripple at the cycle rate averages out.
    Returns the mean and the number of cycles.
    """
    cycle_edges = increasing("cycle edges", cycle_edges, minimum=2)
    if not (math.isfinite(start) and math.isfinite(end)) or end <= start:
        raise ValueError(f"window {start} to {end} s is empty or not finite")
    inside = cycle_edges[(cycle_edges >= start) & (cycle_edges <= end)]
    if inside.size < 2:
        raise ValueError(f"{max(inside.size - 1, 0)} whole cycles from {start:.6e} to {end:.6e} s")
    return float(mean_between(t, current, inside[0], inside[-1])), int(inside.size - 1)


def vfix_tolerance(kfix, resistance, shift):
    """Current through the held driver's resistance that moves the ring by
    shift: shift / (K_fix R), with K_fix in Hz/V and R in ohms."""
    for name, value in (("K_fix", kfix), ("resistance", resistance), ("shift", shift)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    return shift / (kfix * resistance)


def judge(measured, operating, tolerances):
    """Each pin's mean current less its operating-point value, against its tolerance.

    The three are dicts with the same pins as keys. Returns the residue by
    pin and whether every residue lies within its tolerance.
    """
    pins = set(measured)
    if not pins or set(operating) != pins or set(tolerances) != pins:
        raise ValueError(f"pins differ: measured {sorted(measured)}, operating {sorted(operating)}, "
                         f"tolerances {sorted(tolerances)}")
    residues = {}
    for pin in sorted(pins):
        values = (measured[pin], operating[pin], tolerances[pin])
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"{pin}: a current or tolerance is not a finite number")
        if tolerances[pin] <= 0:
            raise ValueError(f"{pin}: tolerance {tolerances[pin]} is not positive")
        residues[pin] = measured[pin] - operating[pin]
    held = all(abs(residues[pin]) <= tolerances[pin] for pin in residues)
    return residues, held


def unconverged(residues, tolerances):
    """A line for each pin whose residue lies outside its tolerance, empty
    where the run has converged."""
    return [f"{pin} residue {residues[pin] * 1e9:+.3f} nA outside +-{tolerances[pin] * 1e9:.3g} nA"
            for pin in sorted(residues) if not abs(residues[pin]) <= tolerances[pin]]
