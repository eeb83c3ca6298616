# ----------------------------------------------------------------------------
# test_noise.py   Known answers for the noise runs and jitter model
# ----------------------------------------------------------------------------

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import noise_runs  # noqa: E402
from model import noise  # noqa: E402
from model.loop_math import FIRST_CUT, Loop, bandwidth_hz  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Impulse sensitivity from a constructed ring
# ----------------------------------------------------------------------------

PERIOD = 125e-12
LEVEL = 0.35


def true_sensitivity(phase):
    """rad/C, positive for an advance: larger near the rise than the fall."""
    return 1e12 * (0.1 + np.sin(2 * np.pi * (phase - 0.7))) + 3e11 * np.cos(4 * np.pi * phase)


def constructed_ring(kicks, stop, step=0.25e-12, drift=0.0):
    """Three sines a third of a cycle apart, each phase stepped by every kick.

    A kick at phase p (cycles after a rising crossing, counting the earlier
    kicks' shifts) adds sensitivity(p) * charge to the phase over the kick's
    width, and the period drifts slowly by drift (relative) over the run.
    """
    def base(at):
        return 2 * np.pi * at / PERIOD * (1 + drift * (at / stop) ** 2)

    t = np.arange(0, stop, step)
    phase = base(t)
    shifted = 0.0
    for _, charge, at in sorted(kicks, key=lambda kick: kick[2]):
        kicked_phase = ((base(at) + shifted) / (2 * np.pi)) % 1.0
        shift = true_sensitivity(kicked_phase) * charge
        width = noise_runs.KICK_WIDTH
        phase = phase + shift * np.clip((t - at + width / 2) / width, 0.0, 1.0)
        shifted += shift
    return t, [LEVEL + 0.3 * np.sin(phase - 2 * np.pi * k / 3) for k in range(3)]


def test_isf_recovered_from_constructed_ring():
    start = 12 * PERIOD
    kicks = noise_runs.kick_plan(start, PERIOD)
    stop = kicks[-1][2] + noise_runs.CYCLES_PER_KICK * PERIOD
    t, phases_of = constructed_ring(kicks, stop, drift=2e-4)
    period, phases, sensitivity, residual = noise_runs.extract_isf(
        t, phases_of, LEVEL, kicks, start - PERIOD / 4)

    # the sine crosses the level rising at phase 0 of the kick phases
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert residual < 20e-15
    expected = true_sensitivity(phases)
    assert np.max(np.abs(sensitivity - expected)) < 0.01 * np.max(np.abs(expected))


def test_isf_sign_of_an_advance():
    start = 12 * PERIOD
    kicks = [("ph0", 3e-15, start + k * 4 * PERIOD + 0.2 * PERIOD) for k in range(6)]
    stop = kicks[-1][2] + 4 * PERIOD
    t = np.arange(0, stop, 0.25e-12)
    phase = 2 * np.pi * t / PERIOD + sum(np.where(t >= at, 0.05, 0.0) for _, _, at in kicks)
    phases_of = [LEVEL + 0.3 * np.sin(phase - 2 * np.pi * k / 3) for k in range(3)]
    _, _, sensitivity, _ = noise_runs.extract_isf(t, phases_of, LEVEL, kicks, start - PERIOD / 4)
    assert np.allclose(sensitivity, 0.05 / 3e-15, rtol=0.01)


def test_edge_steps_known_steps():
    kicks = np.array([1.0, 2.0, 3.0]) * 1e-9
    steps = np.array([0.5e-12, -0.3e-12, 0.1e-12])
    sets = []
    for offset in (0.0, 20e-12, 40e-12):
        times = np.arange(0.5e-9, 4e-9, PERIOD) + offset
        times = times + sum(np.where(times > at, step, 0.0) for at, step in zip(kicks, steps))
        sets.append(times)
    found, residual = noise_runs.edge_steps(sets, kicks, 1.5 * PERIOD)
    assert np.allclose(found, steps, atol=1e-16)
    assert residual < 1e-16


