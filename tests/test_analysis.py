# ----------------------------------------------------------------------------
# test_analysis.py   Known-answer cases for the loop figures and spurs
# ----------------------------------------------------------------------------

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import analysis, loop_math
from model.params import CornerParams

CORNER = ROOT / "tests" / "cases" / "corner_synthetic.json"
PS = 1e-12
F_REF = 312.5e6


@pytest.fixture(scope="module")
def params():
    return CornerParams.load(CORNER)


def straight(params, kvco, f_vmid):
    """One measured band (17) with a straight tuning law, flat coarse table."""
    grid = params.vco_vctrl
    return dataclasses.replace(
        params, vco_bands=[17], vco_freq=[[f_vmid + kvco * (v - 0.35) for v in grid]],
        vco_coarse_bands=[0, 63], vco_coarse_freq=[f_vmid, f_vmid])


# ----------------------------------------------------------------------------
# Pump code rule
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("difference, target, code", [
    (14, 100, 3),      # 98
    (10, 100, 6),      # exactly 100
    (25, 100, 0),      # exactly 100 at the lowest code
    (30, 100, 0),      # every product above the target
    (5, 100, 15),      # every product below it
    (6, 100, 13),      # 102 against 96, near the top of the range
    (7, 100, 10),      # 98 against 105
    (10, 94.9, 6),     # 100 is nearer than 90 on a log scale, not on a linear one
    (10, 94.8, 5),     # and the other way round
    (13, 100, 4),      # 104 against 91
    (15, 100, 3),      # 105 against 90
])
def test_pump_code_rule(difference, target, code):
    assert analysis.pump_code(difference, target) == code


def test_pump_code_tie_takes_lower():
    # 90 and 100 about sqrt(9000)
    assert analysis.pump_code(10, math.sqrt(9000)) == 5


def test_gain_target_is_the_logic_reset_value():
    import re
    found = re.findall(r"RESET_TARGET\s*=\s*12'd(\d+);", (ROOT / "rtl" / "doura_ctrl.sv").read_text())
    assert found == [str(analysis.GAIN_TARGET)]
    plant = re.findall(r"(?m)^GAIN_TARGET\s*=\s*(\d+)$", (ROOT / "tb" / "logic_support.py").read_text())
    assert plant == [str(analysis.GAIN_TARGET)]


@pytest.mark.parametrize("difference, target", [(0, 100), (-3, 100), (10, 0)])
def test_pump_code_refuses(difference, target):
    with pytest.raises(ValueError):
        analysis.pump_code(difference, target)


# ----------------------------------------------------------------------------
# K_vco count
# ----------------------------------------------------------------------------

def test_count_differences_by_hand(params):
    # 500.5 edges at vmh and 486.25 at vml over 512 cycles at 25.6
    per_edge = 25.6 * F_REF / 512
    kvco = (500.5 - 486.25) * per_edge / 0.1
    case = straight(params, kvco, (500.5 + 486.25) / 2 * per_edge)
    assert analysis.count_differences(case, 17, 25.6) == [13, 14, 15]

    # a longer window, 750.75 and 729.375 edges
    assert analysis.count_differences(case, 17, 25.6, window=768) == [20, 21, 22]


def test_count_differences_synthetic(params):
    expected = 512 * (params.frequency(17, 0.40) - params.frequency(17, 0.30)) / (25.6 * F_REF)
    assert expected == pytest.approx(14.29, abs=0.01)
    assert analysis.count_differences(params, 17, 25.6) == [14, 15, 16]


# ----------------------------------------------------------------------------
# Bands, loop gain and bandwidth
# ----------------------------------------------------------------------------

def test_bands_in_use(params):
    # band 15 starts at 8.08 GHz at vlo and band 34 ends at 6.18 GHz at vhi
    assert analysis.bands_in_use(params) == list(range(16, 34))


