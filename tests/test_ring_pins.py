# ----------------------------------------------------------------------------
# test_ring_pins.py   Known-answer cases for the ring's pin currents
# ----------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import convergence  # noqa: E402
from measure import cycle  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = 125e-12

# ngspice-45 wrdata of every vector of the ring's start deck (tt, 105 C,
# band 17, vctrl 0.3539 V), cut to ten columns. ngspice writes time twice.
START = ROOT / "tests" / "cases" / "ring_start_all.txt"
START_GARBLED = ROOT / "tests" / "cases" / "ring_start_garbled.txt"


def ring_cells():
    return SimpleNamespace(cells=(ROOT / "circuits" / "vco.sp").read_text())


def sampled(count=400, cycles=3):
    t = np.linspace(0.0, cycles * PERIOD, count * cycles + 1)
    return t, 2 * np.pi * t / PERIOD


# ----------------------------------------------------------------------------
# cycle means
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, swing", [(0.3, 0.1), (-0.3, 0.7), (2.0, -1.5)])
def test_mean_of_offset_sine(offset, swing):
    phases = np.arange(40) / 40
    values = offset + swing * np.sin(2 * np.pi * phases) + 0.2 * swing * np.cos(6 * np.pi * phases)
    assert cycle.cycle_mean(phases, values) == pytest.approx(offset, abs=1e-12)


def test_mean_of_uneven_samples_joins_the_cycle():
    # a triangle 0 -> 1 at 0.25 -> 0 at 0.5, flat after; mean 0.25
    phases = np.array([0.0, 0.1, 0.25, 0.4, 0.5, 0.75])
    values = np.array([0.0, 0.4, 1.0, 0.4, 0.0, 0.0])
    assert cycle.cycle_mean(phases, values) == pytest.approx(0.25)


def test_mean_of_quarter_duty_pulse():
    phases = np.arange(400) / 400
    values = np.where(phases < 0.25, 1.0, 0.0)
    assert cycle.cycle_mean(phases, values) == pytest.approx(0.25, abs=0.003)


@pytest.mark.parametrize("phases, values", [
    ([0.0, 0.3, 0.6], [1.0, np.nan, 2.0]),           # NaN
    ([0.0, 0.6, 0.3], [1.0, 2.0, 3.0]),              # not increasing
    ([0.2, 0.5, 1.0], [1.0, 2.0, 3.0]),              # past one cycle
    ([-0.1, 0.2, 0.5], [1.0, 2.0, 3.0]),             # before it
    ([0.0, 0.3, 0.6], [1.0, 2.0]),                   # lengths differ
    ([0.0, 0.5], [1.0, 2.0]),                        # too few
    ([0.0, 0.1, 0.2, 0.3], [1.0, 2.0, 3.0, 4.0]),    # 0.7 of the cycle unsampled
    ([], []),
])
def test_mean_garbled(phases, values):
    with pytest.raises(ValueError):
        cycle.cycle_mean(phases, values)


# ----------------------------------------------------------------------------
# bias points
# ----------------------------------------------------------------------------

def test_bias_points_of_a_closed_cycle():
    t, angle = sampled()
    foot = 0.1 + 0.05 * np.sin(3 * angle)
    tail = 0.01 + 0.002 * np.cos(angle)
    phases, found = cycle.bias_points(t, {"foot": foot, "tail": tail}, PERIOD, 2 * PERIOD, 20, 1e-3)
    assert np.allclose(phases, np.arange(20) / 20)
    assert np.allclose(found["foot"], 0.1 + 0.05 * np.sin(6 * np.pi * phases), atol=1e-5)
    assert np.allclose(found["tail"], 0.01 + 0.002 * np.cos(2 * np.pi * phases), atol=1e-6)


def test_gate_current_mean_through_bias_points():
    # a gate current linear in the foot voltage averages to g times its mean
    t, angle = sampled()
    foot = 0.12 + 0.05 * np.sin(3 * angle)
    phases, found = cycle.bias_points(t, {"foot": foot}, 0.4 * PERIOD, 1.4 * PERIOD, 30, 1e-3)
    current = -2e-9 * found["foot"]
    assert cycle.cycle_mean(phases, current) == pytest.approx(-2e-9 * 0.12, rel=1e-4)


def test_bias_points_of_a_cycle_that_does_not_close():
    t, angle = sampled()
    drifting = 0.1 + 0.05 * np.sin(3 * angle) + 0.02 * t / PERIOD
    with pytest.raises(ValueError, match="does not close"):
        cycle.bias_points(t, {"foot": drifting}, PERIOD, 2 * PERIOD, 20, 1e-3)


@pytest.mark.parametrize("start, end", [(-PERIOD, 0.5 * PERIOD), (2.5 * PERIOD, 3.5 * PERIOD),
                                        (PERIOD, PERIOD), (np.nan, PERIOD)])
def test_bias_points_outside_the_run(start, end):
    t, angle = sampled()
    with pytest.raises(ValueError):
        cycle.bias_points(t, {"foot": np.sin(angle)}, start, end, 20, 1e-3)


def test_bias_points_garbled():
    t, angle = sampled()
    with pytest.raises(ValueError):
        cycle.bias_points(t, {}, PERIOD, 2 * PERIOD, 20, 1e-3)
    with pytest.raises(ValueError):
        cycle.bias_points(t, {"foot": np.sin(angle)[:-1]}, PERIOD, 2 * PERIOD, 20, 1e-3)
    broken = np.sin(angle)
    broken[10] = np.nan
    with pytest.raises(ValueError):
        cycle.bias_points(t, {"foot": broken}, PERIOD, 2 * PERIOD, 20, 1e-3)
    with pytest.raises(ValueError):
        cycle.bias_points(t, {"foot": np.sin(angle)}, PERIOD, 2 * PERIOD, 2, 1e-3)


