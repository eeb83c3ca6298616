# ----------------------------------------------------------------------------
# bands.py   VCO band table, coverage, overlap and K_vco
# ----------------------------------------------------------------------------

import math
from collections import namedtuple

import numpy as np

from . import edges
from .checks import increasing, series

Band = namedtuple("Band", "f_low f_high kvco")
Timing = namedtuple("Timing", "frequency first last")

VCTRL_MATCH = 1e-5


def band_table(runs, bands):
    """Band table from (band, vctrl, frequency) runs at both window ends."""
    ends = {}
    for band, vctrl, frequency in runs:
        ends.setdefault(band, []).append((vctrl, frequency))
    if sorted(ends) != list(range(bands)) or any(len(pair) != 2 for pair in ends.values()):
        raise ValueError("the sweep does not hold both window ends of every band")

    table = {}
    for band in range(bands):
        (v_low, f_low), (v_high, f_high) = sorted(ends[band])
        if not all(math.isfinite(value) for value in (v_low, f_low, v_high, f_high)):
            raise ValueError(f"band {band}: non-finite value")
        if v_high <= v_low:
            raise ValueError(f"band {band}: both window ends at {v_low} V")
        if f_high <= f_low:
            raise ValueError(f"band {band} does not rise with vctrl")
        table[band] = Band(f_low, f_high, (f_high - f_low) / (v_high - v_low))
    return table


def reaches(band, low, high):
    return band.f_high >= low and band.f_low <= high


def reaching(table, low, high):
    return [number for number in sorted(table) if reaches(table[number], low, high)]


def coverage(table, low, high):
    """f_low and f_high of the merged band ranges that cover most of low to high.

    Overlapping bands merge into one piece, so a gap inside the range shows as
    a high f_low or a low f_high.
    """
    if not table:
        raise ValueError("empty band table")

    pieces = []
    for f_low, f_high, _ in sorted(table.values()):
        if pieces and f_low <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], f_high)
        else:
            pieces.append([f_low, f_high])
    piece = max(pieces, key=lambda piece: min(piece[1], high) - max(piece[0], low))
    return piece[0], piece[1]


def least_overlap(table, low, high):
    """Least overlap in percent of the narrower band, over adjacent bands that both reach low to high."""
    shares = []
    for number in sorted(table):
        if number + 1 not in table:
            continue
        one, other = table[number], table[number + 1]
        if reaches(one, low, high) and reaches(other, low, high):
            common = min(one.f_high, other.f_high) - max(one.f_low, other.f_low)
            narrower = min(one.f_high - one.f_low, other.f_high - other.f_low)
            shares.append(100 * common / narrower)
    if not shares:
        raise ValueError(f"no two adjacent bands reach into {low / 1e9:.2f} to {high / 1e9:.2f} GHz")
    return min(shares)


def local_kvco(points, center, half):
    """Secant K_vco over center - half to center + half from one band's (vctrl, frequency) points."""
    if not (math.isfinite(center) and math.isfinite(half)) or half <= 0:
        raise ValueError(f"no span from {center} -+ {half} V")

    def frequency_at(vctrl):
        found = [f for v, f in points if abs(v - vctrl) < VCTRL_MATCH]
        if len(found) != 1:
            raise ValueError(f"{len(found)} points at vctrl = {vctrl:.4f} V, one needed")
        if not math.isfinite(found[0]):
            raise ValueError(f"non-finite frequency at vctrl = {vctrl:.4f} V")
        return found[0]

    f_low, f_high = frequency_at(center - half), frequency_at(center + half)
    if f_high <= f_low:
        raise ValueError(f"frequency does not rise from {center - half:.4f} to {center + half:.4f} V")
    return (f_high - f_low) / (2 * half)


# ----------------------------------------------------------------------------
# Segments of a run
# ----------------------------------------------------------------------------

def segment_timing(t, v, level, start, end, skip, periods):
    """Frequency over whole periods of v inside start to end.

    Crossings either way count. The first skip crossings after start are left
    out while the ring settles, the next 2 * periods + 1 must all come before
    end, and every other one of them is timed. The periods therefore run from
    rise to rise or from fall to fall, whichever comes first.
    """
    t = increasing("t", t, minimum=2)
    v = series("v", v, minimum=2)
    if not (math.isfinite(start) and math.isfinite(end)) or end <= start:
        raise ValueError(f"segment {start} to {end} s is empty")
    if end > t[-1]:
        raise ValueError(f"segment ends at {end:.4g} s, after the waveform")
    if skip < 0 or periods < 1:
        raise ValueError(f"cannot skip {skip} crossings and time {periods} periods")

    both = np.sort(np.concatenate((edges.crossings(t, v, level, "rise"),
                                   edges.crossings(t, v, level, "fall"))))
    inside = both[(both > start) & (both < end)]
    needed = skip + 2 * periods + 1
    if inside.size < needed:
        raise ValueError(f"{inside.size} crossings from {start:.4g} to {end:.4g} s, {needed} needed")
    timed = inside[skip:needed:2]
    return Timing(edges.frequency(timed), timed[0], timed[-1])


def steps_per_period(t, timing, periods):
    """Mean number of time steps in one period of a timed segment."""
    t = increasing("t", t, minimum=2)
    steps = np.count_nonzero((t > timing.first) & (t <= timing.last))
    return steps / periods
