# ----------------------------------------------------------------------------
# bands.py   VCO band table, coverage and overlap
# ----------------------------------------------------------------------------

import math
from collections import namedtuple

Band = namedtuple("Band", "f_low f_high kvco")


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
