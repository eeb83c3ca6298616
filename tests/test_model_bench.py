# ----------------------------------------------------------------------------
# test_model_bench.py   Known answers for the model bench's reductions
# ----------------------------------------------------------------------------

import copy
import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import analysis, loop_math  # noqa: E402
from model.params import CornerParams  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
CORNER = CASES / "corner_synthetic.json"
F_REF = 312.5e6
T_REF = 1 / F_REF
PS = 1e-12


# ----------------------------------------------------------------------------
# Plant noise
# ----------------------------------------------------------------------------

def constructed_noise():
    """One stage source with Gamma_rms^2 = 0.54 and Gamma_0 = 0.2, as in test_noise."""
    phase = np.linspace(0, 1, 400, endpoint=False)
    q_max = 100e-15
    points = 12
    return {
        "source": "constructed for the tests",
        "flicker_hz": 1e6,
        "ring": {
            "frequency": 8e9,
            "q_max": q_max,
            "flicker_exponent": 1.0,
            "isf": {
                "ph0": {"phase": list(phase),
                        "sensitivity": list((0.2 + np.sin(2 * np.pi * phase)) / q_max)},
                "foot": {"phase": [0.0, 0.25, 0.5, 0.75], "sensitivity": [-0.3 / q_max] * 4},
            },
            "bias_phase": list(np.arange(points) / points),
            "sources": {
                "stage": {"role": "stage", "nodes": {"ph0": -1}, "white": [1e-22] * points,
                          "flicker": [1e-21] * points},
            },
        },
        "pump": {"on_white": 2e-23, "on_flicker": 0.0, "off_white": 0.0, "off_flicker": 0.0,
                 "on_time": 40e-12},
        "dtc": {"jitter": 0.0, "flicker": 0.0},
        "r1": {"temperature": 298.15},
        "reference": {"frequency": F_REF, "floor_dbc_hz": -150.0, "flicker_corner_hz": 1e6},
    }


def test_ring_jitter_hand_number():
    # L = f^3 s^2 / df^2: 1e-10 at 1 MHz from 8 GHz is s = 13.975 fs
    cycle, corner = bench.ring_jitter(1e-10, 0.5e-10, 1e6, 8e9)
    assert cycle == pytest.approx(13.975e-15, rel=1e-4)
    assert corner == pytest.approx(0.5e6)
    assert 8e9 ** 3 * cycle ** 2 / 1e6 ** 2 == pytest.approx(1e-10)


def test_ring_jitter_garbled_input_fails():
    for white, flicker in ((0.0, 1e-10), (-1e-10, 0.0), (math.nan, 0.0), (1e-10, math.inf)):
        with pytest.raises(ValueError):
            bench.ring_jitter(white, flicker, 1e6, 8e9)


def test_reference_jitter_hand_number():
    # -150 dBc/Hz over 156.25 MHz each side: 5.590e-4 rad, 284.7 fs at 312.5 MHz
    assert bench.reference_jitter(-150.0, F_REF) == pytest.approx(284.7e-15, rel=1e-3)
    assert bench.reference_jitter(-144.0, F_REF) == pytest.approx(2 * 284.7e-15, rel=3e-3)


def test_plant_noise_from_constructed_field():
    field = constructed_noise()
    rad = 2 * np.pi * 1e6
    white = 3 * 0.54 * 1e-22 / (2 * 100e-15 ** 2 * rad ** 2)
    flicker = 3 * 0.04 * 1e-21 / (2 * 100e-15 ** 2 * rad ** 2)

    # at 4 GHz the ring's L falls by four
    settings = bench.plant_noise(field, 4e9)
    assert settings["vco_jitter"] == pytest.approx(math.sqrt(white / 4 * 1e12 / 4e9 ** 3), rel=3e-3)
    assert settings["vco_flicker_corner"] == pytest.approx(1e6 * flicker / white, rel=3e-3)
    assert settings["pump_density"] == pytest.approx(1e-23)
    assert settings["ref_jitter"] == pytest.approx(284.7e-15, rel=1e-3)


def test_plant_noise_garbled_field_fails():
    field = constructed_noise()
    del field["pump"]["on_white"]
    with pytest.raises(ValueError):
        bench.plant_noise(field, 8e9)
    with pytest.raises(ValueError):
        bench.plant_noise(json.loads((CASES / "noise_garbled.json").read_text()), 8e9)


