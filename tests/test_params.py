# ----------------------------------------------------------------------------
# test_params.py   Known-answer cases for the corner parameters
# ----------------------------------------------------------------------------

import json
import dataclasses
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.params import CornerParams

CORNER = ROOT / "tests" / "cases" / "corner_synthetic.json"
GHZ = 1e9

# the synthetic corner: 125 ps at band 17 and vmid, 2.45 ps more a band
WIDTH, DEPTH = 0.104438, 0.0313315


def hand_frequency(band, vctrl):
    return (1 + DEPTH * math.tanh((vctrl - 0.35) / WIDTH)) / (125e-12 + (band - 17) * 2.45e-12)


@pytest.fixture(scope="module")
def params():
    return CornerParams.load(CORNER)


def data():
    return json.loads(CORNER.read_text())


def write(tmp_path, values, text=None):
    path = tmp_path / "corner.json"
    path.write_text(text if text is not None else json.dumps(values))
    return path


# ----------------------------------------------------------------------------
# Tuning law
# ----------------------------------------------------------------------------

def test_measured_band_passes_through_its_points(params):
    row = params.vco_bands.index(20)
    for vctrl, frequency in zip(params.vco_vctrl, params.vco_freq[row]):
        assert params.frequency(20, vctrl) == pytest.approx(frequency, rel=1e-12)


@pytest.mark.parametrize("band", [17, 18, 19, 22, 2, 40, 63])
def test_bands_without_curve(params, band):
    # between curves, below the first and above the last
    for vctrl in (0.2, 0.35, 0.47):
        assert params.frequency(band, vctrl) == pytest.approx(hand_frequency(band, vctrl), rel=2e-4)


def test_band_17_is_8_ghz_at_vmid(params):
    assert params.frequency(17, params.vmid) == pytest.approx(8.0 * GHZ, rel=1e-6)


def test_local_slope_at_vmid(params):
    # the tanh law gives 2.4 GHz/V, PCHIP on a 25 mV grid rounds its peak
    assert params.local_slope(17, params.vmid) / GHZ == pytest.approx(2.4, rel=0.03)
    average = (params.frequency(17, 0.55) - params.frequency(17, 0.15)) / 0.4
    assert average / GHZ == pytest.approx(1.2, rel=0.01)


@pytest.mark.parametrize("band, vctrl", [(17, 0.33), (20, 0.41), (2, 0.18), (45, 0.52), (24, 0.36)])
def test_local_slope_is_derivative(params, band, vctrl):
    step = 1e-6
    numeric = (params.frequency(band, vctrl + step) - params.frequency(band, vctrl - step)) / (2 * step)
    assert params.local_slope(band, vctrl) == pytest.approx(numeric, rel=1e-5)


def test_frequency_rises_with_vctrl(params):
    values = [params.frequency(17, 0.1 + 0.001 * i) for i in range(501)]
    assert all(b > a for a, b in zip(values, values[1:]))


def test_straight_beyond_the_grid(params):
    end, slope = params.frequency(17, 0.6), params.local_slope(17, 0.6)
    assert params.frequency(17, 0.68) == pytest.approx(end + 0.08 * slope, rel=1e-12)


def test_array_call_matches_scalar(params):
    values = params.frequency(21, [0.2, 0.3, 0.4])
    assert list(values) == [params.frequency(21, v) for v in (0.2, 0.3, 0.4)]


@pytest.mark.parametrize("band", [-1, 64, 3.0, True])
def test_band_outside_range(params, band):
    with pytest.raises(ValueError):
        params.frequency(band, 0.35)


# ----------------------------------------------------------------------------
# Pump and presets
# ----------------------------------------------------------------------------

def test_pump_currents(params):
    assert params.pump_currents(3, params.vmid) == pytest.approx((9.5e-6, 9.5e-6), rel=1e-9)
    up, down = params.pump_currents(7, 0.55)
    assert up == pytest.approx(9.5e-6 * 11 / 7 * (1 - 0.2 * 0.5 / 9.5), rel=1e-9)
    assert down == pytest.approx(9.5e-6 * 11 / 7 * (1 + 0.2 * 0.5 / 9.5), rel=1e-9)
    assert params.pump_currents(0, 60.0)[0] == 0.0


