# ----------------------------------------------------------------------------
# test_lock.py   Known-answer cases for the lock judgement
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import lock

PS = 1e-12
T_REF = 3.2e-9
REF = T_REF * np.arange(1, 9)

# one period of the 25 + 3/5 count pattern
PATTERN = [26, 25, 26, 25, 26]


# ----------------------------------------------------------------------------
# Pairing
# ----------------------------------------------------------------------------

def test_nearest_error_sign():
    offsets = np.array([3, -2, 5, -7, 1, 0, -4, 2]) * PS
    np.testing.assert_allclose(lock.nearest_error(REF, REF + offsets), offsets, atol=1e-18)


def test_nearest_error_picks_nearer_of_two():
    # fb 1 ns after one edge and 2.2 ns before the next
    fb = REF + 1.0e-9
    np.testing.assert_allclose(lock.nearest_error(REF, fb), 1.0e-9, rtol=1e-9)
    fb = REF + 2.2e-9
    np.testing.assert_allclose(lock.nearest_error(REF[1:], fb), -1.0e-9, rtol=1e-9)


def test_nearest_error_tie_goes_to_earlier_edge():
    assert lock.nearest_error([4.0], [3.0, 5.0])[0] == -1.0
    assert lock.nearest_error([4.0], [3.0, 4.5])[0] == 0.5


def test_nearest_error_accepts_a_slipped_cycle():
    fb = np.delete(REF + 4 * PS, 3)
    error = lock.nearest_error(REF, fb)
    np.testing.assert_allclose(error[[0, 1, 2, 4, 5, 6, 7]], 4 * PS, rtol=1e-6)
    assert error[3] == pytest.approx(-T_REF + 4 * PS, rel=1e-9)


def test_nearest_error_beyond_the_fb_edges():
    fb = np.array([REF[2], REF[3]]) + 5 * PS
    error = lock.nearest_error(REF, fb)
    assert error[0] == pytest.approx(2 * T_REF + 5 * PS, rel=1e-9)
    assert error[-1] == pytest.approx(-4 * T_REF + 5 * PS, rel=1e-9)


@pytest.mark.parametrize("ref, fb", [
    ([], [1.0]),
    ([1.0, 2.0], []),
    ([2.0, 1.0], [1.0, 2.0]),
    ([1.0, 2.0], [2.0, 1.0]),
    ([1.0, math.nan], [1.0, 2.0]),
])
def test_nearest_error_bad(ref, fb):
    with pytest.raises(ValueError):
        lock.nearest_error(ref, fb)


# ----------------------------------------------------------------------------
# Count rule
# ----------------------------------------------------------------------------

def test_count_pattern_holds():
    assert lock.count_misses(PATTERN * 7, 25, 3, 5) == 0
    assert lock.count_misses(np.roll(PATTERN * 7, 2), 25, 3, 5) == 0


def test_count_out_of_range():
    # a 24 breaks its own rule and the 5 windows around it
    counted = PATTERN * 4
    counted[10] = 24
    assert lock.count_misses(counted, 25, 3, 5) == 6


def test_count_pair_that_cancels():
    # 24 then 27 keep the sum of windows that hold both, so two counts and two windows miss
    counted = PATTERN * 4
    counted[8], counted[9] = 24, 27
    assert lock.count_misses(counted, 25, 3, 5) == 2 + 2


def test_count_swapped_neighbours():
    # counts in the allowed set but out of order break two windows
    counted = PATTERN * 4
    counted[6], counted[7] = counted[7], counted[6]
    assert lock.count_misses(counted, 25, 3, 5) == 2


def test_count_integer_divide():
    assert lock.count_misses([25] * 12, 25, 0, 5) == 0
    assert lock.count_misses([25] * 12, 25, 3, 5) == 8


@pytest.mark.parametrize("counted", [[], [26, 25, 26, 25], [26, 25, math.nan, 25, 26]])
def test_count_bad(counted):
    with pytest.raises(ValueError):
        lock.count_misses(counted, 25, 3, 5)


# ----------------------------------------------------------------------------
# Phase band
# ----------------------------------------------------------------------------

def test_phase_tail_held():
    error = np.concatenate([[-15, 12, -9], np.full(32, 2.0)]) * PS
    error[-5:] = np.array([8, -8, 7.5, -3, 0]) * PS
    tail = lock.phase_tail(error, 32, 8 * PS)
    assert tail.held
    assert tail.largest == pytest.approx(8 * PS)
    assert tail.mean == pytest.approx((27 * 2 + 8 - 8 + 7.5 - 3) / 32 * PS)


@pytest.mark.parametrize("outlier", [8.01, -8.01])
def test_phase_tail_outside_band(outlier):
    error = np.zeros(40)
    error[-32] = outlier * PS
    tail = lock.phase_tail(error, 32, 8 * PS)
    assert not tail.held
    assert tail.largest == pytest.approx(8.01 * PS)
    assert tail.mean == pytest.approx(outlier / 32 * PS)


