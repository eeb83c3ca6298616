# ----------------------------------------------------------------------------
# test_loop_math.py   Known-answer cases for the loop equations
# ----------------------------------------------------------------------------

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop_math import (FIRST_CUT, Loop, bandwidth_hz, closed_loop_gain,
                             crossover_hz, open_loop_gain, phase_margin_deg)

MHZ = 1e6


# ----------------------------------------------------------------------------
# Transfer functions
# ----------------------------------------------------------------------------

def test_open_loop_gain_below_zero():
    # well below the zero the loop is a double integrator, icp kvco / (n C w^2)
    expected = 19e-6 * 1e9 / (23 * 11.7e-12 * (2 * math.pi * 1e4) ** 2)
    assert abs(open_loop_gain(FIRST_CUT, 1e4)) == pytest.approx(expected, rel=1e-3)


def test_open_loop_phase_at_zero():
    # -180 + 45 at the zero (0.723 MHz), less 3.42 deg from the pole at 12.09 MHz
    zero_hz = 1 / (2 * math.pi * 20e3 * 11e-12)
    phase = math.degrees(np.angle(open_loop_gain(FIRST_CUT, zero_hz)))
    assert phase == pytest.approx(-138.42, abs=0.01)


def test_closed_loop_tracks_at_low_frequency():
    assert abs(closed_loop_gain(FIRST_CUT, 1e3)) == pytest.approx(23, rel=1e-4)
    assert abs(closed_loop_gain(FIRST_CUT, 1e9)) < 0.01


# ----------------------------------------------------------------------------
# First cut
# ----------------------------------------------------------------------------

def test_first_cut_crossover():
    assert crossover_hz(FIRST_CUT) / MHZ == pytest.approx(2.518, abs=0.005)


def test_first_cut_bandwidth():
    assert bandwidth_hz(FIRST_CUT) / MHZ == pytest.approx(3.792, abs=0.005)


def test_first_cut_phase_margin():
    assert phase_margin_deg(FIRST_CUT) == pytest.approx(62.21, abs=0.05)


def test_bandwidth_lies_above_crossover():
    assert crossover_hz(FIRST_CUT) < bandwidth_hz(FIRST_CUT) < 2 * crossover_hz(FIRST_CUT)


# ----------------------------------------------------------------------------
# Loop-gain window
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("factor, expected_mhz", [
    (1.60, 6.028),
    (1.58, 5.953),
    (1.45, 5.465),
    (0.66, 2.596),
])
def test_bandwidth_with_scaled_gain(factor, expected_mhz):
    assert bandwidth_hz(FIRST_CUT.scaled(factor)) / MHZ == pytest.approx(expected_mhz, abs=0.005)


def test_window_ends_meet_rows():
    for factor in (0.66, 1.58):
        loop = FIRST_CUT.scaled(factor)
        assert 2.5 * MHZ <= bandwidth_hz(loop) <= 6.0 * MHZ
        assert phase_margin_deg(loop) >= 50


def test_gain_of_1_6_breaks_6_mhz():
    assert bandwidth_hz(FIRST_CUT.scaled(1.6)) > 6.0 * MHZ


def test_scaling_icp_equals_scaling_kvco():
    by_current = FIRST_CUT.scaled(1.3)
    by_kvco = dataclasses.replace(FIRST_CUT, kvco=1.3e9)
    assert bandwidth_hz(by_current) == pytest.approx(bandwidth_hz(by_kvco), rel=1e-9)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("icp", 0.0), ("r1", -20e3), ("c1", math.nan), ("c2", -1e-15), ("kvco", math.inf),
    ("n", 0.0),
])
def test_bad_parameter(field, value):
    with pytest.raises(ValueError):
        dataclasses.replace(FIRST_CUT, **{field: value})


def test_no_crossover_in_range():
    with pytest.raises(ValueError):
        crossover_hz(dataclasses.replace(FIRST_CUT, kvco=1e-3))


def test_loop_without_c2():
    loop = Loop(icp=19e-6, r1=20e3, c1=11e-12, c2=0.0, kvco=1.0e9, n=23)
    assert phase_margin_deg(loop) > phase_margin_deg(FIRST_CUT)