# ----------------------------------------------------------------------------
# Loop extremes
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def params():
    return CornerParams.load(CORNER)


def test_extremes_agree_with_loop_over_bands(params):
    extremes, bands, summary = bench.loop_extremes(params)
    assert extremes["bw_min"]["bandwidth"] / 1e6 == pytest.approx(summary["bw_min_mhz"], rel=1e-12)
    assert extremes["bw_max"]["bandwidth"] / 1e6 == pytest.approx(summary["bw_max_mhz"], rel=1e-12)
    assert extremes["pm_min"]["margin"] == pytest.approx(summary["pm_min_deg"], rel=1e-12)
    assert extremes["bw_min"]["band"] == summary["bw_min_band"]
    assert extremes["bw_max"]["band"] == summary["bw_max_band"]
    assert len(bands) == len(analysis.loop_over_bands(params))


def test_extreme_settings_reproduce_their_figures(params):
    extremes, _, _ = bench.loop_extremes(params)
    for name in ("bw_min", "bw_max", "pm_min"):
        setting = extremes[name]
        band, ratio, vctrl = setting["band"], setting["ratio"], setting["vctrl"]
        low, high = analysis.acquisition_range(params, band)
        assert low <= vctrl <= high
        assert setting["kvco"] == pytest.approx(params.local_slope(band, vctrl), rel=1e-12)
        codes = {analysis.pump_code(d) for d in analysis.count_differences(params, band, ratio)}
        assert setting["code"] in codes
        loop = loop_math.Loop(analysis.pump_current(params, setting["code"]), params.r1, params.c1,
                              params.c2, setting["kvco"], ratio)
        assert loop_math.bandwidth_hz(loop) == pytest.approx(setting["bandwidth"], rel=1e-9)
        assert loop_math.phase_margin_deg(loop) == pytest.approx(setting["margin"], rel=1e-9)
    assert extremes["bw_min"]["bandwidth"] < extremes["bw_max"]["bandwidth"]


def test_extremes_follow_a_changed_filter(params):
    # half of R1 lowers the zero's lift, so margin falls by several degrees
    changed = copy.deepcopy(params)
    changed.r1 = params.r1 / 2
    before, _, _ = bench.loop_extremes(params)
    after, _, _ = bench.loop_extremes(changed)
    assert after["pm_min"]["margin"] < before["pm_min"]["margin"] - 5


def test_offset_extreme_is_the_largest_of_the_table(params):
    found = bench.offset_extreme(params, {3, 1})
    grid, table, worst = analysis.static_offsets(params, [1, 3])
    assert found["offset"] == worst
    assert abs(found["offset"]) == pytest.approx(np.max(np.abs(table)))
    assert analysis.static_offset(params, found["code"], found["vctrl"]) == pytest.approx(worst)


# ----------------------------------------------------------------------------
# Lock time and gain
# ----------------------------------------------------------------------------

def test_lock_index_last_rise_that_holds():
    assert bench.lock_index([0, 0, 1, 1, 1]) == 2
    assert bench.lock_index([0, 1, 0, 0, 1, 1]) == 4
    assert bench.lock_index([1, 1, 1]) == 0
    assert bench.lock_index([0, 1, 1, 0]) is None
    assert bench.lock_index([0, 0, 0]) is None


def test_lock_index_garbled_fails():
    for flags in ([0, -1, 1], [0, 2, 1], [], [[0, 1]]):
        with pytest.raises(ValueError):
            bench.lock_index(flags)


def synthetic_trace(cycles=400, rise=250, settled=320, g_words=None, locked=None):
    time = 1e-8 + T_REF * (1 + np.arange(cycles))
    trace = {name: np.zeros(cycles, dtype=np.int64) for name in bench.TRACE_NAMES if name != "time"}
    trace["time"] = time
    trace["locked"] = np.where(np.arange(cycles) >= rise, 1, 0) if locked is None else np.asarray(locked)
    trace["state"] = np.where(np.arange(cycles) >= settled, bench.LOCKED_STATE, 6)
    trace["div_g"] = np.full(cycles, 76 * 256) if g_words is None else np.asarray(g_words)
    trace["band"][:] = 17
    trace["icp"][:] = 3
    return trace


