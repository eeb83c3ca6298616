# ----------------------------------------------------------------------------
# test_loop_settle.py   Known-answer cases for the settling run's measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_settle  # noqa: E402

CASES = ROOT / "tests/cases"
PS = 1e-12
T_REF = 3.2e-9
VDD = 0.7


# ----------------------------------------------------------------------------
# Tuning law
# ----------------------------------------------------------------------------

def cubic(v, centre=0.32):
    x = v - centre
    return 8.0e9 + 2.4e9 * x - 3.0e9 * x ** 2 + 5.0e9 * x ** 3


def test_fit_recovers_a_cubic_through_four_points():
    points = [(v, cubic(v)) for v in (0.30, 0.32, 0.35, 0.40)]
    f0, f1, f2, f3 = loop_settle.fit_tuning(points, 0.32)
    assert f0 == pytest.approx(8.0e9, rel=1e-12)
    assert f1 == pytest.approx(2.4e9, rel=1e-9)
    assert f2 == pytest.approx(-3.0e9, rel=1e-8)
    assert f3 == pytest.approx(5.0e9, rel=1e-7)


def test_fit_order_of_points_does_not_matter():
    points = [(v, cubic(v)) for v in (0.40, 0.30, 0.35, 0.32)]
    forward = loop_settle.fit_tuning(points, 0.32)
    backward = loop_settle.fit_tuning(points[::-1], 0.32)
    np.testing.assert_allclose(forward, backward, rtol=1e-12)


def test_fit_with_three_points_is_a_quadratic():
    points = [(0.30, 7.946e9), (0.35, 8.081e9), (0.40, 8.194e9)]
    coefficients = loop_settle.fit_tuning(points, 0.35)
    assert coefficients[3] == 0.0
    for v, f in points:
        assert loop_settle.tuning_frequency(coefficients, 0.35, v) == pytest.approx(f, rel=1e-12)
    # local slope at vmid from the two secants, 2.70 and 2.26 GHz/V
    assert coefficients[1] == pytest.approx(2.48e9, rel=1e-3)


def test_fit_slope_sign_follows_the_points():
    coefficients = loop_settle.fit_tuning([(0.30, 7.0e9), (0.35, 7.1e9), (0.40, 7.2e9)], 0.35)
    assert coefficients[1] == pytest.approx(2.0e9, rel=1e-9)
    assert coefficients[0] == pytest.approx(7.1e9, rel=1e-12)


@pytest.mark.parametrize("points", [
    [(0.30, 7.9e9), (0.35, 8.0e9)],
    [(0.30, 7.9e9), (0.30, 8.0e9), (0.40, 8.1e9)],
    [(0.30, 7.9e9), (0.35, float("nan")), (0.40, 8.1e9)],
    [(0.30, 8.1e9), (0.35, 8.0e9), (0.40, 7.9e9)],
    [(0.30, 7.9e9), (0.35, 8.2e9), (0.40, 8.1e9)],
    [(0.30, -1.0), (0.35, 8.0e9), (0.40, 8.1e9)],
])
def test_fit_refuses_garbled_points(points):
    with pytest.raises(ValueError):
        loop_settle.fit_tuning(points, 0.35)


def test_fit_refuses_a_law_that_turns_over_between_points():
    # rises at every point but falls between the middle two
    points = [(0.30, 7.0e9), (0.31, 7.5e9), (0.39, 7.6e9), (0.40, 8.5e9)]
    with pytest.raises(ValueError, match="turns over"):
        loop_settle.fit_tuning(points, 0.35)


def test_tuning_voltages_are_the_bench_points():
    np.testing.assert_allclose(loop_settle.tuning_voltages(0.7), [0.3, 0.35, 0.4], rtol=1e-12)
    np.testing.assert_allclose(loop_settle.tuning_voltages(0.665), [0.285, 0.3325, 0.38], rtol=1e-12)


# ----------------------------------------------------------------------------
# Wrapper ports
# ----------------------------------------------------------------------------

def test_wrapper_ports_in_order_with_buses_msb_first():
    inputs, outputs = loop_settle.wrapper_ports((CASES / "loop_ctrl_ports.sv").read_text())
    assert inputs == [("ref_clk", None), ("div_clk", None), ("rst_n", None), ("early", None)]
    assert outputs == [("p", 3), ("p", 2), ("p", 1), ("p", 0), ("code", 1), ("code", 0),
                       ("locked", None), ("slow_hold", None)]
    names = [loop_settle.net_name(*port) for port in outputs]
    assert names == ["p3", "p2", "p1", "p0", "c1", "c0", "locked", "slow_hold"]
    assert loop_settle.net_name("vwin_low", None) == "low"


