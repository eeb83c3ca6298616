# ----------------------------------------------------------------------------
# test_bands.py   Known-answer cases for the VCO band table
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bands
from measure.bands import Band

GHZ = 1e9
LOW, HIGH = 6.25 * GHZ, 8.0 * GHZ


def runs_of(ranges, window=(0.15, 0.55)):
    """Sweep runs of bands with the given ranges in GHz, high ends listed first."""
    runs = []
    for band, (f_low, f_high) in enumerate(ranges):
        runs.append((band, window[1], f_high * GHZ))
        runs.append((band, window[0], f_low * GHZ))
    return runs


def table_of(ranges):
    return {band: Band(f_low * GHZ, f_high * GHZ, 1.0) for band, (f_low, f_high) in enumerate(ranges)}


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------

def test_band_table():
    table = bands.band_table(runs_of([(6.0, 6.8), (6.6, 7.6)]), 2)
    assert list(table) == [0, 1]
    assert table[0].f_low == 6.0 * GHZ
    assert table[0].f_high == 6.8 * GHZ
    assert table[0].kvco == pytest.approx(2.0 * GHZ)
    assert table[1].kvco == pytest.approx(2.5 * GHZ)


def test_band_table_kvco_uses_window():
    table = bands.band_table([(0, 0.2, 7.0 * GHZ), (0, 0.6, 7.5 * GHZ)], 1)
    assert table[0].kvco == pytest.approx(1.25 * GHZ)


@pytest.mark.parametrize("runs", [
    [(0, 0.2, 7.0e9), (0, 0.6, 7.5e9)],
    [(0, 0.2, 7.0e9), (0, 0.6, 7.5e9), (1, 0.2, 7.2e9)],
    [(0, 0.2, 7.0e9), (0, 0.6, 7.5e9), (1, 0.2, 7.2e9), (1, 0.6, 7.6e9), (1, 0.4, 7.4e9)],
    [(0, 0.2, 7.0e9), (0, 0.6, 7.5e9), (2, 0.2, 7.2e9), (2, 0.6, 7.6e9)],
    [],
])
def test_band_table_incomplete_sweep(runs):
    with pytest.raises(ValueError):
        bands.band_table(runs, 2)


@pytest.mark.parametrize("pair", [
    [(0.2, 7.5e9), (0.6, 7.0e9)],
    [(0.6, 7.0e9), (0.2, 7.5e9)],
    [(0.2, 7.0e9), (0.6, 7.0e9)],
    [(0.4, 7.0e9), (0.4, 7.5e9)],
    [(0.2, 7.0e9), (0.6, math.nan)],
])
def test_band_table_bad_band(pair):
    runs = [(0, 0.2, 6.0e9), (0, 0.6, 6.5e9)] + [(1, vctrl, f) for vctrl, f in pair]
    with pytest.raises(ValueError):
        bands.band_table(runs, 2)


# ----------------------------------------------------------------------------
# Coverage and overlap
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ranges, expected", [
    ([(6.0, 6.8), (6.6, 7.3), (7.4, 8.2)], (6.0, 7.3)),
    ([(7.4, 8.2), (6.6, 7.3), (6.0, 6.8)], (6.0, 7.3)),
    ([(6.0, 6.6), (6.7, 7.4), (7.3, 8.2)], (6.7, 8.2)),
    ([(7.3, 8.2), (6.7, 7.4), (6.0, 6.6)], (6.7, 8.2)),
    ([(5.0, 6.5), (6.4, 7.1), (7.0, 8.6)], (5.0, 8.6)),
])
def test_coverage(ranges, expected):
    f_low, f_high = bands.coverage(table_of(ranges), LOW, HIGH)
    assert (f_low / GHZ, f_high / GHZ) == pytest.approx(expected)


def test_coverage_keeps_a_contained_band():
    f_low, f_high = bands.coverage(table_of([(6.0, 8.5), (6.5, 7.0)]), LOW, HIGH)
    assert (f_low / GHZ, f_high / GHZ) == pytest.approx((6.0, 8.5))


def test_coverage_empty():
    with pytest.raises(ValueError):
        bands.coverage({}, LOW, HIGH)


def test_reaching():
    table = table_of([(4.0, 6.0), (5.5, 6.25), (8.0, 9.0), (8.1, 9.0), (7.0, 7.5)])
    assert bands.reaching(table, LOW, HIGH) == [1, 2, 4]


@pytest.mark.parametrize("ranges, expected", [
    ([(6.0, 7.0), (6.5, 7.5), (7.3, 8.1)], 25.0),
    ([(7.3, 8.1), (6.5, 7.5), (6.0, 7.0)], 25.0),
    ([(6.0, 7.0), (6.9, 7.5), (7.0, 8.0)], 100 / 6),
    ([(6.0, 7.0), (7.2, 8.0)], -25.0),
])
def test_least_overlap(ranges, expected):
    assert bands.least_overlap(table_of(ranges), LOW, HIGH) == pytest.approx(expected)


def test_least_overlap_skips_bands_outside_range():
    # bands 0 and 1 overlap by 10 % below the range, bands 3 and 4 by 9 % above it
    table = table_of([(3.0, 4.0), (3.9, 5.0), (6.0, 7.0), (6.5, 8.1), (8.01, 9.0)])
    assert bands.least_overlap(table, LOW, HIGH) == pytest.approx(50.0)


def test_least_overlap_needs_two_adjacent_bands():
    with pytest.raises(ValueError):
        bands.least_overlap(table_of([(6.0, 7.0), (3.0, 4.0), (6.8, 7.5)]), LOW, HIGH)
    with pytest.raises(ValueError):
        bands.least_overlap(table_of([(6.0, 7.0)]), LOW, HIGH)