def test_lock_figures_hand_numbers():
    # locked from row 250 with G 1.25% off, release 10 ns: 251 periods of 3.2 ns after it
    words = np.full(400, 76 * 256)
    words[250:] = 79 * 256
    found = bench.lock_figures(synthetic_trace(g_words=words), 1e-8, target=80.0)
    assert found["reached"] == 1
    assert found["lock_us"] == pytest.approx(251 * 3.2e-3)
    assert found["gain"] == 79.0
    assert found["gain_err_pct"] == pytest.approx(1.25)
    assert found["flag_us"] == pytest.approx(251 * 3.2e-3)
    assert found["settled_us"] == pytest.approx(321 * 3.2e-3)


def test_lock_waits_for_g_after_the_flag():
    # the flag rises at row 250 with G 12.5% off; G comes within 2% at row 300
    words = np.full(400, 70 * 256)
    words[300:] = 81 * 256
    found = bench.lock_figures(synthetic_trace(g_words=words), 1e-8, target=80.0)
    assert found["lock_us"] == pytest.approx(301 * 3.2e-3)
    assert found["gain_err_pct"] == pytest.approx(1.25)
    assert found["flag_us"] == pytest.approx(251 * 3.2e-3)
    assert found["gain_err_flag_pct"] == pytest.approx(12.5)


def test_lock_waits_for_the_flag_after_g():
    # G within 2% throughout, the flag from row 250: the flag sets the time
    words = np.full(400, 81 * 256)
    found = bench.lock_figures(synthetic_trace(g_words=words), 1e-8, target=80.0)
    assert found["lock_us"] == pytest.approx(251 * 3.2e-3)


def test_lock_counts_the_last_entry_that_holds():
    # G leaves the 2% band at rows 320 to 329 and returns
    words = np.full(400, 80 * 256)
    words[320:330] = 84 * 256
    found = bench.lock_figures(synthetic_trace(g_words=words), 1e-8, target=80.0)
    assert found["lock_us"] == pytest.approx(331 * 3.2e-3)
    locked = np.ones(400, dtype=int)
    locked[:100] = 0
    locked[200:210] = 0
    found = bench.lock_figures(synthetic_trace(locked=locked), 1e-8, target=76.0)
    assert found["lock_us"] == pytest.approx(211 * 3.2e-3)


def test_lock_figures_without_lock_give_the_run_length():
    found = bench.lock_figures(synthetic_trace(locked=[0] * 400), 1e-8, target=76.0)
    assert found["reached"] == 0
    assert found["lock_us"] == pytest.approx(400 * 3.2e-3)
    assert math.isnan(found["flag_us"])

    # locked, but G 5% off to the end
    found = bench.lock_figures(synthetic_trace(g_words=np.full(400, 80 * 256)), 1e-8, target=76.0)
    assert found["reached"] == 0
    assert found["lock_us"] == pytest.approx(400 * 3.2e-3)
    assert found["gain_err_pct"] == pytest.approx(100 * 4 / 76)


def test_lock_figures_garbled_fails():
    trace = synthetic_trace()
    trace["div_g"][5] = -1
    with pytest.raises(ValueError):
        bench.lock_figures(trace, 1e-8, target=76.0)
    with pytest.raises(ValueError):
        bench.lock_figures(synthetic_trace(), 1e-8, target=0.0)


def test_gain_target_hand_number(params):
    lsb = params.dtc_lsb()
    assert bench.gain_target(params, 25.6) == pytest.approx(125e-12 / lsb, rel=1e-12)


def test_worst_in_both_orders():
    assert bench.worst({"a": {"lock_us": 5.0}, "b": {"lock_us": 7.0}}, "lock_us") == (7.0, "b")
    assert bench.worst({"b": {"lock_us": 7.0}, "a": {"lock_us": 5.0}}, "lock_us") == (7.0, "b")
    assert bench.worst({"b": {"x": 2.0}, "a": {"x": 2.0}}, "x") == (2.0, "b")


def test_worst_garbled_fails():
    with pytest.raises(ValueError):
        bench.worst({}, "lock_us")
    with pytest.raises(ValueError):
        bench.worst({"a": {"lock_us": math.nan}}, "lock_us")
    with pytest.raises(ValueError):
        bench.worst({"a": {"lock_us": "7"}}, "lock_us")


# ----------------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------------

