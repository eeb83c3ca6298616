# ----------------------------------------------------------------------------
# test_measure.py   Known-answer cases for the measure package
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure
from measure import counts, duty, edges, linearity, phase, supply, wave

# ngspice-45 wrdata output of a 0 to 0.7 V pulse (1 ns period, 10 ps edges,
# 240 ps flat top) into 1 kOhm and 5 fF, written with wr_singlescale and
# wr_vecnames, 2 ps steps to 2.2 ns
CLOCK = ROOT / "tests" / "cases" / "clock_rc.txt"
PS = 1e-12


@pytest.fixture(scope="module")
def clock():
    return wave.read_wrdata(CLOCK)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def clock_lines():
    return CLOCK.read_text().splitlines()


# ----------------------------------------------------------------------------
# wave
# ----------------------------------------------------------------------------

def test_wrdata_names_and_size(clock):
    t, columns = clock
    assert list(columns) == ["v(in)", "v(out)"]
    assert t.size == 1135
    assert all(column.size == t.size for column in columns.values())
    assert t[0] == 0.0
    assert t[-1] == pytest.approx(2.2e-9)
    assert columns["v(in)"].max() == pytest.approx(0.7)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        wave.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n", " time  v(out)\n"])
def test_wrdata_empty(tmp_path, text):
    with pytest.raises(ValueError):
        wave.read_wrdata(write(tmp_path, text))


def test_wrdata_no_header(tmp_path):
    with pytest.raises(ValueError):
        wave.read_wrdata(write(tmp_path, "\n".join(clock_lines()[1:])))


@pytest.mark.parametrize("values", ["0.7  abc", "0.7", "0.7  0.7  0.7", "nan  0.7", "0.7  inf"])
def test_wrdata_garbled_row(tmp_path, values):
    lines = clock_lines()
    time = lines[500].split()[0]
    lines[500] = f" {time}  {values}"
    with pytest.raises(ValueError):
        wave.read_wrdata(write(tmp_path, "\n".join(lines)))


def test_wrdata_time_not_increasing(tmp_path):
    lines = clock_lines()
    lines[501], lines[502] = lines[502], lines[501]
    with pytest.raises(ValueError):
        wave.read_wrdata(write(tmp_path, "\n".join(lines)))


def test_wrdata_repeated_time_keeps_later_sample(tmp_path):
    lines = clock_lines()
    fields = lines[501].split()
    lines.insert(501, "  ".join([fields[0], "0.123"] + fields[2:]))
    t, columns = wave.read_wrdata(write(tmp_path, "\n".join(lines)))
    assert np.all(np.diff(t) > 0)
    assert len(t) == len(clock_lines()) - 1
    assert columns["v(in)"][499] == pytest.approx(float(clock_lines()[501].split()[1]))


def test_wrdata_truncated_file_still_reads(tmp_path):
    # a run that aborted early reads cleanly, so callers must check the end time
    lines = clock_lines()[:400]
    t, _ = wave.read_wrdata(write(tmp_path, "\n".join(lines)))
    assert t[-1] < 1e-9


# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------

def test_crossings_of_clock(clock):
    t, columns = clock
    rises = edges.crossings(t, columns["v(in)"], 0.35)
    falls = edges.crossings(t, columns["v(in)"], 0.35, edge="fall")
    np.testing.assert_allclose(rises / PS, [5, 1005, 2005], atol=0.01)
    np.testing.assert_allclose(falls / PS, [255, 1255], atol=0.01)


def test_rc_output_lags_input(clock):
    # a 10 ps ramp into tau = 5 ps crosses mid-rail at 9.207 ps, a 4.207 ps lag
    t, columns = clock
    lag = (edges.crossings(t, columns["v(out)"], 0.35)
           - edges.crossings(t, columns["v(in)"], 0.35))
    np.testing.assert_allclose(lag / PS, 4.207, atol=0.03)


def test_crossings_interpolate():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    np.testing.assert_allclose(edges.crossings(t, v, 0.25), [0.25, 2.25])
    np.testing.assert_allclose(edges.crossings(t, v, 0.25, "fall"), [1.75])


def test_sample_on_level_counts_once():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.5, 1.0, 0.5, 0.0]
    np.testing.assert_allclose(edges.crossings(t, v, 0.5), [1.0])
    np.testing.assert_allclose(edges.crossings(t, v, 0.5, "fall"), [3.0])


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_bad_edge(edge):
    with pytest.raises(ValueError):
        edges.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, math.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_crossings_garbled(t, v):
    with pytest.raises(ValueError):
        edges.crossings(t, v, 0.5)