def test_edge_steps_garbled_input_fails():
    with pytest.raises(ValueError):
        noise_runs.edge_steps([np.array([1e-9, 0.9e-9, 1.1e-9])], [0.5e-9], 1e-12)
    with pytest.raises(ValueError):
        noise_runs.edge_steps([np.arange(0, 2e-9, PERIOD)], [1e-9, 0.8e-9], 1e-12)
    with pytest.raises(ValueError):
        noise_runs.extract_isf(np.arange(0, 1e-9, 1e-12), [np.zeros(1000)] * 3, LEVEL,
                               [("ph0", 3e-15, 0.5e-9)], 0.4e-9)


def test_linearity_slope():
    kicks = noise_runs.kick_plan(0.0, PERIOD)
    doubled = [index for index, (node, charge, _) in enumerate(kicks)
               if node == "ph0" and charge > noise_runs.KICK_CHARGE]
    assert len(doubled) >= 2
    phases = np.array([at / PERIOD % 1.0 for _, _, at in kicks])
    for factor in (1.0, 1.5):
        sensitivity = true_sensitivity(phases)
        sensitivity[doubled] *= factor
        assert noise_runs.linearity(kicks, sensitivity) == pytest.approx(factor, rel=1e-3)


def test_doubled_kick_repeats_its_partner_phase():
    kicks = noise_runs.kick_plan(0.0, PERIOD)
    ring = [(charge, at / PERIOD % 1.0) for node, charge, at in kicks if node == "ph0"]
    for (charge, phase), (before_charge, before_phase) in zip(ring[1:], ring):
        if charge > noise_runs.KICK_CHARGE:
            assert before_charge == noise_runs.KICK_CHARGE
            assert phase == pytest.approx(before_phase, abs=1e-6)


def test_charge_swing_of_a_sine():
    t = np.linspace(0, 4 * PERIOD, 4001)
    capacitance, amplitude = 100e-15, 0.3
    voltage = LEVEL + amplitude * np.sin(2 * np.pi * t / PERIOD)
    current = capacitance * np.gradient(voltage, t)
    q_max = noise_runs.charge_swing(t, current, voltage, 0.0, PERIOD)
    assert q_max == pytest.approx(2 * amplitude * capacitance, rel=1e-3)


# ----------------------------------------------------------------------------
# DTC edge jitter
# ----------------------------------------------------------------------------

def test_ramp_jitter_hand_number():
    # sqrt(1e-24 * 100e-12 / 2) / 10e-6 = 0.7071 ps
    assert noise_runs.ramp_jitter(1e-24, 100e-12, 10e-6) == pytest.approx(0.7071e-12, rel=1e-3)
    with pytest.raises(ValueError):
        noise_runs.ramp_jitter(1e-24, 0.0, 10e-6)


def test_node_window_integrating_and_leaky():
    assert noise_runs.node_window(100e-12, 10e-6, 1e10, 0.0) == (100e-12, 100e-12)
    # C = 1 fF, g = 100 uS, so tau = 10 ps against a 100 ps window
    white, flicker = noise_runs.node_window(100e-12, 10e-6, 1e10, 1e-4)
    assert white == pytest.approx(5e-12, rel=1e-3)
    assert flicker == pytest.approx(10e-12, rel=1e-3)


# ----------------------------------------------------------------------------
# Hajimiri and Lee's formula
# ----------------------------------------------------------------------------

def test_hajimiri_lee_hand_number():
    # 0.25 * 1e-22 / (2 * (100e-15)^2 * (2 pi 1e6)^2) = 3.166e-11, -105.0 dBc/Hz
    ssb = noise.hajimiri_lee(0.5, 1e-22, 100e-15, 1e6)
    assert ssb == pytest.approx(3.166e-11, rel=1e-3)
    assert noise.dbc(ssb) == pytest.approx(-105.0, abs=0.01)