def test_phase_tail_ignores_earlier_cycles():
    error = np.zeros(40)
    error[-33] = 15 * PS
    assert lock.phase_tail(error, 32, 8 * PS).held


@pytest.mark.parametrize("error", [[-5.0, 3.0], [3.0, -5.0]])
def test_phase_tail_largest_is_a_magnitude(error):
    tail = lock.phase_tail(np.array(error) * PS, 2, 8 * PS)
    assert tail.largest == pytest.approx(5 * PS)
    assert tail.mean == pytest.approx(-1 * PS)


@pytest.mark.parametrize("error", [[], np.zeros(31), np.append(np.zeros(31), math.nan)])
def test_phase_tail_bad(error):
    with pytest.raises(ValueError):
        lock.phase_tail(error, 32, 8 * PS)


# ----------------------------------------------------------------------------
# Phase drift
# ----------------------------------------------------------------------------

EDGES = T_REF * np.arange(40)


@pytest.mark.parametrize("rate", [7.5e-6, -7.5e-6])
def test_phase_drift_of_a_ramp(rate):
    # 7.5 ps/us over 31 reference periods of 3.2 ns: 0.744 ps
    error = 1.5 * PS + rate * EDGES
    drift = lock.phase_drift(EDGES, error, 32, 1 * PS)
    assert drift.drift == pytest.approx(rate * 31 * T_REF)
    assert drift.held


def test_phase_drift_at_the_limit_holds():
    # 1 ps across 31 reference periods exactly
    drift = lock.phase_drift(EDGES, -1 * PS / (31 * T_REF) * EDGES, 32, 1 * PS)
    assert drift.drift == pytest.approx(-1 * PS)
    assert lock.phase_drift(EDGES, -1 * PS / (31 * T_REF) * EDGES, 32, 1.0001 * PS).held


def test_phase_drift_beyond_the_limit():
    drift = lock.phase_drift(EDGES, 12e-6 * EDGES, 32, 1 * PS)
    assert drift.drift == pytest.approx(1.1904 * PS, rel=1e-4)
    assert not drift.held


def test_phase_drift_ignores_a_pattern_and_earlier_cycles():
    # +-0.6 ps alternating over 32 cycles fits a line of -0.6 * 6/33 ps across them
    error = np.tile([0.6, -0.6], 20) * PS
    error[:8] += 20 * PS
    drift = lock.phase_drift(EDGES, error, 32, 1 * PS)
    assert drift.drift == pytest.approx(-0.6 * 6 / 33 * PS)
    assert drift.held


@pytest.mark.parametrize("edges, error, cycles", [(EDGES, np.zeros(39), 32), (EDGES[::-1], np.zeros(40), 32),
                                                  (EDGES[:20], np.zeros(20), 32), (EDGES, np.zeros(40), 1),
                                                  (EDGES, np.append(np.zeros(39), math.nan), 32)])
def test_phase_drift_bad(edges, error, cycles):
    with pytest.raises(ValueError):
        lock.phase_drift(edges, error, cycles, 1 * PS)


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def ramp():
    # supply source current -t mA, large outside the window to show any leak
    t = np.arange(0.0, 10.5, 0.5)
    current = -t * 1e-3
    current[t < 2] = -1.0
    current[t > 6] = -1.0
    return t, current


def test_cycle_power_of_ramp():
    # the last 2 cycles run from 2 to 6, where the mean current is 4 mA
    t, current = ramp()
    assert lock.cycle_power(t, current, 0.7, [1.0, 2.0, 4.0, 6.0], 2) == pytest.approx(2.8e-3)


def test_cycle_power_sign():
    t = np.linspace(0.0, 4.0, 9)
    assert lock.cycle_power(t, np.full(9, -1e-3), 0.7, [0.0, 2.0, 4.0], 2) == pytest.approx(0.7e-3)
    assert lock.cycle_power(t, np.full(9, 1e-3), 0.7, [0.0, 2.0, 4.0], 2) == pytest.approx(-0.7e-3)


def test_cycle_power_counts_only_samples_in_window():
    # samples at 0.5 spacing, window from 1.2 to 3.2 holds 1.5 to 3.0
    t = np.arange(0.0, 4.5, 0.5)
    power = lock.cycle_power(t, np.full(t.size, -1e-3), 1.0, [1.2, 3.2], 1)
    assert power == pytest.approx(1.5 / 2.0 * 1e-3)


@pytest.mark.parametrize("ref, cycles", [([2.0, 4.0], 2), ([], 1), ([4.0, 2.0], 1), ([2.0, 4.0], 0),
                                         ([2.1, 2.2], 1)])
def test_cycle_power_bad_edges(ref, cycles):
    t, current = ramp()
    with pytest.raises(ValueError):
        lock.cycle_power(t, current, 0.7, ref, cycles)


def test_cycle_power_bad_waveform():
    t, current = ramp()
    with pytest.raises(ValueError):
        lock.cycle_power(t, current[:-1], 0.7, [2.0, 6.0], 1)
    current[5] = math.nan
    with pytest.raises(ValueError):
        lock.cycle_power(t, current, 0.7, [2.0, 6.0], 1)