def test_periods():
    np.testing.assert_allclose(edges.periods([1.0, 3.0, 6.0]), [2.0, 3.0])


@pytest.mark.parametrize("times", [[], [1.0], [1.0, 1.0], [2.0, 1.0]])
def test_periods_bad(times):
    with pytest.raises(ValueError):
        edges.periods(times)


def test_frequency():
    assert edges.frequency([0.0, 0.8e-9, 2e-9]) == pytest.approx(1e9)
    assert edges.frequency([0.0, 125e-12, 250e-12, 375e-12]) == pytest.approx(8e9)


@pytest.mark.parametrize("times", [[], [1.0], [2.0, 1.0]])
def test_frequency_bad(times):
    with pytest.raises(ValueError):
        edges.frequency(times)


# ----------------------------------------------------------------------------
# counts
# ----------------------------------------------------------------------------

def test_count_between():
    fast = np.arange(10.0)
    result = counts.count_between(fast, [0.0, 3.0, 7.0, 10.0])
    np.testing.assert_array_equal(result, [3, 4, 3])
    assert result.dtype.kind == "i"


def test_count_between_edge_on_marker_goes_later():
    result = counts.count_between([1.0, 2.0, 3.0], [0.5, 2.0, 3.5])
    np.testing.assert_array_equal(result, [1, 2])


def test_count_between_no_fast_edges():
    np.testing.assert_array_equal(counts.count_between([], [0.0, 1.0, 2.0]), [0, 0])


@pytest.mark.parametrize("fast, markers", [
    ([1.0, 2.0], [0.0]),
    ([2.0, 1.0], [0.0, 3.0]),
    ([1.0, 2.0], [3.0, 0.0]),
    ([1.0, math.nan], [0.0, 3.0]),
])
def test_count_between_bad(fast, markers):
    with pytest.raises(ValueError):
        counts.count_between(fast, markers)


def test_misses():
    assert counts.misses([3, 4, 3, 4], [3, 4, 3, 4]) == 0
    assert counts.misses([3, 4, 4, 4], [3, 4, 3, 4]) == 1
    assert counts.misses([4, 3, 4, 3], [3, 4, 3, 4]) == 4


@pytest.mark.parametrize("found, expected", [([3, 4], [3, 4, 3]), ([], [])])
def test_misses_bad(found, expected):
    with pytest.raises(ValueError):
        counts.misses(found, expected)


# select line high on [1, 2) and [3, 4), sampled halfway through each unit
SELECT_T = np.arange(0.0, 5.0, 0.25)
SELECT = np.where(np.floor(SELECT_T) % 2 == 1, 0.7, 0.0)


def test_alternating_moduli():
    asked = counts.alternating_moduli(SELECT_T, SELECT, [0.5, 1.5, 2.5, 3.5], 0.35, (3, 4))
    np.testing.assert_array_equal(asked, [3, 4, 3, 4])
    asked = counts.alternating_moduli(SELECT_T, SELECT, [1.5, 2.5, 3.5], 0.35, (3, 4))
    np.testing.assert_array_equal(asked, [4, 3, 4])


def test_alternating_moduli_interpolates():
    # 0.35 V is reached a quarter of the way up the first ramp
    t, select = [0.0, 1.0, 2.0, 3.0], [0.0, 1.4, 0.0, 1.4]
    asked = counts.alternating_moduli(t, select, [0.2, 0.3, 1.8], 0.35, (3, 4))
    np.testing.assert_array_equal(asked, [3, 4, 3])


def test_alternating_moduli_stuck_select():
    with pytest.raises(ValueError):
        counts.alternating_moduli(SELECT_T, SELECT, [0.5, 1.5, 1.75, 2.5], 0.35, (3, 4))
    with pytest.raises(ValueError):
        counts.alternating_moduli(SELECT_T, np.zeros(SELECT_T.size), [0.5, 1.5], 0.35, (3, 4))


@pytest.mark.parametrize("times", [[0.5], [0.5, 5.5], [-0.5, 1.5], [1.5, 0.5], [0.5, math.nan]])
def test_alternating_moduli_bad_times(times):
    with pytest.raises(ValueError):
        counts.alternating_moduli(SELECT_T, SELECT, times, 0.35, (3, 4))