def test_pump_effective_scales_both_currents(params):
    # charge per unit skew at code 3 of 8 uA against a 9.5 uA plateau
    case = dataclasses.replace(params, pump_effective=8.0e-6)
    up, down = case.pump_currents(3, case.vmid)
    assert (up, down) == pytest.approx((8.0e-6, 8.0e-6), rel=1e-9)
    up, down = case.pump_currents(7, case.vmid)
    assert up == pytest.approx(8.0e-6 * 11 / 7, rel=1e-9)
    assert down == pytest.approx(8.0e-6 * 11 / 7, rel=1e-9)


def test_pump_effective_must_be_positive(params):
    for value in (0.0, -1e-6):
        with pytest.raises(ValueError):
            dataclasses.replace(params, pump_effective=value)


def test_hold_levels_and_lsb(params):
    assert (params.vml, params.vmid, params.vmh) == (0.30, 0.35, 0.40)
    assert math.isnan(params.hold_levels[0])
    assert params.dtc_lsb() == pytest.approx(1.69e-12, rel=1e-9)


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def test_round_trip(params, tmp_path):
    path = tmp_path / "copy.json"
    params.save(path)
    again = CornerParams.load(path)
    for name in CornerParams.names():
        if name != "hold_levels":
            assert getattr(again, name) == getattr(params, name), name
    assert again.hold_levels[1:] == params.hold_levels[1:]
    assert "NaN" not in path.read_text()


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        CornerParams.load(tmp_path / "absent.json")


GARBLED = {
    "missing field":       lambda d: d.pop("r1"),
    "unknown field":       lambda d: d.update(r2=1.0),
    "string for number":   lambda d: d.update(c1="11p"),
    "bool for number":     lambda d: d.update(c2=True),
    "short DTC table":     lambda d: d.update(dtc_delay=d["dtc_delay"][:127]),
    "seventeen pump codes": lambda d: d.update(pump_up=d["pump_up"] + [1e-5]),
    "fifteen pump slopes": lambda d: d.update(pump_dn_slope=d["pump_dn_slope"][:15]),
    "zero current":        lambda d: d["pump_dn"].__setitem__(2, 0.0),
    "falling curve":       lambda d: d["vco_freq"][1].__setitem__(5, 1e9),
    "short curve":         lambda d: d["vco_freq"][0].pop(),
    "grid inside window":  lambda d: d.update(vco_vctrl=[v + 0.1 for v in d["vco_vctrl"]]),
    "coarse not to 63":    lambda d: (d["vco_coarse_bands"].pop(), d["vco_coarse_freq"].pop()),
    "bands unsorted":      lambda d: d.update(vco_bands=[16, 12, 20, 24, 28, 32, 36]),
    "hold level 0 set":    lambda d: d["hold_levels"].__setitem__(0, 0.2),
    "hold levels falling": lambda d: d.update(hold_levels=[None, 0.4, 0.35, 0.3]),
    "window reversed":     lambda d: d.update(vwin_low=0.55, vwin_high=0.15),
    "negative reset":      lambda d: d.update(pfd_reset=-4e-11),
    "noise not a mapping": lambda d: d.update(noise=[]),
    "NaN inside noise":    lambda d: d.update(noise={"ring": {"jitter": [1e-15, float("nan")]}}),
    "empty corner":        lambda d: d.update(corner=""),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_field(tmp_path, case):
    values = data()
    GARBLED[case](values)
    with pytest.raises(ValueError):
        CornerParams.load(write(tmp_path, values))


@pytest.mark.parametrize("field", ["pump_up", "pump_dn", "pump_up_slope", "pump_dn_slope"])
def test_three_bit_pump_table_is_named(tmp_path, field):
    values = data()
    values[field] = values[field][:8]
    with pytest.raises(ValueError, match=f"{field}: 8 codes, a table of the three-bit pump"):
        CornerParams.load(write(tmp_path, values))


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[1, 2]",
    '{"corner": "tt", "corner": "ss"}',
])
def test_garbled_text(tmp_path, text):
    with pytest.raises(ValueError):
        CornerParams.load(write(tmp_path, None, text))


@pytest.mark.parametrize("token", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_value(tmp_path, token):
    text = CORNER.read_text().replace('"pfd_reset": 4e-11', f'"pfd_reset": {token}')
    assert token in text
    with pytest.raises(ValueError):
        CornerParams.load(write(tmp_path, None, text))


def test_non_finite_in_table(tmp_path):
    text = CORNER.read_text().replace("6.169e-11", "NaN", 1)
    assert "NaN" in text
    with pytest.raises(ValueError):
        CornerParams.load(write(tmp_path, None, text))
