# ----------------------------------------------------------------------------
# test_plant.py   Known-answer cases for the event-driven plant
# ----------------------------------------------------------------------------

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import lock
from model import loop_math
from model.accumulator import Accumulator, drive, gain_word, split, start_word
from model.analysis import fold_pattern
from model.params import PUMP_CODES, CornerParams
from model.plant import Noise, Plant, balance_offset

CORNER = ROOT / "tests" / "cases" / "corner_synthetic.json"
PS = 1e-12
T_VCO = 125e-12     # band 17 at vmid


@pytest.fixture(scope="module")
def params():
    return CornerParams.load(CORNER)


@pytest.fixture(scope="module")
def flat(params):
    """Pump without compliance slope or offset."""
    return dataclasses.replace(params, pump_up_slope=[0.0] * PUMP_CODES, pump_dn_slope=[0.0] * PUMP_CODES,
                               pfd_offset=0.0)


def run_until(plant, kind, count=1):
    events = []
    while count:
        event = plant.next_event()
        events.append(event)
        count -= event.kind == kind
    return events


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def test_filter_step_against_closed_form(flat):
    # ring stopped, so the up source stays on from the first ref edge
    plant = Plant(flat, band=17, vctrl=0.3, en=False, first_ref=1e-9)
    current = 9.5e-6
    c_total = 11.7e-12
    tau = 20e3 * 11e-12 * 0.7e-12 / c_total
    for _ in range(6):
        run_until(plant, "ref_rise")
        t = plant.time - 1e-9
        expected = 0.3 + current * (t / c_total + 20e3 * (11 / 11.7) ** 2 * (1 - math.exp(-t / tau)))
        assert plant.vctrl == pytest.approx(expected, abs=1e-9)
    assert plant.charge == pytest.approx(current * (plant.time - 1e-9), rel=1e-9)


def test_filter_relaxes_without_current(flat):
    plant = Plant(flat, band=17, vctrl=0.40, zero=0.30, en=False, first_ref=5e-9)
    run_until(plant, "ref_rise")
    tau = 20e3 * 11e-12 * 0.7e-12 / 11.7e-12
    mean = (0.7 * 0.40 + 11 * 0.30) / 11.7
    difference = 0.10 * math.exp(-5e-9 / tau)
    assert plant.vctrl == pytest.approx(mean + 11 / 11.7 * difference, abs=1e-12)
    assert plant.zero == pytest.approx(mean - 0.7 / 11.7 * difference, abs=1e-12)


@pytest.mark.parametrize("leak", [20e-9, -20e-9])
def test_ring_leak_charges_the_filter(flat, leak):
    # no pump pulse with the ring stopped and no reference: vctrl ramps by leak / C
    case = dataclasses.replace(flat, vctrl_leak=leak)
    plant = Plant(case, band=17, vctrl=0.3, zero=0.3, en=False, first_ref=10e-9)
    run_until(plant, "ref_rise")
    c_total = 11.7e-12
    t = plant.time
    expected = 0.3 + leak * (t / c_total + 20e3 * (11 / 11.7) ** 2 * (1 - math.exp(-t / (20e3 * 11e-12 * 0.7e-12 / c_total))))
    assert plant.vctrl == pytest.approx(expected, abs=1e-9)
    assert (plant.vctrl - 0.3) * leak > 0


def test_hold_sets_vctrl_and_zero_follows(params):
    plant = Plant(params, band=17, vctrl=0.2, zero=0.2, hold=3, en=False, first_ref=2.2e-7)
    run_until(plant, "ref_rise")
    assert plant.vctrl == 0.40
    assert plant.zero == pytest.approx(0.40 - 0.20 * math.exp(-1), rel=1e-9)
    assert plant.charge == 0.0


def test_window_flags(params):
    plant = Plant(params, band=17, vctrl=0.35, en=False)
    for vctrl, flags in ((0.10, (True, False)), (0.60, (False, True)), (0.35, (False, False))):
        plant.vctrl = vctrl
        assert plant.vwin() == flags


# ----------------------------------------------------------------------------
# VCO, divider and DTC
# ----------------------------------------------------------------------------

def held_plant(params, code=10, **extra):
    return Plant(params, band=17, vctrl=0.35, hold=2, p=8, s=1, code=code, first_div=2e-9,
                 first_ref=50e-9, **extra)


def test_edges_at_constant_frequency(params):
    plant = held_plant(params)
    events = [event for event in run_until(plant, "div_rise", 6) if event.kind.startswith("div")]
    rises = [e.time for e in events if e.kind == "div_rise"]
    falls = [e.time for e in events if e.kind == "div_fall"]
    assert rises[0] == pytest.approx(2e-9, abs=1e-18)
    np.testing.assert_allclose(np.diff(rises), 3.125e-9, atol=0.01 * PS)
    np.testing.assert_allclose(np.array(falls) - rises[:len(falls)], 375 * PS, atol=0.01 * PS)
    fb = plant.record().fb_all
    np.testing.assert_allclose(fb - rises[:len(fb)], (60 + 1.69 * 10) * PS, atol=0.01 * PS)


