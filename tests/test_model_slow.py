# ----------------------------------------------------------------------------
# test_model_slow.py   Known answers for the slow path and the locked loop
# ----------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import locked
from model.accumulator import Accumulator, drive, gain_word, start_word
from model.params import CornerParams
from model.plant import Plant

CORNER = ROOT / "tests" / "cases" / "corner_synthetic.json"
FIELDS = ROOT / "tests" / "cases" / "model_slow_fields.json"

# the fields' law: f = band curve x (1 + KX (vfix - PRESET) - KT (T - 25 C))
PRESET, KX, KT = 0.40, 0.625, 0.085 / 105
GM, CAP = 2e-6, 50e-12
F_OUT = 8.0e9
RATIO = (25, 3, 5)


def slow_data(**changes):
    data = json.loads(CORNER.read_text())
    data.update(json.loads(FIELDS.read_text()))
    data.update(changes)
    return data


def write(tmp_path, data):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture(scope="module")
def plain():
    return CornerParams.load(CORNER)


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    return CornerParams.load(write(tmp_path_factory.mktemp("slow"), slow_data()))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_file_without_slow_fields_loads_with_the_path_off(plain, tmp_path):
    assert not plain.has_slow
    plant = Plant(plain, band=17, vctrl=0.36)
    assert plant.vfix is None
    path = tmp_path / "saved.json"
    plain.save(path)
    assert not any(name in json.loads(path.read_text()) for name in CornerParams.slow_names())


def test_slow_fields_round_trip(slow, tmp_path):
    path = tmp_path / "saved.json"
    slow.save(path)
    again = CornerParams.load(path)
    assert again.has_slow and again.ring_freq == slow.ring_freq and again.slow_gm == slow.slow_gm


def test_slow_drive_is_optional_and_kept(tmp_path):
    assert CornerParams.load(write(tmp_path, slow_data())).slow_drive is None
    given = CornerParams.load(write(tmp_path, slow_data(slow_drive=150.0)))
    assert given.slow_drive == 150.0
    path = tmp_path / "saved.json"
    given.save(path)
    assert json.loads(path.read_text())["slow_drive"] == 150.0
    given.slow_drive = None
    given.save(path)
    assert "slow_drive" not in json.loads(path.read_text())


@pytest.mark.parametrize("changes", [
    {"slow_drive": 0.0},
    {"slow_drive": -150.0},
    {"slow_drive": "150"},
    {"slow_gm": None},                                   # partial set
    {"slow_gm": [2e-6]},                                 # one temperature
    {"slow_gm": ["2e-6", 2e-6]},                         # text
    {"slow_gm": [0.0, 2e-6]},                            # no transconductance
    {"slow_cap": -50e-12},
    {"slow_preset": 0.6},                                # outside its limits
    {"ring_band": 64},
    {"ring_vfix": [0.30, 0.35, 0.35, 0.45, 0.50]},       # not rising
    {"ring_freq": [[[8e9] * 3] * 5]},                    # one temperature
    {"ring_freq": [[[8e9] * 2] * 5] * 2},                # short rows
    {"ring_freq": [[[8e9, -8e9, 8e9]] * 5] * 2},         # negative
])
def test_garbled_slow_fields_fail(tmp_path, changes):
    data = slow_data(**changes)
    if "slow_gm" in changes and changes["slow_gm"] is None:
        del data["slow_gm"]
    with pytest.raises(ValueError):
        CornerParams.load(write(tmp_path, data))


def test_tuned_law_against_hand_values(slow, plain):
    base = plain.frequency(17, 0.38)
    curve = slow.tuned_curve(17, 0.43, 80.0)
    assert curve.frequency(0.38) == pytest.approx(base * (1 + KX * 0.03 - KT * 55.0), rel=1e-12)

    # preset at the corner's temperature leaves the band curve unchanged
    assert slow.tuned_curve(17, PRESET, 25.0).frequency(0.38) == pytest.approx(base, rel=1e-12)

    # 10 mV of supply moves it by kvdd / f at vmid, 1 % here
    assert slow.tuned_curve(17, PRESET, 25.0, 0.01).frequency(0.38) == pytest.approx(base * 1.01, rel=1e-9)


def test_tuned_slope_is_derivative(slow):
    curve = slow.tuned_curve(20, 0.37, 60.0)
    step = 1e-6
    for vctrl in (0.2, 0.33, 0.41, 0.52):
        numeric = (curve.frequency(vctrl + step) - curve.frequency(vctrl - step)) / (2 * step)
        assert curve.slope(vctrl) == pytest.approx(numeric, rel=1e-5)


# ----------------------------------------------------------------------------
# Edge plant
# ----------------------------------------------------------------------------

def forced_plant(params, vctrl, slow_hold, temperature=25.0):
    plant = Plant(params, band=17, vctrl=vctrl, first_ref=1e-9)
    plant.forced = vctrl
    plant.slow_hold = slow_hold
    plant.temperature = temperature
    while plant.time < 1e-6:
        plant.next_event()
    return plant