def test_hajimiri_lee_offset_in_rad_per_second():
    # with the offset in Hz the same numbers read 16 dB too high
    in_rad = noise.hajimiri_lee(0.5, 1e-22, 100e-15, 1e6)
    in_hz = 0.5 ** 2 * 1e-22 / (2 * (100e-15) ** 2 * 1e6 ** 2)
    assert noise.dbc(in_hz) - noise.dbc(in_rad) == pytest.approx(15.96, abs=0.01)
    assert noise.dbc(in_rad) < noise.dbc(in_hz) - 15


# ----------------------------------------------------------------------------
# Ring phase noise from a constructed noise field
# ----------------------------------------------------------------------------

def constructed_noise():
    phase = np.linspace(0, 1, 400, endpoint=False)
    q_max = 100e-15
    points = 12
    flat = [1e-22] * points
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
                "stage": {"role": "stage", "nodes": {"ph0": -1}, "white": flat,
                          "flicker": [1e-21] * points},
            },
        },
        "pump": {"on_white": 0.0, "on_flicker": 0.0, "off_white": 0.0, "off_flicker": 0.0,
                 "on_time": 40e-12},
        "dtc": {"jitter": 0.0, "flicker": 0.0},
        "r1": {"temperature": 298.15},
        "reference": {"frequency": 312.5e6, "floor_dbc_hz": -300.0, "flicker_corner_hz": 0.0},
    }


def test_ring_white_and_flicker_hand_numbers():
    field = constructed_noise()
    ring = field["ring"]
    offset = np.array([1e6])
    rad = 2 * np.pi * 1e6

    # Gamma_rms^2 = 0.2^2 + 1/2 and Gamma_0 = 0.2 (sign does not matter), three stages
    white = 3 * 0.54 * 1e-22 / (2 * 100e-15 ** 2 * rad ** 2)
    flicker = 3 * 0.04 * 1e-21 / (2 * 100e-15 ** 2 * rad ** 2)
    total = noise.ring_phase_noise(ring, offset, field["flicker_hz"])
    assert total[0] == pytest.approx(white + flicker, rel=2e-3)
    ten = noise.ring_phase_noise(ring, offset, field["flicker_hz"], 10)
    assert ten[0] == pytest.approx(white + 10 * flicker, rel=2e-3)


def test_shared_source_sums_over_the_stages():
    field = constructed_noise()
    ring = field["ring"]
    source = ring["sources"]["stage"]
    source["role"] = "shared"

    # the three stages' sines cancel and leave three times the 0.2 offset
    effective, _ = noise.effective_isf(ring, source, "white")
    assert np.allclose(effective, -0.6, atol=2e-3)


def test_foot_and_node_terms_add_with_their_signs():
    field = constructed_noise()
    ring = field["ring"]
    source = ring["sources"]["stage"]
    source["nodes"] = {"ph0": -1, "foot": 1}
    effective, _ = noise.effective_isf(ring, source, "white")
    phase = np.array(ring["bias_phase"])
    assert np.allclose(effective, -(0.2 + np.sin(2 * np.pi * phase)) - 0.3, atol=2e-3)


def test_vco_scaled_to_output_frequency():
    field = constructed_noise()
    offset = np.array([1e6, 1e7])
    at_8g = noise.vco_phase_noise(field, offset, 8e9)
    at_4g = noise.vco_phase_noise(field, offset, 4e9)
    assert np.allclose(at_4g / at_8g, 0.25)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_flat_phase_noise_integrates_to_hand_number():
    # 2 * 1e-10 * 155 MHz = 0.031 rad^2, so 0.17607 rad, 3.5029 ps at 8 GHz
    f = noise.band_grid()
    jitter = noise.integrated_jitter(f, np.full(f.size, 1e-10), 8e9)
    assert jitter == pytest.approx(3.5029e-12, rel=1e-4)


def test_integration_needs_the_whole_band():
    f = np.logspace(6, 8, 101)
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, np.full(f.size, 1e-10), 8e9)
    f = noise.band_grid()
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, np.full(f.size, -1e-10), 8e9)
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, np.full(f.size - 1, 1e-10), 8e9)


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------

LOW, HIGH = 1e3, 3e9