def test_count_takes_effect_one_edge_later(params):
    plant = held_plant(params)
    rises = []
    while len(rises) < 7:
        event = plant.next_event()
        if event.kind == "div_rise":
            rises.append(event.time)
        if event.kind == "div_fall" and len(rises) == 3:
            plant.p, plant.s = 8, 2
            plant.code = 40
    counts = np.round(np.diff(rises) / T_VCO, 6)
    assert list(counts) == [25, 25, 25, 26, 26, 26]
    record = plant.record()
    assert list(record.n_all[1:6]) == [25, 25, 25, 26, 26]
    assert list(record.code_all[:6]) == [10, 10, 10, 40, 40, 40]


def test_swallow_code_three_counts_as_two(params):
    plant = held_plant(params)
    plant.s = 3
    rises = [e.time for e in run_until(plant, "div_rise", 3) if e.kind == "div_rise"]
    assert np.diff(rises) == pytest.approx([26 * T_VCO] * 2, abs=0.01 * PS)


def test_output_phase_samples(params):
    plant = held_plant(params, phase_samples=4)
    run_until(plant, "ref_rise", 4)
    record = plant.record()
    np.testing.assert_allclose(np.diff(record.phase_times), 0.8e-9, rtol=1e-9)
    np.testing.assert_allclose(np.diff(record.phase), 0.8e-9 * params.frequency(17, 0.35), rtol=1e-9)


# ----------------------------------------------------------------------------
# PFD, pump and sampler
# ----------------------------------------------------------------------------

def one_pair(params, offset):
    """Net pump charge of one ref edge at 10 ns and one fb edge offset from it."""
    first_div = 10e-9 + offset - params.dtc_delay[0]
    plant = Plant(params, band=17, vctrl=0.35, p=8, s=1, code=0, first_div=first_div,
                  ref_edges=[10e-9], start=9e-9)
    run_until(plant, "div_fall")
    return plant.charge


@pytest.mark.parametrize("offset", [20 * PS, -20 * PS, 3 * PS, -7 * PS])
def test_net_charge_follows_phase_error(flat, offset):
    assert one_pair(flat, offset) == pytest.approx(9.5e-6 * offset, rel=1e-6)


@pytest.mark.parametrize("scale_up, scale_down", [(1.0, 1.2), (1.2, 1.0)])
def test_net_charge_with_unequal_currents(flat, scale_up, scale_down):
    up, down = 9.5e-6 * scale_up, 9.5e-6 * scale_down
    pumps = dataclasses.replace(flat, pump_up=[u * scale_up for u in flat.pump_up],
                                pump_dn=[d * scale_down for d in flat.pump_dn])
    reset = pumps.pfd_reset
    lag, lead = 15 * PS, -15 * PS
    assert one_pair(pumps, lag) == pytest.approx(up * (lag + reset) - down * reset, rel=1e-6)
    assert one_pair(pumps, lead) == pytest.approx(up * reset - down * (reset - lead), rel=1e-6)

    # the plant's skew puts the balance at pfd_offset, here zero
    balance = balance_offset(up, down, reset)
    assert balance == pytest.approx(reset * (down - up) / min(up, down), rel=1e-12)
    assert one_pair(pumps, 0.0) == pytest.approx(0.0, abs=1e-21)


def test_pfd_offset_moves_the_balance(flat):
    shifted = dataclasses.replace(flat, pfd_offset=-2 * PS)
    assert one_pair(shifted, -2 * PS) == pytest.approx(0.0, abs=1e-21)
    assert one_pair(shifted, 0.0) == pytest.approx(9.5e-6 * 2 * PS, rel=1e-6)


def decision(params, offset, bbtrim):
    first_div = 10e-9 + offset - params.dtc_delay[0]
    plant = Plant(params, band=17, vctrl=0.35, p=8, s=1, code=0, bbtrim=bbtrim,
                  first_div=first_div, ref_edges=[10e-9], start=9e-9)
    return [e.value for e in run_until(plant, "early") if e.kind == "early"][0]


@pytest.mark.parametrize("offset, bbtrim, early", [
    (-2 * PS, 32, 1),
    (2 * PS, 32, 0),
    (2 * PS, 40, 1),       # threshold 2.24 ps
    (2.5 * PS, 40, 0),
    (-2 * PS, 24, 0),      # threshold -2.24 ps
    (-2.5 * PS, 24, 1),
])
def test_sampler_with_trim(params, offset, bbtrim, early):
    assert decision(params, offset, bbtrim) == early


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def locked_plant(params, step, ratio=(25, 3, 5), **extra):
    n_int, k, m = ratio
    target = (n_int + k / m) * params.f_ref
    accumulator = Accumulator(n_int, k, m, gain_word(params, target))
    word = start_word(accumulator)
    vctrl = brentq(lambda v: params.frequency(17, v) - target, 0.15, 0.55)
    first_div = 2e-9 - step - params.dtc_delay[word["code"]]
    plant = Plant(params, band=17, vctrl=vctrl, icp=3, first_ref=2e-9, first_div=first_div,
                  **word, **extra)
    return plant, accumulator, vctrl


