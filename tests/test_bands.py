# ----------------------------------------------------------------------------
# test_bands.py   Known-answer cases for the VCO band table
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vco_post
from measure import bands
from measure.bands import Band

GHZ = 1e9
PS = 1e-12
LOW, HIGH = 6.25 * GHZ, 8.0 * GHZ

# run.log of the vco bench cut to one run of each kind, with ngspice's own lines
RUN_LOG = ROOT / "tests" / "cases" / "vco_run.log"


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


# ----------------------------------------------------------------------------
# Local K_vco
# ----------------------------------------------------------------------------

POINTS = [(0.15, 7.0 * GHZ), (0.30, 7.2 * GHZ), (0.40, 7.5 * GHZ), (0.55, 7.6 * GHZ)]


@pytest.mark.parametrize("points", [POINTS, POINTS[::-1]])
def test_local_kvco(points):
    assert bands.local_kvco(points, 0.35, 0.05) == pytest.approx(3.0 * GHZ)


def test_local_kvco_is_not_the_window_slope():
    window = bands.band_table([(0, v, f) for v, f in (POINTS[0], POINTS[-1])], 1)[0].kvco
    assert window == pytest.approx(1.5 * GHZ)
    assert bands.local_kvco(POINTS, 0.35, 0.05) == pytest.approx(2 * window)


@pytest.mark.parametrize("points, center, half", [
    (POINTS[:1] + POINTS[2:], 0.35, 0.05),
    (POINTS + [(0.30, 7.2 * GHZ)], 0.35, 0.05),
    ([(0.30, math.nan), (0.40, 7.5 * GHZ)], 0.35, 0.05),
    ([(0.30, 7.5 * GHZ), (0.40, 7.2 * GHZ)], 0.35, 0.05),
    (POINTS, 0.35, 0.0),
    (POINTS, math.nan, 0.05),
])
def test_local_kvco_bad_points(points, center, half):
    with pytest.raises(ValueError):
        bands.local_kvco(points, center, half)


# ----------------------------------------------------------------------------
# Segment timing
# ----------------------------------------------------------------------------

def ring(rises, stop, step=0.5 * PS, delay=0.0):
    """Sine through 0.35 V rising at the given times, phase linear between them."""
    t = np.arange(0.0, stop, step)
    cycles = np.interp(t - delay, rises, np.arange(len(rises)), left=np.nan, right=np.nan)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * np.nan_to_num(cycles, nan=-0.25))
    return t, v


# rising edges 100 ps apart up to 1 ns, then 80 ps apart
STEPPED = np.concatenate((np.arange(0.05, 1.0, 0.1), np.arange(1.01, 2.0, 0.08))) * 1e-9


def test_segment_timing_both_segments():
    t, v = ring(STEPPED, 2.0e-9)
    first = bands.segment_timing(t, v, 0.35, 0.0, 1.0e-9, 4, 3)
    second = bands.segment_timing(t, v, 0.35, 1.0e-9, 2.0e-9, 2, 4)
    assert first.frequency == pytest.approx(10 * GHZ, rel=1e-4)
    assert (first.first, first.last) == pytest.approx((0.25e-9, 0.55e-9), abs=0.01 * PS)
    assert second.frequency == pytest.approx(12.5 * GHZ, rel=1e-4)
    assert (second.first, second.last) == pytest.approx((1.09e-9, 1.41e-9), abs=0.01 * PS)


def test_segment_timing_rise_to_rise_or_fall_to_fall():
    # unequal periods (100, 120, 140, 160, 170 ps) and unequal high times, so
    # a wrong skip or a rise paired with a fall would give another answer
    rises = np.array([10, 110, 230, 370, 530, 700]) * PS
    highs = np.array([30, 60, 20, 50, 40, 10]) * PS
    t = np.arange(0.0, 800 * PS, 0.25 * PS)
    high = np.zeros_like(t, dtype=bool)
    for rise, width in zip(rises, highs):
        high |= (t >= rise) & (t < rise + width)
    v = np.where(high, 0.7, 0.0)

    # crossings: 10 r, 40 f, 110 r, 170 f, 230 r, 250 f, 370 r, 420 f, ...
    timing = bands.segment_timing(t, v, 0.35, 0.0, 790 * PS, 2, 2)
    assert 1 / timing.frequency == pytest.approx(130 * PS, rel=1e-3)
    assert timing.first == pytest.approx(110 * PS, abs=0.5 * PS)
    timing = bands.segment_timing(t, v, 0.35, 0.0, 790 * PS, 3, 2)
    assert 1 / timing.frequency == pytest.approx(125 * PS, rel=1e-3)
    assert timing.first == pytest.approx(170 * PS, abs=0.5 * PS)
    timing = bands.segment_timing(t, v, 0.35, 200 * PS, 790 * PS, 0, 2)
    assert 1 / timing.frequency == pytest.approx(150 * PS, rel=1e-3)