# ----------------------------------------------------------------------------
# the ring's pin devices
# ----------------------------------------------------------------------------

def test_pin_devices_of_the_ring():
    devices = blocks.pin_devices(ring_cells())
    assert devices["vctrl"]["name"] == "Nctl"
    assert devices["vctrl"]["nets"] == ["foot", "vctrl", "tail", "vss"]
    assert devices["vctrl"]["model"] == "nmos_slvt"
    assert devices["vfix"]["nets"] == ["foot", "vfix", "tail", "vss"]
    assert "nfin=2160" in devices["vfix"]["sizes"]
    assert devices["vfix"]["parts"][0] == "@n.xvco.nfix[igs]"


def test_pin_device_with_gates_swapped():
    text = ring_cells().cells.replace("Nfix  foot  vfix ", "Nfix  foot  vctrl ")
    with pytest.raises(BenchError, match="gate of Nfix"):
        blocks.pin_devices(SimpleNamespace(cells=text))


def test_pin_device_missing():
    text = "\n".join(line for line in ring_cells().cells.splitlines() if not line.startswith("Nctl"))
    with pytest.raises(BenchError, match="no device Nctl"):
        blocks.pin_devices(SimpleNamespace(cells=text))


def test_ring_nets_and_terminals():
    setup = ring_cells()
    assert blocks.ring_net(setup, "foot") == "v(xvco.foot)"
    assert blocks.ring_net(setup, "vfix") == "v(vfix_ring)"
    assert blocks.ring_net(setup, "vctrl") == "v(vctrl)"
    assert blocks.ring_net(setup, "vss") is None
    devices = blocks.pin_devices(setup)
    values = {"v(xvco.foot)": 0.11, "v(vctrl)": 0.35, "v(vfix_ring)": 0.31, "v(xvco.tail)": 0.013}
    volts = blocks.terminal_volts(setup, devices, values)
    assert volts == {"vctrl": (0.11, 0.35, 0.013, 0.0), "vfix": (0.11, 0.31, 0.013, 0.0)}


def test_device_deck_one_operating_point_a_point():
    setup = ring_cells()
    setup.head = lambda title, top=True: f"* {title}\n"
    devices = blocks.pin_devices(setup)
    points = [{"vctrl": (0.1, 0.35, 0.01, 0.0), "vfix": (0.1, 0.31, 0.01, 0.0)}] * 3
    deck = blocks.device_deck(setup, devices, points, 105)
    assert "Nfix vfix_d vfix_g vfix_s vfix_b nmos_lvt l=40n nfin=2160" in deck
    assert deck.count("\nop\n") == 3
    assert "alter vvctrl_g dc = 0.3500000" in deck
    assert 'echo "vfix_2 = $&value"' in deck
    assert "option temp=105" in deck


def test_first_row_of_the_start_deck():
    found = blocks.first_row(START)
    assert found["vctl#branch"] == pytest.approx(-2.17518211e-11)
    assert found["vfixm#branch"] == pytest.approx(1.63753483e-10)
    assert found["xvco.foot"] == pytest.approx(1.44302391e-05)
    assert found["time"] == 0.0


@pytest.mark.parametrize("path", [START_GARBLED, ROOT / "tests" / "cases" / "no_such_file.txt"])
def test_first_row_garbled_or_missing(path):
    with pytest.raises(BenchError):
        blocks.first_row(path)


# ----------------------------------------------------------------------------
# convergence table
# ----------------------------------------------------------------------------

DECK = "* a deck\n.include header.sp\n.option method=trap\nvdd vdd 0 0.7\n.end\n"


def test_rewrite_for_gear2_and_reltol():
    assert ".option method=gear maxord=2\n" in convergence.rewrite(DECK, "vco", "gear2")
    tight = convergence.rewrite(DECK, "vco", "reltol")
    assert ".option method=trap\n.option reltol=0.0001\n" in tight
    assert convergence.rewrite(DECK, "leak_ring_start", "reltol") == DECK
    assert convergence.rewrite(DECK, "vco", "half") == DECK


def test_rewrite_without_a_method_line_fails():
    with pytest.raises(BenchError):
        convergence.rewrite(DECK.replace(".option method=trap\n", ""), "vco", "gear2")


@pytest.mark.parametrize("value, reference, tolerance, expected", [
    (8.004, 8.0, ("rel", 1e-3), False),
    (8.0, 8.009, ("rel", 1e-3), True),
    (8.009, 8.0, ("rel", 1e-3), True),
    (1.05, 1.3, ("abs", 0.3), False),
    (1.3, 0.9, ("abs", 0.3), True),
    (0.9, 1.3, ("abs", 0.3), True),
])
def test_moved_both_orders(value, reference, tolerance, expected):
    assert convergence.moved(value, reference, tolerance) is expected


def test_bound_agreement():
    assert convergence.agreeing((1.0e-9, 0.2e-9), (0.2e-9, 0.2e-9))
    assert not convergence.agreeing((2.0e-9, 0.2e-9), (0.2e-9, 0.2e-9))
    assert not convergence.agreeing((0.2e-9, 0.2e-9), (2.0e-9, 0.2e-9))


@pytest.mark.parametrize("gear_half, expected", [(8.3138, True), (8.3050, True), (8.2950, False)])
def test_gear2_closes_on_the_bench_value(gear_half, expected):
    assert convergence.closes(8.2906, gear_half, 8.3137, ("rel", 1e-3)) is expected