def test_small_step_follows_loop_equations(flat):
    step = 10 * PS
    plant, accumulator, vctrl = locked_plant(flat, step, ratio=(25, 0, 1))
    drive(plant, accumulator, 1.5e-6)
    record = plant.record()
    loop = loop_math.Loop(icp=9.5e-6, r1=flat.r1, c1=flat.c1, c2=flat.c2,
                          kvco=flat.local_slope(17, vctrl), n=25)
    linear = -step * loop_math.error_step(loop, record.ref - record.ref[0])
    assert np.max(np.abs(record.error - linear)) < 0.03 * step
    assert np.min(record.error) == pytest.approx(np.min(linear), rel=0.05)


def test_dtc_cancels_the_residue(params):
    plant, accumulator, _ = locked_plant(params, 15 * PS)
    drive(plant, accumulator, 1.5e-6)
    record = plant.record()
    assert lock.count_misses(record.n[-50:], 25, 3, 5) == 0
    assert np.ptp(fold_pattern(record.error[-160:], 5)) < 1.69 * PS
    assert np.mean(record.error[-160:]) == pytest.approx(params.pfd_offset, abs=0.05 * PS)


def test_late_code_leaves_a_sawtooth(params):
    plant, accumulator, _ = locked_plant(params, 15 * PS)
    drive(plant, accumulator, 1.0e-6, code_delay=1)
    record = plant.record()
    assert np.ptp(fold_pattern(record.error[-160:], 5)) > 50 * PS


# ----------------------------------------------------------------------------
# Accumulator mirror
# ----------------------------------------------------------------------------

def test_accumulator_sequence_at_25_6():
    accumulator = Accumulator(25, 3, 5, 76 * 256)
    assert [accumulator.step() for _ in range(10)] == [(25, 0), (26, 46), (25, 15), (26, 61), (26, 30)] * 2


def test_accumulator_reduces_and_zero_numerator():
    first, second = Accumulator(25, 3, 5, 19456), Accumulator(25, 6, 10, 19456)
    assert [first.step() for _ in range(5)] == [second.step() for _ in range(5)]
    zero = Accumulator(22, 0, 7, 19456)
    assert {zero.step() for _ in range(7)} == {(22, 0)}
    assert split(26) == (8, 2) and split(19) == (6, 1)


def test_accumulator_saturates():
    accumulator = Accumulator(24, 1022, 1023, 0x7FFF)
    assert max(accumulator.step()[1] for _ in range(4)) == 127


@pytest.mark.parametrize("ratio", [(25, 5, 5), (25, 1, 0), (25, -1, 5)])
def test_accumulator_refuses(ratio):
    with pytest.raises(ValueError):
        Accumulator(*ratio, 19456)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_white_vco_jitter_accumulates(params):
    plant = held_plant(params, noise=Noise(vco_jitter=1 * PS), seed=3)
    rises = [e.time for e in run_until(plant, "div_rise", 2001) if e.kind == "div_rise"]
    spread = np.std(np.diff(rises))
    assert spread == pytest.approx(math.sqrt(25) * PS, rel=0.08)


def test_reference_jitter(params):
    plant = Plant(params, band=17, vctrl=0.35, en=False, first_ref=1e-9,
                  noise=Noise(ref_jitter=2 * PS), seed=5)
    edges = np.array([e.time for e in run_until(plant, "ref_rise", 2000) if e.kind == "ref_rise"])
    deviation = edges - (1e-9 + np.arange(edges.size) / params.f_ref)
    assert np.std(deviation) == pytest.approx(2 * PS, rel=0.08)


def test_noise_is_seeded(params):
    def run(seed):
        noise = Noise(ref_jitter=1 * PS, vco_jitter=0.1 * PS, vco_flicker_corner=1e6,
                      pump_density=1e-22)
        plant, accumulator, _ = locked_plant(params, 0.0, noise=noise, seed=seed)
        drive(plant, accumulator, 0.2e-6)
        return plant.record().error

    first, again, other = run(7), run(7), run(8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other, atol=0.01 * PS)


@pytest.mark.parametrize("field", ["ref_jitter", "vco_jitter", "pump_density"])
def test_noise_refuses_negative(field):
    with pytest.raises(ValueError):
        Noise(**{field: -1.0})


def test_reference_edges_must_rise(params):
    with pytest.raises(ValueError):
        Plant(params, band=17, vctrl=0.35, ref_edges=[2e-9, 1e-9])
