# ----------------------------------------------------------------------------
# test_slow_bench.py   Known answers for the slow path bench's measurements
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import slow_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- ring frequency
def sine(frequency, stop=2.4e-9, step=1e-12, supply=0.7):
    t = np.arange(0, stop, step)
    return t, supply / 2 + supply / 2 * np.sin(2 * np.pi * frequency * t)


@pytest.mark.parametrize("frequency", [8.0e9, 5.3e9])
def test_ring_frequency(frequency):
    t, v = sine(frequency)
    assert slow_bench.ring_frequency(t, v, 0.35) == pytest.approx(frequency, rel=1e-4)


def test_ring_frequency_too_few_edges():
    t, v = sine(1.5e9)
    with pytest.raises(ValueError):
        slow_bench.ring_frequency(t, v, 0.35)


# ---------------------------------------------------------------- log parsing
def test_temperatures_in_order():
    text = (CASES / "slow_temps.log").read_text()
    slow_bench.check_temps(text, [0.0, 105.0, 105.0])
    for wrong in ([105.0, 0.0, 105.0], [0.0, 105.0]):
        with pytest.raises(ValueError):
            slow_bench.check_temps(text, wrong)


def test_temperatures_garbled():
    with pytest.raises(ValueError):
        slow_bench.check_temps("Doing analysis at TEMP = hot\n", [105.0])


def test_printed_values():
    text = (CASES / "slow_temps.log").read_text()
    assert slow_bench.printed_values(text, "slow_preset") == {"t0": pytest.approx(0.3363),
                                                              "t105": pytest.approx(0.3161)}


@pytest.mark.parametrize("line", ["slow_preset t0 nan", "slow_preset t0", "slow_preset t0 0.3x",
                                  "slow_preset t0 0.33\nslow_preset t0 0.34"])
def test_printed_values_garbled(line):
    with pytest.raises(ValueError):
        slow_bench.printed_values(line, "slow_preset")


# ---------------------------------------------------------------- swing
VOLTS = np.round(np.arange(0.05, 0.70, 0.005), 6)


def sourcing():
    # 10 nA up to 0.55 V, falling linearly to 0 at 0.65 V
    return np.where(VOLTS <= 0.55, 10e-9, np.clip(10e-9 * (0.65 - VOLTS) / 0.10, 0, None))


def sinking():
    # -10 nA down to 0.15 V, rising linearly to 0 at 0.05 V
    return np.where(VOLTS >= 0.15, -10e-9, -10e-9 * (VOLTS - 0.05) / 0.10)


def test_swing_limits():
    assert slow_bench.swing_limit(VOLTS, sourcing(), 0.33) == pytest.approx(0.60, abs=0.006)
    assert slow_bench.swing_limit(VOLTS, sinking(), 0.33) == pytest.approx(0.10, abs=0.006)


def test_swing_bad_input():
    with pytest.raises(ValueError):
        slow_bench.swing_limit(VOLTS, sourcing(), 0.80)
    with pytest.raises(ValueError):
        slow_bench.swing_limit(VOLTS, np.zeros_like(VOLTS), 0.33)
    with pytest.raises(ValueError):
        slow_bench.swing_limit(VOLTS[::-1], sourcing(), 0.33)
    broken = sourcing()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        slow_bench.swing_limit(VOLTS, broken, 0.33)


# ---------------------------------------------------------------- range
GRID = np.round(np.arange(0.205, 0.606, 0.025), 6)


def curve():
    # 4 GHz/V from 0.28 to 0.53 V, 0.2 GHz/V outside
    v = GRID
    return 8e9 + np.where(v < 0.28, 4e9 * (0.28 - 0.33) + 0.2e9 * (v - 0.28),
                          np.where(v > 0.53, 4e9 * 0.20 + 0.2e9 * (v - 0.53), 4e9 * (v - 0.33)))


def test_usable_range_both_ways():
    up = slow_bench.usable_range(GRID, curve(), 0.33, 1, 0.4e9)
    down = slow_bench.usable_range(GRID, curve(), 0.33, -1, 0.4e9)
    assert up == pytest.approx(4e9 * (0.53 - 0.33), rel=1e-6)
    assert down == pytest.approx(4e9 * (0.33 - 0.28), rel=1e-6)


def test_usable_range_whole_grid_when_gaining():
    up = slow_bench.usable_range(GRID, curve(), 0.33, 1, 0.1e9)
    assert up == pytest.approx(float(curve()[-1] - 8e9), rel=1e-6)


def test_usable_range_falling_ring_gives_nothing():
    assert slow_bench.usable_range(GRID, curve()[::-1], 0.33, 1, 0.4e9) == 0