def test_acquisition_range_is_half_a_band_step(params):
    low, high = analysis.acquisition_range(params, 17)
    step = (params.frequency(16, 0.35) - params.frequency(18, 0.35)) / 2
    centre = params.frequency(17, 0.35)
    assert step == pytest.approx(157e6, rel=0.01)
    assert params.frequency(17, low) == pytest.approx(centre - step / 2, rel=1e-9)
    assert params.frequency(17, high) == pytest.approx(centre + step / 2, rel=1e-9)
    assert low < 0.35 < high


def test_band_loop_on_a_straight_law(params):
    per_edge = 25.6 * F_REF / 512
    kvco = (500.5 - 486.25) * per_edge / 0.1
    case = straight(params, kvco, (500.5 + 486.25) / 2 * per_edge)
    result = analysis.band_loop(case, 17, ratios=[25.6], target=100)
    assert result.codes == (3, 4)
    assert result.kvco_low == pytest.approx(kvco, rel=1e-9)
    assert result.kvco_high == pytest.approx(kvco, rel=1e-9)

    low = loop_math.Loop(icp=params.pump_up[3], r1=20e3, c1=11e-12, c2=0.7e-12, kvco=kvco, n=25.6)
    high = dataclasses.replace(low, icp=params.pump_up[4])
    assert result.bandwidth_low == pytest.approx(loop_math.bandwidth_hz(low), rel=1e-9)
    assert result.bandwidth_high == pytest.approx(loop_math.bandwidth_hz(high), rel=1e-9)
    assert result.margin_low == pytest.approx(
        min(loop_math.phase_margin_deg(low), loop_math.phase_margin_deg(high)), rel=1e-9)
    nominal = 1e9 * 19e-6 / 23
    assert result.gain_low == pytest.approx(kvco * 9.5e-6 / 25.6 / nominal, rel=1e-9)
    assert result.gain_high / result.gain_low == pytest.approx(8 / 7, rel=1e-6)


def test_band_serving_no_ratio(params):
    case = straight(params, 2e9, 9.5e9)
    assert analysis.band_loop(case, 17, ratios=[25.6]) is None
    with pytest.raises(ValueError):
        analysis.loop_over_bands(dataclasses.replace(params, f_ref=100e6))


def test_loop_summary_over_bands(params):
    # the synthetic corner's first-cut loop sits inside both rows at T = 100
    results = analysis.loop_over_bands(params, target=100)
    assert [r.band for r in results] == list(range(16, 34))
    summary = analysis.loop_summary(results)
    assert summary["bw_min_mhz"] == min(r.bandwidth_low for r in results) / 1e6
    assert summary["bw_max_mhz"] == max(r.bandwidth_high for r in results) / 1e6
    assert summary["pm_min_deg"] == min(r.margin_low for r in results)
    assert 2.5 < summary["bw_min_mhz"] < summary["bw_max_mhz"] < 6.0


# ----------------------------------------------------------------------------
# Static phase offset
# ----------------------------------------------------------------------------

def test_static_offset_by_hand(params):
    assert analysis.static_offset(params, 3, 0.35) == pytest.approx(-0.27 * PS, abs=1e-18)
    # at 0.55 V: up 9.4 uA, down 9.6 uA; at 0.15 V the other way
    assert analysis.static_offset(params, 3, 0.55) == pytest.approx((-0.27 + 40 * 0.2 / 9.4) * PS, rel=1e-9)
    assert analysis.static_offset(params, 3, 0.15) == pytest.approx((-0.27 - 40 * 0.2 / 9.4) * PS, rel=1e-9)