@pytest.mark.parametrize("shift", [0.01, -0.02])
def test_released_path_integrates_with_the_sign_that_recentres(slow, shift):
    plant = forced_plant(slow, slow.vmid + shift, 0)
    expected = GM * shift * plant.time / CAP
    assert plant.vfix - PRESET == pytest.approx(expected, rel=1e-6)


def test_held_path_stays_at_its_preset(slow):
    assert forced_plant(slow, slow.vmid + 0.05, 1).vfix == PRESET


def test_path_clips_at_its_limit(slow):
    plant = Plant(slow, band=17, vctrl=0.5, first_ref=1e-9)
    plant.forced = 0.5
    plant.slow_hold = 0
    plant.vfix = 0.4999
    while plant.time < 1e-6:
        plant.next_event()
    assert plant.vfix == 0.50


def test_slow_hold_and_temperature_leave_a_plain_plant_alone(plain):
    records = []
    for slow_hold, temperature in ((1, 25.0), (0, 105.0)):
        accumulator = Accumulator(*RATIO, gain_word(plain, F_OUT))
        plant = Plant(plain, band=17, vctrl=0.36, **start_word(accumulator))
        plant.slow_hold = slow_hold
        plant.temperature = temperature
        records.append(drive(plant, accumulator, 300 * plain.t_ref).record().error)
    assert np.array_equal(*records)


def test_supply_step_needs_the_sensitivity(plain):
    plant = Plant(plain, band=17, vctrl=0.36)
    plant.supply = 0.01
    with pytest.raises(ValueError):
        plant.frequency()


# ----------------------------------------------------------------------------
# Cycle loop
# ----------------------------------------------------------------------------

def crossover_tau(params):
    """C K_vco / (gm K_fix) of the linear law at vmid."""
    k_fix = params.frequency(17, params.vmid) * KX
    return CAP * params.local_slope(17, params.vmid) / (GM * k_fix)


def test_searched_band_and_rest(slow):
    loop = locked.locked_loop(slow, RATIO, 25.0)
    assert loop.band == 17
    assert loop.vctrl == pytest.approx(slow.vmid, abs=1e-12)
    assert loop.vfix == pytest.approx(PRESET, abs=1e-6)


def test_slow_path_crossover(slow):
    # vfix 2 mV high: the main loop pulls vctrl down, the slow path brings it back
    loop = locked.locked_loop(slow, RATIO, 25.0)
    loop.vfix += 2e-3
    run = locked.run_profile(loop, 30e-6)
    offset = run.vctrl - slow.vmid
    window = (run.time > 4e-6) & (run.time < 24e-6)
    fit = np.polyfit(run.time[window], np.log(-offset[window]), 1)
    assert -1 / fit[0] == pytest.approx(crossover_tau(slow), rel=0.05)
    assert np.all(offset[window] < 0)


@pytest.mark.parametrize("start, end, sign", [(25.0, 105.0, 1), (85.0, 5.0, -1)])
def test_ramp_tracking_error(slow, start, end, sign):
    # steady vctrl offset on a ramp: r C / (K_fix gm), r the drift in Hz/s
    span = 300e-6
    rate = F_OUT * KT * abs(end - start) / span
    k_fix = slow.frequency(17, slow.vmid) * KX
    expected = rate * CAP / (k_fix * GM)
    loop = locked.locked_loop(slow, RATIO, start)
    run = locked.run_profile(loop, 80e-6, temperature=locked.ramp(start, end, 0.0, span))
    tail = run.time > 75e-6
    settled = 1 - math.exp(-75e-6 / crossover_tau(slow))
    assert sign * np.mean(run.vctrl[tail] - slow.vmid) == pytest.approx(expected * settled, rel=0.05)


def test_ramp_error_figure(slow):
    k_fix = slow.frequency(17, slow.vmid) * KX
    rate = F_OUT * KT * 105.0 / locked.HEAT_TIME
    assert locked.ramp_error(slow, 17) == pytest.approx(rate * CAP / (k_fix * GM), rel=1e-3)


def test_cycle_loop_agrees_with_edge_plant(slow):
    check = locked.edge_agreement(slow, RATIO, 0.0, 105.0, cycles=800)
    assert check["edge_peak_ps"] > 20
    assert check["difference_ps"] < 0.02 * check["edge_peak_ps"]


def test_slip_counts_as_count_error(slow):
    loop = locked.locked_loop(slow, RATIO, 25.0)
    loop.vctrl += 0.2
    loop.zero += 0.2
    run = locked.run_profile(loop, 10e-6)
    assert run.slipped is not None
    assert locked.slips(run, slow.t_ref) >= 1


def test_phase_figures_pick_the_largest_either_sign(slow):
    for errors in ([1e-12, -3e-12, 2e-12], [-1e-12, 3e-12, -2e-12]):
        run = locked.Run(time=np.arange(3.0), error=np.array(errors), vctrl=np.zeros(3), vfix=np.zeros(3),
                         temperature=np.zeros(3), band=17, icp=3, judged_from=0.0)
        found = locked.phase_figures(run, slow.t_ref)
        assert found["phase_ps"] == pytest.approx(3.0)
        assert found["outside"] == 1 and found["count_errors"] == 0