@pytest.mark.parametrize("start, end, skip, periods", [
    (0.0, 1.0e-9, 12, 4),
    (1.0e-9, 0.9e-9, 0, 1),
    (0.0, 2.5e-9, 0, 1),
    (0.0, 1.0e-9, -1, 2),
    (0.0, 1.0e-9, 0, 0),
    (math.nan, 1.0e-9, 0, 1),
])
def test_segment_timing_bad_window(start, end, skip, periods):
    t, v = ring(STEPPED, 2.0e-9)
    with pytest.raises(ValueError):
        bands.segment_timing(t, v, 0.35, start, end, skip, periods)


def test_segment_timing_garbled_wave():
    t, v = ring(STEPPED, 2.0e-9)
    v[500] = math.nan
    with pytest.raises(ValueError):
        bands.segment_timing(t, v, 0.35, 0.0, 1.0e-9, 4, 3)
    with pytest.raises(ValueError):
        bands.segment_timing(t[::-1], v, 0.35, 0.0, 1.0e-9, 4, 3)


def test_steps_per_period():
    t = np.arange(0.0, 500 * PS, 1 * PS)
    timing = bands.Timing(10 * GHZ, 10 * PS, 210 * PS)
    assert bands.steps_per_period(t, timing, 2) == pytest.approx(100)


# ----------------------------------------------------------------------------
# vco bench post script
# ----------------------------------------------------------------------------

def copy_log(tmp_path, edit=None):
    text = RUN_LOG.read_text()
    if edit:
        text = edit(text)
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_read_log(tmp_path):
    supply, runs = vco_post.read_log(copy_log(tmp_path))
    assert supply == 0.7
    assert [(run.number, run.band, run.kind) for run in runs] == [(0, 16, "far"), (1, 17, "near"), (2, 17, "refine")]
    assert runs[1].stop == pytest.approx(3.52e-9)
    assert [segment.vctrl for segment in runs[1].segments] == [0.15, 0.3, 0.4, 0.55]
    assert runs[1].segments[2].start == pytest.approx(1.88e-9)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("vco_done\n", ""),
    lambda text: text.replace("vco_supply 0.7\n", ""),
    lambda text: text.replace("vco_segment 1 0.4 1.88E-09 2.72E-09", "vco_segment 1 0.4 1.88E-09"),
    lambda text: text.replace("vco_segment 1 0.3 1.02E-09 1.86E-09", "vco_segment 1 0.3 1.02E-09 x"),
    lambda text: text.replace("vco_segment 1 0.4 1.88E-09 2.72E-09\n", ""),
    lambda text: text.replace("vco_segment 1 0.4 1.88E-09 2.72E-09", "vco_segment 1 0.4 1.68E-09 2.72E-09"),
    lambda text: text.replace("vco_run 2 17 refine", "vco_run 2 17 coarse"),
    lambda text: text.replace("vco_run 2 17 refine", "vco_run 1 17 refine"),
    lambda text: text.replace("vco_segment 2 0.32 2E-11 1.2E-09", "vco_segment 3 0.32 2E-11 1.2E-09"),
    lambda text: text.replace("vco_segment 2 0.32 2E-11 1.2E-09", "vco_segment 2 0.32 -2E-11 1.2E-09"),
])
def test_read_log_garbled(tmp_path, edit):
    with pytest.raises(ValueError):
        vco_post.read_log(copy_log(tmp_path, edit))


def test_read_log_missing(tmp_path):
    with pytest.raises(ValueError):
        vco_post.read_log(tmp_path)