@pytest.mark.parametrize("leak, expected_ps", [(10e-9, -0.27 - 3.368), (-10e-9, -0.27 + 3.368)])
def test_static_offset_with_ring_leak(params, leak, expected_ps):
    # 10 nA over 3.2 ns must be drawn back by 9.5 uA: 3.37 ps of skew
    case = dataclasses.replace(params, vctrl_leak=leak)
    assert analysis.static_offset(case, 3, 0.35) == pytest.approx(expected_ps * PS, abs=0.002 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_static_offsets_worst_keeps_sign(params, sign):
    case = dataclasses.replace(params, pfd_offset=0.0,
                               pump_up_slope=[-sign * s for s in params.pump_up_slope],
                               pump_dn_slope=[-sign * s for s in params.pump_dn_slope])
    grid, table, worst = analysis.static_offsets(case)
    assert grid[0] == 0.15 and grid[-1] == 0.55 and table.shape == (16, 41)
    assert worst == pytest.approx(sign * 40 * PS * 0.2 / 9.4, rel=1e-9)


# ----------------------------------------------------------------------------
# Spurs and patterns
# ----------------------------------------------------------------------------

def tones(amplitudes, count=4096, rate=4 * F_REF):
    t = np.arange(count) / rate
    phase = 0.05 * np.sin(2 * np.pi * F_REF * t) + 3e-4 * np.arange(count)
    for frequency, amplitude in amplitudes:
        phase += amplitude * np.sin(2 * np.pi * frequency * t + 0.3)
    return phase, rate


@pytest.mark.parametrize("first, second, expected_hz", [
    (0.01, 0.004, 62.5e6),
    (0.004, 0.01, 137.3e6),
])
def test_largest_spur(first, second, expected_hz):
    # the line at f_ref is the reference spur and is left out
    phase, rate = tones([(62.5e6, first), (137.3e6, second)])
    dbc, frequency = analysis.largest_spur(phase, rate, exclude=F_REF)
    assert dbc == pytest.approx(20 * math.log10(0.01 / 2), abs=0.05)
    assert frequency == pytest.approx(expected_hz, abs=rate / 4096)


def test_reference_line_counts_without_exclusion():
    phase, rate = tones([(62.5e6, 0.01)])
    dbc, frequency = analysis.largest_spur(phase, rate)
    assert dbc == pytest.approx(20 * math.log10(0.05 / 2), abs=0.05)
    assert frequency == pytest.approx(F_REF, abs=rate / 4096)


def test_excess_phase():
    t = np.arange(200) * 0.8e-9
    cycles = 8e9 * t + 1234.0 + 0.002 * np.sin(2 * np.pi * 62.5e6 * t)
    excess = analysis.excess_phase(t, cycles, 8e9)
    np.testing.assert_allclose(excess, 2 * np.pi * 0.002 * np.sin(2 * np.pi * 62.5e6 * t), atol=1e-9)


def test_fold_pattern():
    pattern = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS
    series = np.tile(pattern, 8) + 0.5 * PS
    np.testing.assert_allclose(analysis.fold_pattern(series, 5), pattern - 2 * PS, atol=1e-18)


@pytest.mark.parametrize("phase", [[], [0.0] * 10, [0.0] * 99 + [math.nan], np.zeros((10, 10))])
def test_spur_refuses_bad_record(phase):
    with pytest.raises(ValueError):
        analysis.largest_spur(phase, 1.25e9)


def test_fold_and_excess_refuse_bad_input():
    with pytest.raises(ValueError):
        analysis.fold_pattern([1.0, 2.0, 3.0], 5)
    with pytest.raises(ValueError):
        analysis.excess_phase([0.0, 1.0], [0.0], 1e9)


def test_acquisition_offsets_bracket_every_band_and_code(params):
    results = analysis.loop_over_bands(params)
    low, high = analysis.acquisition_offsets(params, results)
    assert low["offset"] <= high["offset"]
    for result in results:
        for vctrl in (result.vctrl_low, result.vctrl_high):
            for code in result.codes:
                value = analysis.static_offset(params, code, vctrl)
                assert low["offset"] - 1e-18 <= value <= high["offset"] + 1e-18
    for found in (low, high):
        assert analysis.static_offset(params, found["code"], found["vctrl"]) == pytest.approx(found["offset"])


def test_acquisition_offsets_order_of_results_does_not_matter(params):
    results = analysis.loop_over_bands(params)
    forward = analysis.acquisition_offsets(params, results)
    backward = analysis.acquisition_offsets(params, results[::-1])
    assert forward[0]["offset"] == backward[0]["offset"] and forward[1]["offset"] == backward[1]["offset"]


def test_acquisition_offsets_need_a_band():
    with pytest.raises(ValueError):
        analysis.acquisition_offsets(None, [])