def phase_record(lines, cycles=2000, samples=8, f_out=25.6 * F_REF):
    """VCO phase in cycles with phase lines of (amplitude in rad, frequency)."""
    t = 1e-9 + np.arange(cycles * samples) * T_REF / samples
    phase = f_out * t
    for amplitude, frequency in lines:
        phase = phase + amplitude / (2 * np.pi) * np.sin(2 * np.pi * frequency * t + 0.3)
    return t, phase


def test_spur_hand_number():
    t, phase = phase_record([(0.02, 62.5e6)])
    level, frequency = bench.spur_line(t, phase, t[0], t[-1] + 1e-12, 25.6 * F_REF, F_REF)
    assert level == pytest.approx(-40.0, abs=0.05)
    assert frequency == pytest.approx(62.5e6, rel=1e-3)
    t, phase = phase_record([(0.01, 62.5e6)])
    level, _ = bench.spur_line(t, phase, t[0], t[-1] + 1e-12, 25.6 * F_REF, F_REF)
    assert level == pytest.approx(-46.02, abs=0.05)


def test_spur_largest_line_in_both_orders():
    t, phase = phase_record([(0.02, 62.5e6), (0.005, 125e6)])
    assert bench.spur_line(t, phase, 0, 1, 25.6 * F_REF, F_REF)[1] == pytest.approx(62.5e6, rel=1e-3)
    t, phase = phase_record([(0.005, 62.5e6), (0.02, 125e6)])
    assert bench.spur_line(t, phase, 0, 1, 25.6 * F_REF, F_REF)[1] == pytest.approx(125e6, rel=1e-3)