def test_usable_range_stalled_ring_ends_the_walk():
    stalled = curve()
    stalled[GRID < 0.26] = np.nan
    down = slow_bench.usable_range(GRID, stalled, 0.33, -1, 0.1e9)
    assert down == pytest.approx(float(8e9 - stalled[GRID == 0.28][0]), rel=1e-6)
    with pytest.raises(ValueError):
        slow_bench.usable_range(GRID, stalled, 0.23, 1, 0.1e9)


def test_usable_range_bad_input():
    with pytest.raises(ValueError):
        slow_bench.usable_range(GRID, curve(), 0.70, 1, 0.4e9)
    with pytest.raises(ValueError):
        slow_bench.usable_range(GRID, curve(), 0.33, 0, 0.4e9)
    with pytest.raises(ValueError):
        slow_bench.usable_range(GRID[::-1], curve(), 0.33, 1, 0.4e9)
    with pytest.raises(ValueError):
        slow_bench.usable_range(GRID, np.full(GRID.shape, np.inf), 0.33, 1, 0.4e9)


# ---------------------------------------------------------------- budget
def test_budget_known_answer():
    need, full = slow_bench.budget(681e6, 160e6, 8e9, 2e9, 0.045, 0.008)
    assert need == pytest.approx(4 / 3 * (681e6 + 80e6))
    assert full == pytest.approx(681e6 + 160e6 + 62.5e6 + 2e9 * 0.053)


def test_budget_drift_sign_and_offsets_sign():
    assert slow_bench.budget(-681e6, 160e6, 8e9, 2e9, -0.045, -0.008) == \
        slow_bench.budget(681e6, 160e6, 8e9, 2e9, 0.045, 0.008)


def test_budget_bad_input():
    for terms in ((681e6, 0, 8e9, 2e9, 0.045, 0.008), (math.nan, 160e6, 8e9, 2e9, 0.045, 0.008)):
        with pytest.raises(ValueError):
            slow_bench.budget(*terms)


def test_crossover_known_answer():
    assert slow_bench.crossover(120e-9, 6e9, 50e-12, 2.4e9) == pytest.approx(
        120e-9 * 6e9 / (2 * math.pi * 50e-12 * 2.4e9))
    assert slow_bench.crossover(120e-9, 6e9, 50e-12, 2.4e9) == pytest.approx(954.9, rel=1e-3)
    with pytest.raises(ValueError):
        slow_bench.crossover(120e-9, 6e9, 0, 2.4e9)


# ---------------------------------------------------------------- preset settling
TAU = 20e-9


def test_settling_time_of_an_exponential():
    t, columns = slow_bench.wave.read_wrdata(CASES / "slow_settle.txt")
    found = slow_bench.settling_time(t, columns["v(vfix)"], 0.33)
    assert found == pytest.approx(TAU * math.log(0.33 / 1e-4), abs=0.2e-9)


def test_settling_time_from_above_and_with_overshoot():
    t = np.linspace(0, 300e-9, 3001)
    above = 0.33 + 0.1 * np.exp(-t / TAU)
    assert slow_bench.settling_time(t, above, 0.33) == pytest.approx(TAU * math.log(1e3), abs=0.1e-9)
    ringing = 0.33 - 0.1 * np.exp(-t / TAU) * np.cos(2 * np.pi * t / 40e-9)
    found = slow_bench.settling_time(t, ringing, 0.33)
    assert TAU * math.log(1e3) - 20e-9 < found <= TAU * math.log(1e3)
    assert np.all(np.abs(ringing[t > found + 1e-10] - 0.33) <= 1e-4)


def test_settling_time_band_and_unsettled_run():
    t = np.linspace(0, 300e-9, 3001)
    v = 0.33 * (1 - np.exp(-t / TAU))
    assert slow_bench.settling_time(t, v, 0.33, band=1e-3) == pytest.approx(TAU * math.log(330), abs=0.1e-9)
    assert slow_bench.settling_time(t[:500], v[:500], 0.33) == math.inf
    assert slow_bench.settling_time(t, v + 2e-4, 0.33) == math.inf


def test_settling_time_bad_input():
    with pytest.raises(ValueError):
        slow_bench.wave.read_wrdata(CASES / "slow_settle_garbled.txt")
    t = np.linspace(0, 300e-9, 31)
    with pytest.raises(ValueError):
        slow_bench.settling_time(t[::-1], t, 0.33)
    with pytest.raises(ValueError):
        slow_bench.settling_time(t, np.full(t.shape, np.nan), 0.33)


# ---------------------------------------------------------------- range ends
LINE_V = np.arange(0.10, 0.61, 0.025)


def line_curve():
    return 8e9 + 20e9 * (LINE_V - 0.33)