def test_wrapper_ports_of_the_project_wrapper():
    inputs, outputs = loop_settle.wrapper_ports((ROOT / "benches/loop_ctrl.sv").read_text())
    names = [loop_settle.net_name(*port) for port in inputs]
    assert names[:3] == ["ref_logic", "div_clk", "rst_n"]
    names = [loop_settle.net_name(*port) for port in outputs]
    assert names[:12] == ["band5", "band4", "band3", "band2", "band1", "band0",
                          "p3", "p2", "p1", "p0", "s1", "s0"]
    assert "c6" in names and "t0" in names and "hold1" in names


@pytest.mark.parametrize("text", [
    "",
    "module other (input logic a, output logic b);",
    "module loop_ctrl (\n    input  logic a,\n    inout  logic b\n);",
    "module loop_ctrl (\n    input  logic [0:3] a,\n    output logic b\n);",
    "module loop_ctrl (\n    input  logic a\n);",
])
def test_wrapper_ports_refuse_garbled_headers(text):
    with pytest.raises(ValueError):
        loop_settle.wrapper_ports(text)


# ----------------------------------------------------------------------------
# Divided edges and counts
# ----------------------------------------------------------------------------

def ramp(t, rate, start=0.3):
    return start + rate * t


def test_whole_cycles_are_interpolated_crossings():
    t = np.linspace(0, 10e-9, 1001)
    psi = ramp(t, 3.125e8)
    crossings = loop_settle.whole_cycles(t, psi)
    expected = (np.arange(1, 4) - 0.3) / 3.125e8
    np.testing.assert_allclose(crossings, expected, rtol=1e-12)


def test_whole_cycles_hold_still_while_psi_is_still():
    t = np.linspace(0, 10e-9, 1001)
    psi = np.where(t < 2e-9, 0.3, 0.3 + 3.125e8 * (t - 2e-9))
    crossings = loop_settle.whole_cycles(t, psi)
    assert crossings[0] == pytest.approx(2e-9 + 0.7 / 3.125e8, rel=1e-9)


@pytest.mark.parametrize("psi", [
    np.array([0.3, 0.8, 1.2, 1.1, 2.4]),
    np.array([0.3, 0.8, 1.2, np.nan, 2.4]),
    np.array([0.3, 0.4, 0.5, 0.6, 0.7]),
    np.array([0.3, 0.8, 1.2]),
])
def test_whole_cycles_refuse_garbled_phase(psi):
    with pytest.raises(ValueError):
        loop_settle.whole_cycles(np.arange(5) * 1e-9, psi)


def test_divided_counts_and_their_stray():
    t = np.linspace(0, 20e-9, 2001)
    theta = 8.0e9 * t
    edges = np.cumsum([1e-9] + [n / 8.0e9 for n in (26, 25, 26, 25, 26)])
    counted, stray = loop_settle.divided_counts(t, theta, edges)
    assert counted.tolist() == [26, 25, 26, 25, 26]
    assert stray < 1e-9


@pytest.mark.parametrize("where", [0, 3])
def test_divided_counts_report_the_largest_stray_wherever_it_is(where):
    t = np.linspace(0, 20e-9, 2001)
    theta = 8.0e9 * t
    counts = np.array([26.0, 25.0, 26.0, 25.0, 26.0])
    counts[where] += 0.3
    counts[4 - where] -= 0.1
    edges = np.cumsum(np.concatenate([[1e-9], counts / 8.0e9]))
    counted, stray = loop_settle.divided_counts(t, theta, edges)
    assert stray == pytest.approx(0.3, rel=1e-6)
    assert counted[where] == round(counts[where])


def test_divided_counts_refuse_an_edge_outside_the_waveform():
    t = np.linspace(0, 5e-9, 101)
    with pytest.raises(ValueError):
        loop_settle.divided_counts(t, 8e9 * t, [1e-9, 6e-9])


def test_launching_finds_the_divided_edge_behind_each_fb_edge():
    divided = np.array([1.0, 4.2, 7.4, 10.6]) * 1e-9
    fb = divided[1:] + np.array([20, 200, 90]) * PS
    assert loop_settle.launching(divided, fb).tolist() == [1, 2, 3]
    with pytest.raises(ValueError):
        loop_settle.launching(divided, [0.5e-9])
    with pytest.raises(ValueError):
        loop_settle.launching(divided, [4.2e-9 + 0.7e-9])


# ----------------------------------------------------------------------------
# Codes and the per-cycle table
# ----------------------------------------------------------------------------

def bit_lines(t, codes, changes):
    lines = []
    for bit in range(7):
        level = np.zeros_like(t)
        for code, start in zip(codes, changes):
            level[t >= start] = VDD * ((code >> bit) & 1)
        lines.append(level)
    return lines