def test_empty_run_fails(slow):
    run = locked.Run(*(np.zeros(0),) * 5, band=17, icp=3, judged_from=0.0, slipped="at once")
    with pytest.raises(ValueError):
        locked.phase_figures(run, slow.t_ref)


def test_locked_logic_steps_trim_and_gain():
    logic = locked.LockedLogic(RATIO, 76 * 256, 32)
    logic.fall(1)
    assert logic.bbtrim == 31
    logic.fall(0)
    logic.fall(0)
    assert logic.bbtrim == 33
    with pytest.raises(ValueError):
        logic.fall(2)


@pytest.mark.parametrize("early, up, change", [(1, True, 4), (0, True, -4), (0, False, 4), (1, False, -4)])
def test_lms_sign(early, up, change):
    # G rises when the early decision matches the residue's side
    logic = locked.LockedLogic(RATIO, 76 * 256, 32)
    while logic.pending[3] is False or logic.pending[2] != up:
        logic.fall(0)
        logic.bbtrim = 32
    before = logic.g_word
    logic.fall(early)
    assert logic.g_word - before == change


@pytest.mark.parametrize("dip, loads", [(3.4e-4, True), (3e-3, False)])
def test_flat_foot_of_a_tuning_curve(tmp_path, dip, loads):
    data = json.loads(CORNER.read_text())
    row = data["vco_freq"][0]
    row[1] = row[0] * (1 - dip)
    if not loads:
        with pytest.raises(ValueError):
            CornerParams.load(write(tmp_path, data))
        return
    params = CornerParams.load(write(tmp_path, data))
    band = params.vco_bands[0]
    values = [params.frequency(band, v) for v in np.linspace(params.vco_vctrl[0], params.vco_vctrl[2], 41)]
    assert all(b >= a for a, b in zip(values, values[1:]))


def test_run_slipped_before_judging_is_judged_on_what_it_ran(slow):
    # judged from 10 s, slipped at 2 s: all three cycles count, with the slip
    run = locked.Run(time=np.arange(3.0), error=np.array([1e-12, -5e-12, 2e-12]), vctrl=np.zeros(3),
                     vfix=np.zeros(3), temperature=np.zeros(3), band=17, icp=3, judged_from=10.0,
                     slipped="fb off the reference")
    found = locked.phase_figures(run, slow.t_ref)
    assert found["phase_ps"] == pytest.approx(5.0)
    assert found["count_errors"] == 1


def test_run_before_judging_without_a_slip_fails(slow):
    run = locked.Run(time=np.arange(3.0), error=np.zeros(3), vctrl=np.zeros(3), vfix=np.zeros(3),
                     temperature=np.zeros(3), band=17, icp=3, judged_from=10.0)
    with pytest.raises(ValueError, match="no cycle judged"):
        locked.phase_figures(run, slow.t_ref)


def excursion_run(slow, vctrl):
    size = len(vctrl)
    return locked.Run(time=np.arange(float(size)), error=np.zeros(size), vctrl=np.array(vctrl),
                      vfix=np.full(size, PRESET), temperature=np.full(size, 25.0), band=17, icp=3,
                      judged_from=0.0)


def test_excursion_loops_at_a_positive_slope(slow):
    found = locked.excursion_loops(slow, excursion_run(slow, [slow.vmid, slow.vmid + 0.02]), 25.6)
    assert found["gainless"] == 0
    assert 0 < found["bw_min_mhz"] <= found["bw_max_mhz"]
    assert found["pm_min_deg"] > 0
    assert found["kvco_min_ghz_v"] > 0


def test_excursion_loops_leave_a_gainless_loop_undecided(slow, monkeypatch):
    # a tuning law whose slope turns negative above vmid
    class Curve:
        def __init__(self, slope):
            self.value = slope

        def slope(self, vctrl):
            return self.value * (1 if vctrl <= slow.vmid else -1)

    monkeypatch.setattr(type(slow), "tuned_curve", lambda self, band, vfix, temp: Curve(1e9))
    found = locked.excursion_loops(slow, excursion_run(slow, [slow.vmid, slow.vmid + 0.1,
                                                              slow.vmid + 0.2]), 25.6)
    assert found["gainless"] == 2
    assert found["bw_min_mhz"] is None and found["bw_max_mhz"] is None and found["pm_min_deg"] is None
    assert found["kvco_min_ghz_v"] == pytest.approx(-1.0)


def test_edge_check_of_a_loop_that_slips_at_once_is_undecided(slow, monkeypatch):
    monkeypatch.setattr(locked, "CHECK_KICK", 0.3)
    check = locked.edge_agreement(slow, RATIO, 0.0, 105.0, cycles=800)
    assert check["compared"] < locked.CHECK_LEAST
    assert check["difference_ps"] is None and check["edge_peak_ps"] is None