def test_range_ends_known_answer_in_both_orders():
    for starts in ((0.30, 0.34), (0.34, 0.30)):
        low, high = slow_bench.range_ends(LINE_V, line_curve(), starts, 1e9)
        assert low == pytest.approx(0.30 - 0.05) and high == pytest.approx(0.34 + 0.05)


def test_range_ends_take_the_last_point_out_of_reach():
    freqs = line_curve()
    freqs[:4] = np.nan
    low, high = slow_bench.range_ends(LINE_V, freqs, (0.30, 0.34), 6e9)
    assert low == pytest.approx(LINE_V[4]) and high == pytest.approx(LINE_V[-1])


def test_range_ends_bad_input():
    with pytest.raises(ValueError):
        slow_bench.range_ends(LINE_V, line_curve()[::-1], (0.30, 0.34), 1e9)
    with pytest.raises(ValueError):
        slow_bench.range_ends(LINE_V, line_curve(), (0.05, 0.34), 1e9)
    with pytest.raises(ValueError):
        slow_bench.range_ends(LINE_V, line_curve(), (0.30, 0.34), 0)


# ---------------------------------------------------------------- released load
def test_worst_load_known_answer():
    nominal = {"low": 0.2e-9, "high": -0.1e-9}
    gate = {"low": 0.05e-9, "high": -0.4e-9}
    centred = {"low": 0.1e-9, "high": 0.0}
    shifted = {"low": (0.0, 0.5e-9), "high": (-0.3e-9, 0.2e-9)}
    # high end, minus shift: -0.1 - 0.4 - 0.3 - 0 = -0.8 nA
    assert slow_bench.worst_load(nominal, gate, shifted, centred) == pytest.approx(0.8e-9)
    swapped = {"low": (0.5e-9, 0.0), "high": (0.2e-9, -0.3e-9)}
    assert slow_bench.worst_load(nominal, gate, swapped, centred) == pytest.approx(0.8e-9)


def test_worst_load_picks_the_larger_end_either_way():
    a = ({"low": 1e-9, "high": 0.0}, {"low": 0.0, "high": 0.0},
         {"low": (0.0, 0.0), "high": (0.0, 0.0)}, {"low": 0.0, "high": 0.0})
    b = ({"low": 0.0, "high": -2e-9}, *a[1:])
    assert slow_bench.worst_load(*a) == pytest.approx(1e-9)
    assert slow_bench.worst_load(*b) == pytest.approx(2e-9)


def test_worst_load_bad_input():
    good = ({"low": 0.0, "high": 0.0}, {"low": 0.0, "high": 0.0},
            {"low": (0.0, 0.0), "high": (0.0, 0.0)}, {"low": 0.0, "high": 0.0})
    with pytest.raises(ValueError):
        slow_bench.worst_load(good[0], {"low": 0.0}, *good[2:])
    with pytest.raises(ValueError):
        slow_bench.worst_load(*good[:2], {"low": (0.0,), "high": (0.0, 0.0)}, good[3])
    with pytest.raises(ValueError):
        slow_bench.worst_load({"low": math.nan, "high": 0.0}, *good[1:])


def test_offset_driver_replaces_the_follower():
    text = (ROOT / "circuits" / "slow.sp").read_text()
    cell = slow_bench.offset_driver(text, "slow_driver_shifted", 0.012)
    assert cell.splitlines()[0].split()[:2] == [".subckt", "slow_driver_shifted"]
    assert "Xfol" not in cell and "Efol   mid   shift vfix  vss   1" in cell
    assert "Vshift shift vss   1.200000e-02" in cell
    assert "{shift}" in slow_bench.offset_driver(text, "x", "{shift}")
    with pytest.raises(slow_bench.BenchError):
        slow_bench.offset_driver(text.replace("Xfol", "Xother"), "x", 0.0)
    with pytest.raises(slow_bench.BenchError):
        slow_bench.offset_driver("* no driver\n", "x", 0.0)


# ---------------------------------------------------------------- misses
LIMIT_NS = 65 / 312.5e6 * 1e9


def test_misses_pass_inside_both_limits():
    assert slow_bench.misses({"settle_ns": 150.0, "load_na": 1.0}) == []


@pytest.mark.parametrize("figures, count", [
    ({"settle_ns": LIMIT_NS * 1.01, "load_na": 1.0}, 1),
    ({"settle_ns": 150.0, "load_na": 1.5}, 1),
    ({"settle_ns": math.inf, "load_na": 1.5}, 2),
    ({"settle_ns": math.nan, "load_na": 1.0}, 1),
    ({"load_na": 1.0}, 1),
    ({}, 2),
])
def test_misses_fail(figures, count):
    assert len(slow_bench.misses(figures)) == count
