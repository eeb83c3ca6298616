# ----------------------------------------------------------------------------
# test_replay.py   Known-answer cases for the agreement replay
# ----------------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.accumulator import Accumulator, drive, gain_word, start_word
from model.params import CornerParams
from model.plant import Plant
from model.replay import Start, largest_difference_pct, replay

CORNER = ROOT / "tests" / "cases" / "corner_synthetic.json"
PS = 1e-12
STEP = 15 * PS
CYCLES = 60


@pytest.fixture(scope="module")
def params():
    return CornerParams.load(CORNER)


@pytest.fixture(scope="module")
def run(params):
    """A model run at 25.6 from a 15 ps step, standing in for a transistor run."""
    accumulator = Accumulator(25, 3, 5, gain_word(params, 25.6 * params.f_ref))
    word = start_word(accumulator)
    first_div = 2e-9 - STEP - params.dtc_delay[word["code"]]
    plant = Plant(params, band=17, vctrl=0.35, zero=0.35, icp=3, first_ref=2e-9,
                  first_div=first_div, **word)
    drive(plant, accumulator, (CYCLES + 5) / params.f_ref)
    record = plant.record()
    return {
        "start": Start(band=17, vctrl=0.35, zero=0.35, icp=3, first_fb=record.fb_all[0]),
        "ref": record.ref[:CYCLES],
        "codes": list(record.code_all[:CYCLES + 1]),
        "counts": list(record.n_all[1:CYCLES + 2]),
        "error": record.error[:CYCLES],
    }


# ----------------------------------------------------------------------------
# Replay
# ----------------------------------------------------------------------------

def test_replay_reproduces_its_own_run(params, run):
    error = replay(params, run["start"], run["ref"], run["codes"], run["counts"])
    assert error.size == CYCLES
    assert error[0] == pytest.approx(-STEP, abs=1e-18)
    assert largest_difference_pct(error, run["error"], STEP) < 1e-4


def test_replay_sees_a_moved_first_edge(params, run):
    moved = dataclasses.replace(run["start"], first_fb=run["start"].first_fb + 1 * PS)
    error = replay(params, moved, run["ref"], run["codes"], run["counts"])
    assert error[0] - run["error"][0] == pytest.approx(1 * PS, abs=1e-18)
    assert largest_difference_pct(error, run["error"], STEP) == pytest.approx(100 / 15, rel=0.01)


def test_replay_sees_the_pump_current(params, run):
    doubled = dataclasses.replace(params, pump_effective=2 * params.pump_effective)
    error = replay(doubled, run["start"], run["ref"], run["codes"], run["counts"])
    assert largest_difference_pct(error, run["error"], STEP) > 20


def test_replay_sees_a_wrong_code(params, run):
    codes = list(run["codes"])
    codes[10] += 3
    error = replay(params, run["start"], run["ref"], codes, run["counts"])
    assert error[10] - run["error"][10] == pytest.approx(3 * 1.69 * PS, rel=1e-6)


@pytest.mark.parametrize("change", [
    lambda r: r.update(codes=r["codes"][:1] + [128] + r["codes"][2:]),
    lambda r: r.update(codes=r["codes"][:1] + [2.0] + r["codes"][2:]),
    lambda r: r.update(counts=r["counts"][:CYCLES - 2]),
    lambda r: r.update(codes=[]),
    lambda r: r.update(ref=r["ref"][::-1]),
    lambda r: r.update(ref=np.append(r["ref"][:-1], np.nan)),
])
def test_replay_refuses_bad_input(params, run, change):
    values = dict(run)
    change(values)
    with pytest.raises(ValueError):
        replay(params, values["start"], values["ref"], values["codes"], values["counts"])


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step", [15 * PS, -15 * PS])
def test_largest_difference(step):
    model = np.array([0.0, 1.0, -2.0, 0.5]) * PS
    transistors = np.array([0.0, 0.0, 1.0, 0.5]) * PS
    assert largest_difference_pct(model, transistors, step) == pytest.approx(20.0, rel=1e-12)
    assert largest_difference_pct(transistors, model, step) == pytest.approx(20.0, rel=1e-12)


@pytest.mark.parametrize("model, transistors, step", [
    ([0.0, 1.0], [0.0], STEP),
    ([], [], STEP),
    ([0.0, np.nan], [0.0, 0.0], STEP),
    ([0.0, 1.0], [0.0, 1.0], 0.0),
    ([0.0, 1.0], [0.0, 1.0], np.inf),
])
def test_comparison_refuses(model, transistors, step):
    with pytest.raises(ValueError):
        largest_difference_pct(model, transistors, step)
