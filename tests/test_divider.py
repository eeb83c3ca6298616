# ----------------------------------------------------------------------------
# test_divider.py   Known-answer cases for the divider bench
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider_post as post
import divider_search as search

CASES = ROOT / "tests" / "cases"
PS = 1e-12
F_REF = 312.5e6


class LinearRing:
    """Stand-in tuning law: f = top - step * band at every vctrl."""

    def __init__(self, top, step):
        self.top = top
        self.step = step
        self.vmid = 0.35
        self.f_ref = F_REF

    def frequency(self, band, vctrl):
        return self.top - self.step * band


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def test_search_trials_at_25_6():
    # target 8.0 GHz is band 40 exactly, whose count of 128 is not too fast
    ring = LinearRing(14e9, 0.15e9)
    assert search.visited_bands(ring, 25.6) == {32, 48, 40, 36, 38, 39}


def test_search_follows_both_sides_of_an_uncertain_count():
    # band 40 counts 128.5, which can read 128 or 129
    ring = LinearRing(14e9, 0.15e9)
    ratio = 8.0e9 * 128 / 128.5 / F_REF
    visited = search.visited_bands(ring, ratio)
    assert {44, 42, 41, 36, 38, 39} <= visited


def test_search_counts_band_0_when_no_bit_is_kept():
    ring = LinearRing(5.0e9, 0.01e9)
    assert search.visited_bands(ring, 20.0) == {32, 16, 8, 4, 2, 1, 0}
    assert search.fastest(ring, [20.0, 25.6]) == (5.0e9, 0, 20.0)


def test_search_stops_at_band_63():
    ring = LinearRing(30e9, 0.1e9)
    assert search.visited_bands(ring, 20.0) == {32, 48, 56, 60, 62, 63}


def test_fastest_is_the_first_trial_when_it_is_fast():
    ring = LinearRing(14e9, 0.15e9)
    frequency, band, ratio = search.fastest(ring)
    assert (frequency, band, ratio) == (pytest.approx(9.2e9), 32, 20.0)


def test_fastest_over_the_synthetic_corner():
    params = search.CornerParams.load(CASES / "corner_synthetic.json")
    frequency, band, ratio = search.fastest(params)
    visited = search.visited_bands(params, ratio)
    assert band in visited
    assert frequency == max(params.frequency(b, params.vmid) for b in visited)
    assert frequency > 8.0e9


def test_corner_file_is_found_by_supply_and_spreads():
    assert search.corner_file(0.665, 1.2, 1.2).name == "ss.json"
    assert search.corner_file(0.735, 0.8, 0.8).name == "ff.json"
    with pytest.raises(ValueError):
        search.corner_file(0.70, 1.2, 1.2)


# ----------------------------------------------------------------------------
# Words and steps
# ----------------------------------------------------------------------------

def sequencer_ratios():
    text = (ROOT / "benches" / "divider_seq.sv").read_text()
    table = dict(re.findall(r"^\s*(\d+|default): ratio_at = 5'd(\d+);", text, re.MULTILINE))
    return [int(table[str(index)]) for index in range(25)] + [int(table["default"])]


def test_sequencer_cycle_holds_every_step():
    cycle = sequencer_ratios()
    assert len(cycle) == 26
    assert post.missing_steps(cycle + cycle[:1]) == set()


def test_missing_step_is_reported():
    assert post.missing_steps([19, 20, 21]) == post.STEPS - {(19, 20), (20, 21)}
    assert (21, 19) in post.missing_steps([19, 21])


def test_asked_counts():
    assert list(post.asked_counts([6, 6, 7, 8, 8], [1, 2, 0, 1, 2])) == [19, 20, 21, 25, 26]
    with pytest.raises(ValueError):
        post.asked_counts([6, 7], [1])


def test_word_read_lsb_first():
    t = np.array([0.0, 1.0, 2.0])
    columns = {"v(s0)": np.array([0.0, 0.7, 0.7]), "v(s1)": np.array([0.7, 0.7, 0.0])}
    assert list(post.read_word(t, columns, ("s0", "s1"), np.array([0.0, 2.0]), 0.7)) == [2, 1]


def test_word_between_rails_fails():
    t = np.array([0.0, 1.0])
    columns = {"v(s0)": np.array([0.0, 0.7]), "v(s1)": np.array([0.0, 0.0])}
    with pytest.raises(ValueError):
        post.read_word(t, columns, ("s0", "s1"), np.array([0.5]), 0.7)
    with pytest.raises(ValueError):
        post.read_word(t, {"v(s0)": columns["v(s0)"]}, ("s0", "s1"), np.array([0.0]), 0.7)


# ----------------------------------------------------------------------------
# Retimer rooms
# ----------------------------------------------------------------------------

def test_rooms_of_each_transition():
    clock = np.array([0, 100, 200, 300]) * PS
    setup, hold = post.retimer_rooms(clock, np.array([120, 260]) * PS)
    assert setup / PS == pytest.approx([80, 40])
    assert hold / PS == pytest.approx([20, 60])
    setup, hold = post.retimer_rooms(clock, np.array([140, 230]) * PS)
    assert setup / PS == pytest.approx([60, 70])
    assert hold / PS == pytest.approx([40, 30])