def write_wave(path, t, p0, clk):
    rows = np.column_stack((t, p0, clk, np.full_like(t, -4e-3), np.full_like(t, -1e-4)))
    header = " time v(p0) v(out_clk) i(vvco) i(vbuf)\n"
    path.write_text(header + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# far run: 8.0 GHz to 0.6 ns, then 8.5 GHz to 1.2 ns
FAR_RISES = np.concatenate((np.arange(0.02, 0.6, 0.125), 0.645 + np.arange(0, 0.56, 1 / 8.5))) * 1e-9
FAR_RUN = vco_post.Run(0, 16, "far", 1.2e-9, [vco_post.Segment(0.15, 0.02e-9, 0.6e-9),
                                              vco_post.Segment(0.55, 0.62e-9, 1.2e-9)])


def test_measure_run(tmp_path):
    t, p0 = ring(FAR_RISES, 1.2e-9 + 1 * PS)
    _, clk = ring(FAR_RISES, 1.2e-9 + 1 * PS, delay=25 * PS)
    write_wave(tmp_path / "vco_wave_0", t, p0, clk)
    points, _, columns = vco_post.measure_run(tmp_path, 0.7, FAR_RUN)
    assert [point.vctrl for point in points] == [0.15, 0.55]
    assert points[0].frequency == pytest.approx(8.0 * GHZ, rel=1e-4)
    assert points[1].frequency == pytest.approx(8.5 * GHZ, rel=1e-4)
    assert "i(vvco)" in columns


def test_measure_run_needs_every_period_at_out_clk(tmp_path):
    t, p0 = ring(FAR_RISES, 1.2e-9 + 1 * PS)
    _, clk = ring(FAR_RISES[::2], 1.2e-9 + 1 * PS, delay=25 * PS)
    write_wave(tmp_path / "vco_wave_0", t, p0, clk)
    with pytest.raises(ValueError):
        vco_post.measure_run(tmp_path, 0.7, FAR_RUN)


def test_measure_run_needs_50_steps_a_period(tmp_path):
    t, p0 = ring(FAR_RISES, 1.2e-9 + 1 * PS, step=3 * PS)
    _, clk = ring(FAR_RISES, 1.2e-9 + 1 * PS, step=3 * PS, delay=25 * PS)
    write_wave(tmp_path / "vco_wave_0", t, p0, clk)
    with pytest.raises(ValueError):
        vco_post.measure_run(tmp_path, 0.7, FAR_RUN)


@pytest.mark.parametrize("cut", [0.9e-9, None])
def test_measure_run_short_or_missing(tmp_path, cut):
    if cut:
        t, p0 = ring(FAR_RISES, cut)
        _, clk = ring(FAR_RISES, cut, delay=25 * PS)
        write_wave(tmp_path / "vco_wave_0", t, p0, clk)
    with pytest.raises(ValueError):
        vco_post.measure_run(tmp_path, 0.7, FAR_RUN)


# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------

def sweep_points(near_bands):
    """64 bands 2 % apart, 0.5 GHz wide at the window ends, local slope 2.5 GHz/V."""
    points = {}
    for band in range(64):
        center = 12.0 * GHZ * 0.98 ** band
        low, high = center - 0.25 * GHZ, center + 0.25 * GHZ
        if band in near_bands:
            points[band] = [(0.15, low), (0.30, center - 0.125 * GHZ),
                            (0.40, center + 0.125 * GHZ), (0.55, high)]
        else:
            points[band] = [(0.15, low), (0.55, high)]
    return points


def test_band_figures():
    reaching = [band for band in range(64)
                if 12.0 * 0.98 ** band + 0.25 >= 6.25 and 12.0 * 0.98 ** band - 0.25 <= 8.0]
    f_low, f_high, overlap, slopes = vco_post.band_figures(sweep_points(reaching), set(reaching), 0.7)
    assert f_low == pytest.approx((12.0 * 0.98 ** 63 - 0.25) * GHZ)
    assert f_high == pytest.approx(12.25 * GHZ)
    assert list(slopes) == reaching
    for band in reaching:
        window, local = slopes[band]
        assert window == pytest.approx(1.25 * GHZ)
        assert local == pytest.approx(2.5 * GHZ)
    # the narrowest overlap is between the two fastest reaching bands
    step = 12.0 * 0.98 ** reaching[0] * 0.02
    assert overlap == pytest.approx(100 * (0.5 - step) / 0.5, rel=1e-6)


def test_band_figures_needs_local_slope_of_every_reaching_band():
    reaching = [band for band in range(64)
                if 12.0 * 0.98 ** band + 0.25 >= 6.25 and 12.0 * 0.98 ** band - 0.25 <= 8.0]
    near = set(reaching[1:])
    with pytest.raises(ValueError):
        vco_post.band_figures(sweep_points(near), near, 0.7)