def test_vco_high_passed():
    loop = FIRST_CUT
    assert noise.vco_shaping(loop, LOW) < 1e-8
    assert noise.vco_shaping(loop, HIGH) == pytest.approx(1.0, rel=1e-3)


def test_reference_low_passed_with_gain_n():
    loop = FIRST_CUT
    assert noise.reference_shaping(loop, LOW) == pytest.approx(loop.n ** 2, rel=1e-4)
    assert noise.reference_shaping(loop, HIGH) < 1e-4 * loop.n ** 2


def test_pump_is_a_phase_error_of_two_pi_over_icp():
    loop = FIRST_CUT
    expected = (2 * np.pi * loop.n / loop.icp) ** 2
    assert noise.pump_shaping(loop, LOW) == pytest.approx(expected, rel=1e-4)
    assert noise.pump_shaping(loop, HIGH) < 1e-4 * expected


def test_r1_asymptotes():
    loop = FIRST_CUT
    c_total = loop.c1 + loop.c2

    # inside the loop: 2 pi N C1 s / I_cp
    low = (2 * np.pi * loop.n * loop.c1 * 2 * np.pi * LOW / loop.icp) ** 2
    assert noise.r1_shaping(loop, LOW) == pytest.approx(low, rel=1e-3)

    # outside: the divider and the filter pole in front of the free VCO
    pole = 2 * np.pi * HIGH * loop.r1 * loop.c1 * loop.c2 / c_total
    high = (loop.c1 / c_total * loop.kvco / HIGH) ** 2 / (1 + pole ** 2)
    assert noise.r1_shaping(loop, HIGH) == pytest.approx(high, rel=1e-3)


def test_sources_at_low_and_high_offset():
    field = constructed_noise()
    field["reference"]["floor_dbc_hz"] = -150.0
    field["pump"].update(on_white=1e-23, off_white=1e-27)
    field["dtc"]["jitter"] = 0.5e-12
    loop = FIRST_CUT
    spectra = noise.phase_noise_by_source(field, loop, np.array([LOW, HIGH]))

    # reference: N^2 times -150 dBc/Hz inside, far below it outside
    assert noise.dbc(spectra["reference"][0]) == pytest.approx(-150 + 20 * math.log10(loop.n), abs=0.01)
    assert spectra["reference"][1] < 1e-4 * spectra["reference"][0]

    # DTC: white edge jitter of 0.5 ps at f_ref, N^2 inside
    f_ref = 312.5e6
    inside = (2 * np.pi * f_ref) ** 2 * 2 * 0.5e-12 ** 2 / f_ref / 2 * loop.n ** 2
    assert spectra["dtc"][0] == pytest.approx(inside, rel=1e-3)

    # pump: white noise of the on window only, plus the off state
    duty = 40e-12 * f_ref
    pump = (duty * 1e-23 + (1 - duty) * 1e-27) / 2 * (2 * np.pi * loop.n / loop.icp) ** 2
    assert spectra["pump"][0] == pytest.approx(pump, rel=1e-3)
    assert spectra["pump"][1] < 1e-4 * spectra["pump"][0]

    # VCO: suppressed inside, free outside
    free = noise.vco_phase_noise(field, np.array([LOW, HIGH]), loop.n * f_ref)
    assert spectra["vco"][0] < 1e-8 * free[0]
    assert spectra["vco"][1] == pytest.approx(free[1], rel=1e-3)


# ----------------------------------------------------------------------------
# Worst setting and inputs
# ----------------------------------------------------------------------------

def test_worst_loop_in_both_orders():
    field = constructed_noise()
    field["reference"]["floor_dbc_hz"] = -140.0
    narrow = Loop(19e-6, 20e3, 11e-12, 0.7e-12, 1.0e9, 25.6)
    wide = Loop(19e-6, 20e3, 11e-12, 0.7e-12, 1.4e9, 20.0)
    assert bandwidth_hz(narrow) < bandwidth_hz(wide)
    worst_a, report_a = noise.worst_loop(field, [narrow, wide])
    worst_b, report_b = noise.worst_loop(field, [wide, narrow])
    assert worst_a == worst_b
    assert report_a["kit_flicker"]["total"] == report_b["kit_flicker"]["total"]
    other = wide if worst_a == narrow else narrow
    assert noise.jitter_report(field, other)["kit_flicker"]["total"] < report_a["kit_flicker"]["total"]