def test_alternating_moduli_bad_select():
    with pytest.raises(ValueError):
        counts.alternating_moduli(SELECT_T, SELECT[:-1], [0.5, 1.5], 0.35, (3, 4))
    garbled = SELECT.copy()
    garbled[3] = math.nan
    with pytest.raises(ValueError):
        counts.alternating_moduli(SELECT_T, garbled, [0.5, 1.5], 0.35, (3, 4))


# ----------------------------------------------------------------------------
# duty
# ----------------------------------------------------------------------------

def test_duty_of_clock(clock):
    t, columns = clock
    assert duty.duty_cycle(t, columns["v(in)"], 0.35) == pytest.approx(0.25, abs=1e-6)
    assert duty.duty_cycle(t, columns["v(out)"], 0.35) == pytest.approx(0.25, abs=1e-4)


def test_duty_ignores_partial_cycles():
    # 30 % square wave sampled from the middle of a high phase
    t = np.linspace(0.15, 5.05, 4901)
    v = np.where((t % 1.0) < 0.3, 1.0, 0.0)
    assert duty.duty_cycle(t, v, 0.5) == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("v", [np.zeros(50), np.where(np.arange(50) < 25, 0.0, 1.0)])
def test_duty_needs_a_whole_cycle(v):
    with pytest.raises(ValueError):
        duty.duty_cycle(np.arange(50.0), v, 0.5)


# ----------------------------------------------------------------------------
# phase
# ----------------------------------------------------------------------------

REF = 3.2e-9 * np.arange(8)


@pytest.mark.parametrize("offset", [3 * PS, -2 * PS, 1.2e-9, -1.5e-9])
def test_phase_error_sign(offset):
    np.testing.assert_allclose(phase.phase_error(REF, REF + offset), offset, rtol=1e-9)


def test_phase_error_ignores_fb_outside_span():
    fb = np.concatenate([[REF[0] - 3.2e-9], REF + 4 * PS, [REF[-1] + 3.2e-9]])
    np.testing.assert_allclose(phase.phase_error(REF, fb), 4 * PS, rtol=1e-9)


def test_phase_error_missing_fb_edge():
    with pytest.raises(ValueError):
        phase.phase_error(REF, np.delete(REF + 4 * PS, 3))


def test_phase_error_doubled_fb_edge():
    fb = np.sort(np.append(REF + 4 * PS, REF[3] + 1.0e-9))
    with pytest.raises(ValueError):
        phase.phase_error(REF, fb)


@pytest.mark.parametrize("offset", [1.6e-9, -1.7e-9])
def test_phase_error_beyond_half_period(offset):
    with pytest.raises(ValueError):
        phase.phase_error(REF, REF[1:-1] + offset)


@pytest.mark.parametrize("ref, fb", [([0.0], [0.0]), ([0.0, 1.0], []), ([1.0, 0.0], [0.0, 1.0])])
def test_phase_error_bad(ref, fb):
    with pytest.raises(ValueError):
        phase.phase_error(ref, fb)


# ----------------------------------------------------------------------------
# linearity
# ----------------------------------------------------------------------------

def test_inl_dnl():
    inl, dnl = linearity.inl_dnl([0.0, 10.0, 21.0, 30.0, 40.0])
    np.testing.assert_allclose(inl, [0.0, 0.0, 0.1, 0.0, 0.0], atol=1e-12)
    np.testing.assert_allclose(dnl, [0.0, 0.1, -0.1, 0.0], atol=1e-12)


def test_inl_dnl_endpoint_fit_ignores_offset():
    inl, dnl = linearity.inl_dnl([7.0, 9.0, 13.0])
    np.testing.assert_allclose(inl, [0.0, -1 / 3, 0.0], atol=1e-12)
    np.testing.assert_allclose(dnl, [-1 / 3, 1 / 3], atol=1e-12)


@pytest.mark.parametrize("delays", [[0.0, 1.0], [0.0, math.nan, 2.0], [0.0, math.inf, 2.0],
                                    [1.0, 2.0, 1.0]])
def test_inl_dnl_bad(delays):
    with pytest.raises(ValueError):
        linearity.inl_dnl(delays)


def test_span():
    assert linearity.span([5.0, 7.0, 12.0]) == 7.0
    assert linearity.span([12.0, 7.0, 5.0]) == -7.0