def test_spur_leaves_out_reference_lines_and_the_outside():
    t, phase = phase_record([(0.1, F_REF), (0.002, 62.5e6)])
    level, frequency = bench.spur_line(t, phase, 0, 1, 25.6 * F_REF, F_REF)
    assert frequency == pytest.approx(62.5e6, rel=1e-3)
    assert level == pytest.approx(-60.0, abs=0.1)

    # a line before the window start is not seen
    early = t < t[len(t) // 2]
    phase[early] += 0.05 / (2 * np.pi) * np.sin(2 * np.pi * 20e6 * t[early])
    level, frequency = bench.spur_line(t, phase, t[len(t) // 2], 1, 25.6 * F_REF, F_REF)
    assert frequency == pytest.approx(62.5e6, rel=1e-3)


def test_spur_garbled_record_fails():
    t, phase = phase_record([(0.02, 62.5e6)])
    bad = phase.copy()
    bad[100] = math.nan
    with pytest.raises(ValueError):
        bench.spur_line(t, bad, 0, 1, 25.6 * F_REF, F_REF)
    uneven = t.copy()
    uneven[100] += 1e-12
    with pytest.raises(ValueError):
        bench.spur_line(uneven, phase, 0, 1, 25.6 * F_REF, F_REF)
    with pytest.raises(ValueError):
        bench.spur_line(t, phase, 1.0, 2.0, 25.6 * F_REF, F_REF)


# ----------------------------------------------------------------------------
# Case files and figures
# ----------------------------------------------------------------------------

def write_case(folder, name="25.6", **changes):
    key = bench.case_key(name)
    trace = synthetic_trace()
    arrays = {f"trace_{field}": values for field, values in trace.items()}
    size = 390
    arrays.update(ref=1e-9 + T_REF * np.arange(size), vctrl=np.full(size, 0.35), error=np.zeros(size),
                  n=np.full(size, 25), code=np.zeros(size), phase_times=np.zeros(0), phase=np.zeros(0))
    summary = {"name": key, "ratio": list(bench.CASES[name]), "release": 1e-8, "cycles": 400,
               "spur": {}}
    for field, value in changes.items():
        if field in summary:
            summary[field] = value
        else:
            arrays[field] = value
    np.savez(folder / f"{key}.npz", **arrays)
    (folder / f"{key}.json").write_text(json.dumps(summary))


def test_read_case_round_trip(tmp_path):
    write_case(tmp_path)
    summary, trace, record, phase = bench.read_case(tmp_path, "25.6")
    assert summary["release"] == 1e-8
    assert trace["locked"][250] == 1 and trace["time"].size == 400
    assert record["n"][0] == 25 and phase["phase"].size == 0


@pytest.mark.parametrize("changes", [
    {"ratio": [20, 1, 5]},
    {"release": "soon"},
    {"cycles": 399},
    {"error": np.array([0.0, math.nan] + [0.0] * 388)},
    {"trace_time": np.zeros(400)},
    {"trace_locked": np.zeros(12, dtype=np.int64)},
])
def test_read_case_garbled_fails(tmp_path, changes):
    write_case(tmp_path, **changes)
    with pytest.raises(ValueError):
        bench.read_case(tmp_path, "25.6")


def test_read_case_missing_or_unreadable_fails(tmp_path):
    with pytest.raises(ValueError):
        bench.read_case(tmp_path, "25.6")
    write_case(tmp_path)
    (tmp_path / "25_6.npz").write_text("not an archive")
    with pytest.raises(ValueError):
        bench.read_case(tmp_path, "25.6")


def test_figures_print_numbers_only():
    figures = bench.Figures()
    figures.add("bw_min_mhz", 2.8471)
    figures.add("bw_min_band", np.int64(18))
    assert figures.text() == "bw_min_mhz = 2.847\nbw_min_band = 18"
    for value in (math.nan, math.inf, "3.1", None, True):
        with pytest.raises(ValueError):
            figures.add("x", value)


# ----------------------------------------------------------------------------
# Cold start in Icarus
# ----------------------------------------------------------------------------

def test_cold_start_on_the_synthetic_corner(tmp_path):
    params = CornerParams.load(CORNER)
    noise = {"ref_jitter": 0.3 * PS, "vco_jitter": 0.03 * PS, "vco_flicker_corner": 3e5,
             "pump_density": 7e-24}
    bench.run_cold_starts(tmp_path, CORNER, {"25.6": noise}, ["25.6"])
    summary, trace, record, phase = bench.read_case(tmp_path, "25.6")

    # written 25 + 3/5 must run as such, and the sequencer must end in LOCKED
    assert set(record["n"][-100:]) == {25, 26}
    assert np.sum(record["n"][-100:]) == 20 * 128
    found = bench.lock_figures(trace, summary["release"], bench.gain_target(params, 25.6))
    assert found["reached"] == 1 and found["end_state"] == bench.LOCKED_STATE
    assert 3 < found["lock_us"] < 12
    assert found["gain_err_pct"] <= 2

    spur = summary["spur"]
    level, _ = bench.spur_line(phase["phase_times"], phase["phase"], spur["start"], spur["end"],
                               25.6 * params.f_ref, params.f_ref)
    assert level < -30


# ----------------------------------------------------------------------------
# Heating and supply step
# ----------------------------------------------------------------------------

def test_heating_needs_the_slow_path(params, tmp_path):
    with pytest.raises(ValueError):
        bench.heating_figures(params, tmp_path)
    with pytest.raises(ValueError):
        bench.supply_figures(params, tmp_path)


def test_supply_step_figures(tmp_path):
    data = json.loads(CORNER.read_text())
    data.update(json.loads((CASES / "model_slow_fields.json").read_text()))
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    slow = CornerParams.load(path)
    found = bench.supply_figures(slow, tmp_path)

    # 10 mV moves the ring 1 %, 80 MHz: vctrl must take it back at about 2.4 GHz/V
    assert found["vctrl_up_mv"] == pytest.approx(80e6 / slow.local_slope(17, slow.vmid) * 1e3, rel=0.25)
    assert found["phase_up_ps"] > 20 and found["count_errors"] == 0
    with np.load(tmp_path / "supply.npz") as saved:
        assert saved["up_error"].size == saved["up_time"].size > 0


def test_lock_row_takes_the_worst_locked_case_either_order():
    early, late = {"reached": 1, "lock_us": 8.5}, {"reached": 1, "lock_us": 11.2}
    assert bench.lock_row({"25.6": early, "20.2": late}) == (11.2, ["20.2"])
    assert bench.lock_row({"20.2": late, "25.6": early}) == (11.2, ["20.2"])


def test_lock_row_gives_no_time_when_a_case_never_locked():
    # the unlocked run is shorter than the locked one and than the limit
    cases = {"25.6": {"reached": 0, "lock_us": 11.66}, "25.001": {"reached": 1, "lock_us": 14.1}}
    assert bench.lock_row(cases) == (None, ["25.6"])