def test_rooms_leave_out_transitions_outside_the_clock():
    clock = np.array([100, 200]) * PS
    setup, hold = post.retimer_rooms(clock, np.array([50, 130, 250]) * PS)
    assert setup / PS == pytest.approx([70])
    assert hold / PS == pytest.approx([30])
    with pytest.raises(ValueError):
        post.retimer_rooms(clock, np.array([50]) * PS)


# ----------------------------------------------------------------------------
# DTC edges
# ----------------------------------------------------------------------------

def test_edge_delays_and_a_missing_edge():
    launch = np.array([0, 1000, 2000, 3000]) * PS
    delays = post.edge_delays(launch, np.array([300, 1350, 3100]) * PS)
    assert delays[:2] / PS == pytest.approx([300, 350])
    assert np.isnan(delays[2])


TRIPLES = [127, 127, 127, 0, 0, 0, 127, 127, 127, 64, 64, 64]
DELAY = {127: 300 * PS, 0: 90 * PS, 64: 195 * PS}      # LSB 1.654 ps


def triple_delays(shift):
    delays = np.array([DELAY[code] for code in TRIPLES])
    delays[8] += shift      # the 127 edge that meets the change to 64
    return delays


def test_code_misses_quarter_lsb():
    missed, lsb, worst = post.code_misses(TRIPLES, triple_delays(0.3 * PS))
    assert missed == 0
    assert lsb / PS == pytest.approx(210 / 127)
    assert worst == pytest.approx(0.3 / (210 / 127))
    missed, _, worst = post.code_misses(TRIPLES, triple_delays(-0.5 * PS))
    assert missed == 1
    assert worst == pytest.approx(0.5 / (210 / 127))


def test_code_misses_counts_a_missing_edge():
    delays = triple_delays(0.0)
    delays[2] = np.nan
    assert post.code_misses(TRIPLES, delays)[0] == 1


def test_code_misses_needs_steady_edges_and_a_rising_delay():
    with pytest.raises(ValueError):
        post.code_misses([127, 127, 127, 0, 0, 64], np.full(6, 100 * PS))
    swapped = np.array([DELAY[127 - code if code in (0, 127) else code] for code in TRIPLES])
    with pytest.raises(ValueError):
        post.code_misses(TRIPLES, swapped)
    with pytest.raises(ValueError):
        post.code_misses(TRIPLES, triple_delays(0.0)[:-1])


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def test_windows_file():
    windows = post.read_windows(CASES / "divider_windows.txt")
    assert [name for name, *_ in windows] == ["6g25", "8g0", "fast"]
    assert windows[2][1:] == pytest.approx((1.952e-07, 2.70536e-07, 8.52967e09))


def test_garbled_windows_file_fails(tmp_path):
    with pytest.raises(ValueError):
        post.read_windows(CASES / "divider_windows_garbled.txt")
    with pytest.raises(ValueError):
        post.read_windows(tmp_path / "absent.txt")


def test_missing_run_fails(tmp_path):
    (tmp_path / "divider_windows.txt").write_text((CASES / "divider_windows.txt").read_text())
    with pytest.raises(ValueError):
        post.judge(tmp_path, 0.7, "tt")


def test_code_rooms_of_changing_edges():
    launch = np.array([0, 1000, 2000, 3000]) * PS
    delays = np.array([300, 300, 380]) * PS
    codes = [127, 127, 0]
    # bit 0 moves at 360 ps (after edge 0, no change there) and at 1370 ps
    lines = [np.array([360, 1370]) * PS, np.array([1340]) * PS] + [np.array([1400]) * PS] * 5
    rooms = post.code_rooms(launch, delays, codes, lines)
    assert rooms / PS == pytest.approx([1340 - 1300])
    early = [np.array([1250]) * PS] * 7
    assert post.code_rooms(launch, delays, codes, early) / PS == pytest.approx([-50])
    with pytest.raises(ValueError):
        post.code_rooms(launch, delays, codes, [np.array([]) for _ in range(7)])


class LsbOnly:
    """Stand-in corner with a DTC LSB alone."""

    def __init__(self, lsb):
        self.f_ref = F_REF
        self.lsb = lsb

    def dtc_lsb(self):
        return self.lsb


def test_code_top_is_a_tenth_over_one_period_at_20():
    # 1.1 * 160 ps / 2.1 ps = 83.8, up to 84 codes
    assert search.code_top(LsbOnly(2.1 * PS)) == 84
    # 1.1 * 160 ps / 2.3 ps = 76.5, up to 77, just over G0
    assert search.code_top(LsbOnly(2.3 * PS)) == 77


def test_code_top_keeps_g0_and_the_code_range():
    assert search.code_top(LsbOnly(4.0 * PS)) == search.G0_CODES
    assert search.code_top(LsbOnly(1.0 * PS)) == 127