@pytest.mark.parametrize("delays", [[], [1.0], [1.0, math.nan]])
def test_span_bad(delays):
    with pytest.raises(ValueError):
        linearity.span(delays)


def test_lsb():
    assert linearity.lsb([5.0, 7.0, 12.0]) == 3.5
    assert linearity.lsb([12.0, 7.0, 5.0]) == -3.5
    assert linearity.lsb(np.arange(128) * 1.5e-12) == pytest.approx(1.5e-12)


@pytest.mark.parametrize("delays", [[], [1.0], [1.0, math.nan]])
def test_lsb_bad(delays):
    with pytest.raises(ValueError):
        linearity.lsb(delays)


@pytest.mark.parametrize("inl, dnl, expected", [
    ([0.0, 0.4, -0.6, 0.0], [0.4, -1.0, 0.6], (0.6, 1.0, -1.0)),
    ([0.0, -0.6, 0.4, 0.0], [-0.6, 1.0, -0.4], (0.6, 1.0, -0.6)),
    ([0.0, 0.2, 0.1, 0.0], [0.2, -0.1, -0.1], (0.2, 0.2, -0.1)),
    ([0.0, -0.1, -0.2, 0.0], [-0.1, -0.1, 0.2], (0.2, 0.2, -0.1)),
])
def test_extremes(inl, dnl, expected):
    assert linearity.extremes(inl, dnl) == pytest.approx(expected)


def test_extremes_of_sweep():
    inl, dnl = linearity.inl_dnl([0.0, 10.0, 21.0, 30.0, 40.0])
    assert linearity.extremes(inl, dnl) == pytest.approx((0.1, 0.1, -0.1))


@pytest.mark.parametrize("inl, dnl", [([], [0.0]), ([0.0], []), ([0.0, math.nan], [0.0])])
def test_extremes_bad(inl, dnl):
    with pytest.raises(ValueError):
        linearity.extremes(inl, dnl)


# ----------------------------------------------------------------------------
# supply
# ----------------------------------------------------------------------------

def test_mean_between_samples():
    t = np.arange(0.0, 5.0)
    y = np.array([10.0, 0.0, 2.0, 4.0, 10.0])
    assert supply.mean_between(t, y, 1.0, 3.0) == pytest.approx(2.0)


def test_mean_between_interpolates_ends():
    # y = t from 0.5 to 2.5 has a mean of 1.5 whatever the sample grid
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert supply.mean_between(t, t, 0.5, 2.5) == pytest.approx(1.5)
    assert supply.mean_between(t, -t, 0.25, 0.75) == pytest.approx(-0.5)


def test_mean_between_of_clock(clock):
    # 0.7 V for 250 ps of every 1 ns, rounded by the 10 ps edges
    t, columns = clock
    mean = supply.mean_between(t, columns["v(in)"], 5e-12, 2005e-12)
    assert mean == pytest.approx(0.7 * 0.25, rel=1e-3)


@pytest.mark.parametrize("start, end", [(2.0, 2.0), (3.0, 1.0), (-1.0, 2.0), (1.0, 4.5), (math.nan, 2.0)])
def test_mean_between_bad_window(start, end):
    with pytest.raises(ValueError):
        supply.mean_between(np.arange(0.0, 5.0), np.ones(5), start, end)


@pytest.mark.parametrize("t, y", [([0.0, 1.0, 2.0], [1.0, 1.0]), ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
                                  ([0.0, 1.0, 2.0], [1.0, math.inf, 1.0]), ([], [])])
def test_mean_between_bad_waveform(t, y):
    with pytest.raises(ValueError):
        supply.mean_between(t, y, 0.5, 1.5)


# ----------------------------------------------------------------------------
# worst
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.5], -0.5),
    ([-0.5, 0.2], -0.5),
    ([0.7, -0.5], 0.7),
    ([-0.5, 0.7], 0.7),
])
def test_worst_by_magnitude(values, expected):
    assert measure.worst(values) == expected


def test_worst_with_key():
    assert measure.worst([-5.0, 1.0], key=lambda value: value) == 1.0
    assert measure.worst([1.0, -5.0], key=lambda value: -value) == -5.0


def test_worst_of_array():
    assert measure.worst(np.array([1.0, -3.0, 2.0])) == -3.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], np.array([])])
def test_worst_bad(values):
    with pytest.raises(ValueError):
        measure.worst(values)