def test_codes_at_decode_bit_zero_first():
    t = np.linspace(0, 10e-9, 10001)
    lines = bit_lines(t, [0, 77, 1, 127], [0, 2e-9, 5e-9, 8e-9])
    codes = loop_settle.codes_at(t, lines, [1e-9, 3e-9, 6e-9, 9e-9], VDD)
    assert codes.tolist() == [0, 77, 1, 127]


def test_codes_at_refuse_a_mid_rail_bit():
    t = np.linspace(0, 10e-9, 11)
    lines = bit_lines(t, [5], [0])
    lines[2] = np.full_like(t, VDD / 2)
    with pytest.raises(ValueError, match="mid-rail"):
        loop_settle.codes_at(t, lines, [3e-9], VDD)


def test_codes_at_refuse_a_time_outside_the_waveform():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        loop_settle.codes_at(t, bit_lines(t, [5], [0]), [11e-9], VDD)


def test_cycle_table_pairs_each_reference_edge_with_its_cycle():
    divided = 1e-9 + T_REF * np.arange(6)
    counted = [26, 25, 26, 25, 26]
    codes = [10, 20, 30, 40, 50, 60]
    ref = divided[2:] + 150 * PS
    error = np.array([-8, 3, 0, 5]) * PS
    count, code = loop_settle.cycle_table(ref, error, divided, counted, codes)
    assert count.tolist() == [25, 26, 25, 26]
    assert code.tolist() == [30, 40, 50, 60]


def test_cycle_table_marks_the_first_edge_without_a_whole_cycle():
    divided = 1e-9 + T_REF * np.arange(3)
    count, code = loop_settle.cycle_table([1.1e-9, 4.3e-9], [0.0, 0.0], divided, [26, 25], [1, 2, 3])
    assert count.tolist() == [-1, 26]
    assert code.tolist() == [1, 2]


def test_cycle_table_refuses_an_fb_edge_before_every_divided_edge():
    divided = 1e-9 + T_REF * np.arange(3)
    with pytest.raises(ValueError):
        loop_settle.cycle_table([0.5e-9], [0.0], divided, [26, 25], [1, 2, 3])


# ----------------------------------------------------------------------------
# Ring start
# ----------------------------------------------------------------------------

def test_cycle_means_of_a_ripple_are_its_mean():
    t = np.linspace(0, 2e-9, 20001)
    v = 0.06 + 0.02 * np.sin(2 * np.pi * 8e9 * t) + 1e6 * t * 1e-3
    marks = np.arange(1, 12) * 125e-12
    middles, means = loop_settle.cycle_means(t, v, marks)
    np.testing.assert_allclose(middles, marks[:-1] + 62.5e-12, rtol=1e-12)
    np.testing.assert_allclose(means, 0.06 + 1e3 * middles, atol=1e-6)


def test_cycle_means_refuse_a_mark_outside_the_waveform():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        loop_settle.cycle_means(t, np.zeros_like(t), [0.5e-9, 1.5e-9])


def test_start_phase_places_the_first_edge():
    # 1.51 ns after en at 8 GHz and a count of 20 is 0.604 of a divided cycle
    phase = loop_settle.start_phase(2.52e-9, 1e-9, 8e9)
    assert phase == pytest.approx(1 - 0.604, rel=1e-9)
    # a first edge more than a whole cycle late wraps
    assert loop_settle.start_phase(2.52e-9 + 2.5e-9, 1e-9, 8e9) == pytest.approx(phase, rel=1e-9)


@pytest.mark.parametrize("first, frequency", [(0.9e-9, 8e9), (2.5e-9, 0.0), (float("nan"), 8e9)])
def test_start_phase_refuses_an_edge_before_en_or_no_frequency(first, frequency):
    with pytest.raises(ValueError):
        loop_settle.start_phase(first, 1e-9, frequency)


# ----------------------------------------------------------------------------
# Reference period from the probe
# ----------------------------------------------------------------------------

def test_reference_period_times_the_ring_at_the_reset_count():
    ring = 8.0e9
    counted = np.array([20, 20, 20, 20, 26, 25, 26])
    intervals = counted / ring
    intervals[0] += 30 * PS
    period = loop_settle.reference_period(intervals, counted, 25, 3, 5)
    assert period == pytest.approx(25.6 / ring, rel=1e-12)


@pytest.mark.parametrize("counted", [
    [20, 20, 26, 25, 26],
    [20, 20, 20, 20, 20],
    [26, 25, 26, 25, 26],
])
def test_reference_period_refuses_a_probe_without_both_phases(counted):
    counted = np.array(counted)
    with pytest.raises(ValueError):
        loop_settle.reference_period(counted / 8e9, counted, 25, 3, 5)
