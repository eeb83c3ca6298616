# ----------------------------------------------------------------------------
# test_blocks_measure.py   Known-answer cases for the block measurements
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from measure import edges, impedance, pump, threshold, timing, wave  # noqa: E402

PS = 1e-12

# ngspice-45 wrdata output of a 0 to 0.7 V pulse (1 ns period, 10 ps edges)
# into 1 kOhm and 5 fF, from the measure package's own cases
CLOCK = ROOT / "tests" / "cases" / "clock_rc.txt"

# ngspice-45 AC run of circuits/lpf.sp alone at rfac = cfac = 1 and
# cwire = 0.15 fF, 1 V at out, admittance written with wr_singlescale and
# wr_vecnames from 1 kHz to 1 GHz at 10 points a decade. The wire load on
# the zero node sits across C1.
FILTER = ROOT / "tests" / "cases" / "lpf_admittance.txt"


def write(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# timing
# ----------------------------------------------------------------------------

def test_window_frequency_8ghz():
    rising = np.arange(0.0, 2e-9, 125 * PS)
    assert timing.window_frequency(rising, 0.1e-9, 1.5e-9, 8) == pytest.approx(8e9)


def test_window_frequency_half_rate():
    rising = np.arange(0.0, 4e-9, 250 * PS)
    assert timing.window_frequency(rising, 0.1e-9, 3.0e-9, 8) == pytest.approx(4e9)


def test_window_frequency_of_ngspice_clock():
    t, columns = wave.read_wrdata(CLOCK)
    rising = edges.crossings(t, columns["v(in)"], 0.35)
    assert timing.window_frequency(rising, 0.0, 2.2e-9, 2) == pytest.approx(1e9, rel=1e-6)


@pytest.mark.parametrize("start, end, periods", [
    (0.1e-9, 1.0e-9, 8),        # only 7 periods inside
    (1.0e-9, 1.0e-9, 1),        # empty window
    (1.0e-9, 0.5e-9, 1),        # reversed window
    (0.0, math.nan, 1),
    (0.0, 1e-9, 0),
])
def test_window_frequency_short_or_bad(start, end, periods):
    rising = np.arange(0.0, 2e-9, 125 * PS)
    with pytest.raises(ValueError):
        timing.window_frequency(rising, start, end, periods)


@pytest.mark.parametrize("rising", [[0.0, 2e-10, 1e-10, 3e-10], [0.0, math.nan, 2e-10]])
def test_window_frequency_garbled(rising):
    with pytest.raises(ValueError):
        timing.window_frequency(rising, 0.0, 1e-9, 1)


def test_delays_pair_each_start():
    delays = timing.delays([0.0, 1e-9, 2e-9], [0.1e-9, 1.3e-9, 2.2e-9])
    np.testing.assert_allclose(delays / PS, [100, 300, 200])


def test_delays_of_ngspice_rc():
    # a 10 ps ramp into tau = 5 ps lags by 4.207 ps at mid-rail
    t, columns = wave.read_wrdata(CLOCK)
    delays = timing.delays(edges.crossings(t, columns["v(in)"], 0.35),
                           edges.crossings(t, columns["v(out)"], 0.35))
    np.testing.assert_allclose(delays / PS, 4.207, atol=0.03)


def test_delays_swapped_edges_fail():
    # output edges given as starts: the last one has no input edge after it
    t, columns = wave.read_wrdata(CLOCK)
    with pytest.raises(ValueError):
        timing.delays(edges.crossings(t, columns["v(out)"], 0.35),
                      edges.crossings(t, columns["v(in)"], 0.35))


@pytest.mark.parametrize("starts, ends", [
    ([0.0, 1e-9, 2e-9], [0.1e-9, 2.2e-9]),     # an end edge missing
    ([0.0, 1e-9], [0.5e-9]),                   # no end after the last start
    ([], [1e-9]),
    ([0.0, 1e-9], [math.nan, 1.5e-9]),
])
def test_delays_missing_or_garbled(starts, ends):
    with pytest.raises(ValueError):
        timing.delays(starts, ends)


def test_launching_edge():
    clock = [0.0, 1e-9, 2e-9, 3e-9]
    assert timing.launching_edge(clock, 2.5e-9) == 2e-9
    assert timing.launching_edge(clock, 2e-9) == 2e-9
    assert timing.launching_edge(clock, 1.999e-9) == 1e-9


@pytest.mark.parametrize("clock, event", [([1e-9, 2e-9], 0.5e-9), ([1e-9, 2e-9], math.nan),
                                          ([2e-9, 1e-9], 3e-9)])
def test_launching_edge_bad(clock, event):
    with pytest.raises(ValueError):
        timing.launching_edge(clock, event)


# ----------------------------------------------------------------------------
# pump
# ----------------------------------------------------------------------------

def test_charge_of_constant_current():
    t = np.linspace(0.0, 4e-9, 401)
    assert pump.charge(t, np.full(t.size, 10e-6), 1e-9, 3e-9) == pytest.approx(20e-15)
    assert pump.charge(t, np.full(t.size, -10e-6), 1e-9, 3e-9) == pytest.approx(-20e-15)


def test_charge_of_pulse_between_samples():
    # 10 uA for 50 ps, window ends between samples
    t = np.array([0.0, 1e-10, 1e-10 + 1e-15, 1.5e-10, 1.5e-10 + 1e-15, 3e-10])
    current = np.array([0.0, 0.0, 10e-6, 10e-6, 0.0, 0.0])
    assert pump.charge(t, current, 0.0, 2.2e-10) == pytest.approx(0.5e-15, rel=1e-3)


@pytest.mark.parametrize("start, end", [(-1e-9, 1e-9), (1e-9, 5e-9), (2e-9, 1e-9)])
def test_charge_outside(start, end):
    t = np.linspace(0.0, 4e-9, 41)
    with pytest.raises(ValueError):
        pump.charge(t, np.zeros(t.size), start, end)


def pulse(t, rise, fall):
    return np.interp(t, [0, rise - 1e-12, rise + 1e-12, fall - 1e-12, fall + 1e-12, 1],
                     [0, 0, 1, 1, 0, 0])


def test_overlap_both_orders():
    t = np.linspace(0.0, 1e-9, 1001)
    up, dn = pulse(t, 100 * PS, 300 * PS), pulse(t, 250 * PS, 300 * PS)
    assert pump.overlap(t, up, dn, 0.5, 0.0, 1e-9) == pytest.approx(50 * PS, abs=0.01 * PS)
    assert pump.overlap(t, dn, up, 0.5, 0.0, 1e-9) == pytest.approx(50 * PS, abs=0.01 * PS)


def test_overlap_unequal_falls():
    t = np.linspace(0.0, 1e-9, 1001)
    up, dn = pulse(t, 100 * PS, 400 * PS), pulse(t, 200 * PS, 300 * PS)
    assert pump.overlap(t, up, dn, 0.5, 0.0, 1e-9) == pytest.approx(100 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("second", [
    lambda t: pulse(t, 500 * PS, 600 * PS),                            # no overlap
    lambda t: np.zeros(t.size),                                        # no pulse
    lambda t: pulse(t, 150 * PS, 200 * PS) + pulse(t, 250 * PS, 280 * PS),   # two pulses
    lambda t: np.full(t.size, math.nan),
])
def test_overlap_bad(second):
    t = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(ValueError):
        pump.overlap(t, pulse(t, 100 * PS, 300 * PS), second(t), 0.5, 0.0, 1e-9)


def test_zero_crossing():
    x = np.array([-6, -2, 2, 6]) * PS
    assert pump.zero_crossing(x, 2 * (x - 1.5 * PS)) == pytest.approx(1.5 * PS)
    assert pump.zero_crossing(x, -3 * (x + 0.5 * PS)) == pytest.approx(-0.5 * PS)
    assert pump.zero_crossing(x[::-1], (2 * (x - 1.5 * PS))[::-1]) == pytest.approx(1.5 * PS)


@pytest.mark.parametrize("x, y", [
    ([1.0, 1.0], [1.0, 2.0]),
    ([1.0, 2.0], [3.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0], [1.0]),
    ([1.0, math.nan], [1.0, 2.0]),
])
def test_zero_crossing_bad(x, y):
    with pytest.raises(ValueError):
        pump.zero_crossing(x, y)


def test_offset_extremes_both_orders():
    points = [(0.4 * PS, 2, 0.32), (-0.7 * PS, 2, 0.39), (0.9 * PS, 4, 0.32), (0.1 * PS, 4, 0.39)]
    for order in (points, points[::-1]):
        low, high = pump.offset_extremes(order)
        assert low == {"offset": pytest.approx(-0.7 * PS), "code": 2, "vctrl": pytest.approx(0.39)}
        assert high == {"offset": pytest.approx(0.9 * PS), "code": 4, "vctrl": pytest.approx(0.32)}


def test_offset_extremes_one_point():
    low, high = pump.offset_extremes([(-1.2 * PS, 6, 0.24)])
    assert low == high == {"offset": pytest.approx(-1.2 * PS), "code": 6, "vctrl": pytest.approx(0.24)}


@pytest.mark.parametrize("points", [
    [],
    [(0.1 * PS, 2)],
    [(0.1 * PS, 2, 0.3), (math.nan, 3, 0.3)],
    [(0.1 * PS, 2, math.inf)],
])
def test_offset_extremes_bad(points):
    with pytest.raises(ValueError):
        pump.offset_extremes(points)


# pump law: 10 uA at code 3, I(3) (4 + k)/7 over 16 codes, currents into vctrl
LAW_UP = 10e-6 * (4 + np.arange(16)) / 7


def test_law_table_passes():
    assert pump.law_errors(LAW_UP, -LAW_UP, 0.04) == []
    assert pump.law_errors(LAW_UP * 1.03, -LAW_UP * 1.03, 0.04) == []
    assert pump.law_errors(LAW_UP * 1.03, -LAW_UP * 1.03, 0.04, reference=10e-6) == []


@pytest.mark.parametrize("side, code, scale, note", [
    ("up", 12, 1.10, "up code 12 +10.0%"),
    ("up", 0, 0.90, "up code 0 -10.0%"),
    ("dn", 5, 0.90, "down code 5 -10.0%"),
    ("dn", 15, 1.10, "down code 15 +10.0%"),
])
def test_law_one_code_off(side, code, scale, note):
    up, dn = LAW_UP.copy(), -LAW_UP.copy()
    (up if side == "up" else dn)[code] *= scale
    assert pump.law_errors(up, dn, 0.04) == [note]


def test_law_tolerance_is_tight():
    up = LAW_UP.copy()
    up[9] *= 1.03
    assert pump.law_errors(up, -LAW_UP, 0.04) == []
    assert pump.law_errors(up, -LAW_UP, 0.02) == ["up code 9 +3.0%"]


def test_law_against_a_given_reference():
    # both sides doubled: every code misses a reference taken elsewhere
    misses = pump.law_errors(2 * LAW_UP, -2 * LAW_UP, 0.04, reference=10e-6)
    assert len(misses) == 32 and misses[0] == "up code 0 +100.0%"


def test_law_half_settled_table_fails():
    # the earlier tt corner file, read 0.27 ns after each code step
    up = np.array([5.94, 6.067, 6.392, 6.884, 7.537, 8.33, 9.259, 10.291]) * 1e-6
    dn = -np.array([10.124, 9.951, 9.676, 9.467, 9.396, 9.495, 9.771, 10.222]) * 1e-6
    misses = pump.law_errors(up, dn, 0.04)
    assert len(misses) == 14
    assert "down code 0 +116.7%" in misses and "up code 7 -19.9%" in misses


@pytest.mark.parametrize("up, dn", [
    (-LAW_UP, LAW_UP),                                  # up and down swapped
    (LAW_UP, LAW_UP),                                   # down with the sign of up
    (LAW_UP[:15], -LAW_UP),                             # a code missing
    (LAW_UP[:3], -LAW_UP[:3]),                          # no code 3
    (np.where(np.arange(16) == 4, math.nan, LAW_UP), -LAW_UP),
    (["10 uA"] * 16, -LAW_UP),
    ([], []),
])
def test_law_garbled(up, dn):
    with pytest.raises(ValueError):
        pump.law_errors(up, dn, 0.04)


@pytest.mark.parametrize("tolerance, reference", [(0.0, None), (1.5, None), (0.04, 0.0), (0.04, math.nan)])
def test_law_bad_settings(tolerance, reference):
    with pytest.raises(ValueError):
        pump.law_errors(LAW_UP, -LAW_UP, tolerance, reference)


# ----------------------------------------------------------------------------
# threshold
# ----------------------------------------------------------------------------

def test_trip_point_falling_and_rising():
    sweep = np.linspace(0.0, 0.7, 701)
    falling = np.clip(0.7 - 10 * (sweep - 0.15), 0, 0.7)     # mid-rail at 0.185
    rising = np.clip(10 * (sweep - 0.55), 0, 0.7)           # mid-rail at 0.585
    assert threshold.trip_point(sweep, falling, 0.35) == pytest.approx(0.185)
    assert threshold.trip_point(sweep, rising, 0.35) == pytest.approx(0.585)


@pytest.mark.parametrize("response", [
    lambda v: np.zeros(v.size),                              # never crosses
    lambda v: np.where(np.abs(v - 0.35) < 0.1, 0.7, 0.0),    # crosses twice
    lambda v: np.full(v.size, math.nan),
])
def test_trip_point_bad(response):
    sweep = np.linspace(0.0, 0.7, 71)
    with pytest.raises(ValueError):
        threshold.trip_point(sweep, response(sweep), 0.35)


def test_trip_point_unsorted_sweep():
    with pytest.raises(ValueError):
        threshold.trip_point([0.0, 0.2, 0.1], [0.0, 1.0, 0.0], 0.5)


def test_decision_threshold_any_order():
    skews = np.array([0.3, -2.0, 1.0, -0.1, 2.0, 0.1]) * PS
    early = [0, 1, 0, 1, 0, 0]
    assert threshold.decision_threshold(skews, early) == pytest.approx(0.0)
    assert threshold.decision_threshold(skews[::-1], early[::-1]) == pytest.approx(0.0)


def test_decision_threshold_negative():
    skews = np.array([-9.0, -8.5, -8.25, -8.0]) * PS
    assert threshold.decision_threshold(skews, [1, 1, 0, 0]) == pytest.approx(-8.375 * PS)


@pytest.mark.parametrize("early", [
    [0, 0, 1, 1],           # swapped sign: early only where fb lags
    [1, 0, 1, 0],           # inconsistent
    [1, 1, 1, 1],           # threshold outside the skews
    [0, 0, 0, 0],
    [1, 2, 0, 0],           # not a decision
    [1, 1, 0],              # one short
])
def test_decision_threshold_bad(early):
    with pytest.raises(ValueError):
        threshold.decision_threshold([-2 * PS, -1 * PS, 1 * PS, 2 * PS], early)


def test_fill_codes():
    table = threshold.fill_codes([0, 32, 63], [-8 * PS, 0.0, 8.68 * PS], 64)
    assert table.size == 64
    assert table[16] == pytest.approx(-4 * PS)
    assert table[32] == 0.0
    assert table[63] == pytest.approx(8.68 * PS)
    assert table[48] == pytest.approx(16 / 31 * 8.68 * PS)


@pytest.mark.parametrize("codes, values", [
    ([1, 32, 63], [0.0, 1.0, 2.0]),       # 0 missing
    ([0, 32, 62], [0.0, 1.0, 2.0]),       # 63 missing
    ([0, 40, 32, 63], [0, 1, 2, 3]),      # unsorted
    ([0, 31.5, 63], [0.0, 1.0, 2.0]),     # not a code
    ([0, 63], [0.0]),
    ([0, 63], [0.0, math.nan]),
])
def test_fill_codes_bad(codes, values):
    with pytest.raises(ValueError):
        threshold.fill_codes(codes, values, 64)


# ----------------------------------------------------------------------------
# impedance
# ----------------------------------------------------------------------------

def test_fit_filter_of_ngspice_lpf():
    f, columns = wave.read_wrdata(FILTER)
    fit = impedance.fit_filter(f, columns["conductance"] + 1j * columns["susceptance"])
    assert fit.r1 == pytest.approx(20e3, rel=1e-4)
    assert fit.c1 == pytest.approx(11.00015e-12, rel=1e-4)
    assert fit.c2 == pytest.approx(0.7e-12, rel=1e-4)


@pytest.mark.parametrize("r1, c1, c2", [(24e3, 13.2e-12, 0.84e-12), (20e3, 0.7e-12, 11e-12),
                                        (16e3, 8.8e-12, 0.56e-12)])
def test_fit_filter_known_values(r1, c1, c2):
    f = np.logspace(3, 9, 61)
    fit = impedance.fit_filter(f, impedance.filter_admittance(f, r1, c1, c2))
    assert (fit.r1, fit.c1, fit.c2) == pytest.approx((r1, c1, c2), rel=1e-4)


def test_fit_filter_not_a_filter():
    f = np.logspace(3, 9, 61)
    with pytest.raises(ValueError):
        impedance.fit_filter(f, np.full(f.size, 1 / 20e3, dtype=complex))


def test_fit_filter_garbled(tmp_path):
    f, columns = wave.read_wrdata(FILTER)
    admittance = columns["conductance"] + 1j * columns["susceptance"]
    bad = admittance.copy()
    bad[30] = math.nan
    with pytest.raises(ValueError):
        impedance.fit_filter(f, bad)
    with pytest.raises(ValueError):
        impedance.fit_filter(f[:-1], admittance)
    with pytest.raises(ValueError):
        impedance.fit_filter(f[:5], admittance[:5])
    lines = FILTER.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    with pytest.raises(ValueError):
        wave.read_wrdata(write(tmp_path, "\n".join(lines)))


# ----------------------------------------------------------------------------
# deck pieces
# ----------------------------------------------------------------------------

CELLS = """
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vml vmid vmh
+ ibias out vdd vss
.ends cp
.subckt cpx a b
.ends cpx
"""


def test_instance_by_port_name():
    setup = SimpleNamespace(cells=CELLS)
    line = blocks.instance(setup, "xcp", "cp", ibias="ibcp", out="vctrl")
    assert line == ("xcp up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vml vmid vmh "
                    "ibcp vctrl vdd 0 cp")


def test_instance_unknown_port_or_cell():
    setup = SimpleNamespace(cells=CELLS)
    with pytest.raises(blocks.BenchError):
        blocks.instance(setup, "xcp", "cp", vlo="vlo")
    with pytest.raises(blocks.BenchError):
        blocks.instance(setup, "xbias", "bias")


def test_vctrl_grid_covers_window():
    grid = blocks.vctrl_grid(0.665, 0.1413, 0.5234)
    assert grid[0] <= 0.1413 - blocks.MARGIN and grid[-1] >= 0.5234 + blocks.MARGIN
    assert grid[blocks.MIDDLE] == pytest.approx(0.3325)
    assert len(grid) >= 7 and np.all(np.diff(grid) > 0)
    assert min(np.diff(grid)[2:4]) < min(np.diff(grid)[0], np.diff(grid)[-1])


def test_bands_in_use():
    # period linear in band from 50 ps at band 0 to 300 ps at band 63
    bands, freqs = [0, 63], [1 / 50e-12, 1 / 300e-12]
    reach = blocks.in_use(bands, freqs, 0.96, 1.04)
    period = np.interp(np.arange(64), bands, [50e-12, 300e-12])
    expected = [b for b in range(64) if 1.04 / period[b] >= 6.25e9 and 0.96 / period[b] <= 8.0e9]
    assert reach == expected
    assert reach[0] > 0 and reach[-1] < 63


# ----------------------------------------------------------------------------
# pump table
# ----------------------------------------------------------------------------

LEVELS = (0.3, 0.35, 0.4)


def pump_log(up_scale=(1.01, 1.0, 0.99), dn_scale=(0.99, 1.0, 1.01), change=None):
    """Printed currents of the pump deck on the law, 1 % either way at vml and vmh."""
    lines = []
    for index in range(3):
        for side, sign, scale in (("up", 1, up_scale), ("dn", -1, dn_scale)):
            for code in range(16):
                value = sign * LAW_UP[code] * scale[index]
                if change:
                    value = change(side, index, code, value)
                lines.append(f"pump_{side}_{index}_{code} = {value:.9e}")
    return "\n".join(lines)


@pytest.fixture
def fake_pump(monkeypatch, tmp_path):
    """A setup whose pump run writes text as the deck's table, or nothing for None."""
    def use(text):
        def run(setup, name, deck, **kw):
            if text is not None:
                (tmp_path / blocks.PUMP_TABLE).write_text(text)
            return "log"
        monkeypatch.setattr(blocks, "pump_deck", lambda setup, levels: "")
        monkeypatch.setattr(blocks.spice, "run", run)
        return SimpleNamespace(folder=tmp_path)
    return use


def test_pump_table_on_the_law(fake_pump):
    found = blocks.pump_currents(fake_pump(pump_log()), LEVELS)
    assert found["pump_up"] == pytest.approx(LAW_UP.tolist(), rel=1e-6)
    assert found["pump_dn"] == pytest.approx(LAW_UP.tolist(), rel=1e-6)
    # 2 % of the current over 0.1 V, falling for up and rising for down
    assert found["pump_up_slope"] == pytest.approx((-0.2 * LAW_UP).tolist(), rel=1e-5)
    assert found["pump_dn_slope"] == pytest.approx((0.2 * LAW_UP).tolist(), rel=1e-5)


@pytest.mark.parametrize("side, index", [("up", 0), ("dn", 2), ("up", 1)])
def test_pump_table_one_code_off(fake_pump, side, index):
    def change(s, i, code, value):
        return value * 1.1 if (s, i, code) == (side, index, 11) else value
    with pytest.raises(blocks.BenchError, match="code 11"):
        blocks.pump_currents(fake_pump(pump_log(change=change)), LEVELS)


def test_pump_table_swapped_or_missing(fake_pump):
    swapped = pump_log().replace("pump_up", "pump_tmp").replace("pump_dn", "pump_up").replace("pump_tmp", "pump_dn")
    with pytest.raises(blocks.BenchError):
        blocks.pump_currents(fake_pump(swapped), LEVELS)
    short = "\n".join(line for line in pump_log().splitlines() if line != pump_log().splitlines()[40])
    with pytest.raises(blocks.BenchError):
        blocks.pump_currents(fake_pump(short), LEVELS)
    with pytest.raises(blocks.BenchError):
        blocks.pump_currents(fake_pump(pump_log()), (0.4, 0.35, 0.3))
    with pytest.raises(blocks.BenchError):
        blocks.pump_currents(fake_pump(None), LEVELS)
    garbled = pump_log().replace("pump_dn_0_11 = -", "pump_dn_0_11 = -2.1Note: ")
    with pytest.raises(blocks.BenchError):
        blocks.pump_currents(fake_pump(garbled), LEVELS)


def pump_fields():
    return {"hold_levels": [math.nan, 0.3, 0.35, 0.4],
            "pump_up": LAW_UP.tolist(), "pump_dn": LAW_UP.tolist(),
            "pump_up_slope": (-0.2 * LAW_UP).tolist(), "pump_dn_slope": (0.2 * LAW_UP).tolist(),
            "pfd_reset": 38e-12, "pfd_offset": 1.1e-12, "pump_effective": 9.5e-6}


def corner_setup():
    return SimpleNamespace(corner="tt", vdd=0.7, temp=25.0, rfac=1.0, cfac=1.0, cwire=1.5e-16)


def test_pump_fields_rewritten(tmp_path):
    import json
    source = json.loads((ROOT / "tests" / "cases" / "corner_synthetic.json").read_text())
    source.update(pump_up=source["pump_up"][:8], pump_dn=source["pump_dn"][:8],
                  pump_up_slope=source["pump_up_slope"][:8], pump_dn_slope=source["pump_dn_slope"][:8])
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(source))
    for _ in range(2):
        blocks.update_pump_fields(path, corner_setup(), pump_fields(), "pump command")
    written = json.loads(path.read_text())
    assert written["pump_up"] == pytest.approx(LAW_UP.tolist()) and written["pfd_offset"] == 1.1e-12
    assert written["hold_levels"] == [None, 0.3, 0.35, 0.4]
    assert written["r1"] == source["r1"] and written["vco_freq"] == source["vco_freq"]
    assert written["generated_by"] == (source["generated_by"] + "; " + ", ".join(blocks.PUMP_FIELDS)
                                       + " from pump command")


def test_pump_fields_refuse_another_corner(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text((ROOT / "tests" / "cases" / "corner_synthetic.json").read_text())
    setup = corner_setup()
    setup.vdd = 0.665
    with pytest.raises(blocks.BenchError):
        blocks.update_pump_fields(path, setup, pump_fields(), "pump command")
    bad = pump_fields()
    bad["pump_dn"] = bad["pump_dn"][:15]
    with pytest.raises(ValueError):
        blocks.update_pump_fields(path, corner_setup(), bad, "pump command")


def test_acquisition_points_bound_the_codes_and_levels():
    from model import analysis
    from model.params import CornerParams
    path = ROOT / "tests" / "cases" / "corner_synthetic.json"
    results = analysis.loop_over_bands(CornerParams.load(path))
    codes = {code for result in results for code in result.codes}
    points = blocks.acquisition_points(path)
    assert [code for code, _ in points] == [min(codes)] * 3 + [max(codes)] * 3
    levels = [level for _, level in points[:3]]
    assert levels == [level for _, level in points[3:]]
    assert levels[0] == pytest.approx(min(result.vctrl_low for result in results))
    assert levels[2] == pytest.approx(max(result.vctrl_high for result in results))
    assert levels[0] < levels[1] < levels[2]


def test_acquisition_points_missing_file(tmp_path):
    with pytest.raises((OSError, ValueError)):
        blocks.acquisition_points(tmp_path / "absent.json")