def test_margin_figure_is_never_below_the_kit_figure():
    report = noise.jitter_report(constructed_noise(), FIRST_CUT)
    assert report["flicker_x10"]["total"] > report["kit_flicker"]["total"]
    assert set(report["kit_flicker"]) == set(noise.SOURCES) | {"total"}


@pytest.mark.parametrize("garble", [
    lambda field: field.pop("ring"),
    lambda field: field["ring"].pop("q_max"),
    lambda field: field["ring"]["isf"]["ph0"]["sensitivity"].__setitem__(3, float("nan")),
    lambda field: field["ring"]["sources"]["stage"]["white"].pop(),
    lambda field: field["ring"]["sources"]["stage"].__setitem__("role", "stages"),
    lambda field: field["ring"]["sources"]["stage"].__setitem__("nodes", {"ph1": 1}),
    lambda field: field["pump"].__setitem__("on_white", "1e-23"),
    lambda field: field["dtc"].__setitem__("jitter", -1e-12),
    lambda field: field["ring"].__setitem__("bias_phase", [0.0, 0.2, 0.5, 0.9]),
])
def test_missing_or_garbled_field_fails(garble):
    field = copy.deepcopy(constructed_noise())
    garble(field)
    with pytest.raises(ValueError):
        noise.jitter_report(field, FIRST_CUT)


def test_garbled_case_file_fails():
    text = (CASES / "noise_garbled.json").read_text()
    with pytest.raises((ValueError, json.JSONDecodeError)):
        noise.check(json.loads(text))


def test_white_and_flicker_split():
    f = np.logspace(6, 8, 5)
    white, flicker = noise_runs.white_and_flicker(f, 2e-23 + 5e-23 * 1e6 / f)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(5e-23, rel=1e-6)


def test_top_instance_follows_the_top():
    line, nets = noise_runs.top_instance("xlpf", {"vss": "0"})
    assert line == "xlpf vctrl 0 lpf"
    assert nets == ["vctrl", "0"]
    with pytest.raises(noise_runs.BenchError):
        noise_runs.top_instance("xnokit", {})


def test_linearity_at_measured_phases():
    kicks = noise_runs.kick_plan(0.0, PERIOD)
    doubled = [index for index, (node, charge, _) in enumerate(kicks)
               if node == "ph0" and charge > noise_runs.KICK_CHARGE]
    phases = np.array([at / PERIOD % 1.0 for _, _, at in kicks])
    phases[doubled] += 0.03
    for factor in (1.0, 0.5):
        sensitivity = true_sensitivity(phases)
        sensitivity[doubled] *= factor
        assert noise_runs.linearity(kicks, sensitivity, phases) == pytest.approx(factor, rel=0.02)


def test_linearity_needs_enough_single_kicks():
    with pytest.raises(ValueError):
        noise_runs.isf_fit([0.1, 0.2, 0.3], [1.0, 2.0, 3.0])


def test_kick_glitch_is_dropped():
    t = np.linspace(0, 200e-12, 20001)
    wave_of = np.where(t < 50e-12, 0.0, 0.7)
    glitch = (t > 120e-12) & (t < 123e-12)
    wave_of = np.where(glitch, 0.0, wave_of)
    rises, falls = noise_runs.clean_crossings(t, wave_of, 0.35)
    assert rises.size == 1 and rises[0] == pytest.approx(50e-12, abs=0.1e-12)
    assert falls.size == 0


def test_real_edges_are_kept():
    t = np.linspace(0, 200e-12, 20001)
    wave_of = np.where((t > 50e-12) & (t < 110e-12), 0.7, 0.0)
    rises, falls = noise_runs.clean_crossings(t, wave_of, 0.35)
    assert rises.size == 1 and falls.size == 1
