# ----------------------------------------------------------------------------
# test_residue.py   Known-answer cases for the ring's pin currents
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402
import loop_convergence  # noqa: E402
from measure import residue  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = 125e-12
T_REF = loop.T_REF
NA = 1e-9
PS = 1e-12


def ripple(mean, cycles=40, steps=50, amplitude=50e-6):
    """A current of the given mean with a large ripple at the cycle rate."""
    t = np.linspace(0.0, cycles * PERIOD, cycles * steps + 1)
    return t, mean + amplitude * np.sin(2 * np.pi * t / PERIOD)


EDGES = PERIOD * np.arange(41)


# ----------------------------------------------------------------------------
# Cycle averaging
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mean", [1.2 * NA, -19.0 * NA, 0.0])
def test_whole_cycles_remove_the_ripple(mean):
    t, current = ripple(mean)
    found, cycles = residue.whole_cycle_mean(t, current, EDGES, 0.0, t[-1])
    assert found == pytest.approx(mean, abs=0.01 * NA)
    assert cycles == 40


def test_window_keeps_whole_cycles_only():
    # 3.3 to 10.6 periods holds the whole cycles 4 to 10; a part cycle
    # would leave microamperes of the 50 uA ripple
    t, current = ripple(2 * NA)
    found, cycles = residue.whole_cycle_mean(t, current, EDGES, 3.3 * PERIOD, 10.6 * PERIOD)
    assert cycles == 6
    assert found == pytest.approx(2 * NA, abs=0.01 * NA)


def test_mean_of_a_step():
    # 1 nA for the first 10 cycles, 3 nA for the next 10: mean 2 nA, not 1 or 3
    t = np.linspace(0.0, 20 * PERIOD, 2001)
    current = np.where(t < 10 * PERIOD, 1 * NA, 3 * NA)
    found, _ = residue.whole_cycle_mean(t, current, EDGES[:21], 0.0, t[-1])
    assert found == pytest.approx(2 * NA, rel=0.01)
    late, _ = residue.whole_cycle_mean(t, current, EDGES[:21], 12 * PERIOD, t[-1])
    assert late == pytest.approx(3 * NA, rel=1e-6)


def test_sign_follows_the_current():
    t, current = ripple(5 * NA)
    up, _ = residue.whole_cycle_mean(t, current, EDGES, 0.0, t[-1])
    down, _ = residue.whole_cycle_mean(t, -current, EDGES, 0.0, t[-1])
    assert up == pytest.approx(5 * NA, abs=0.01 * NA)
    assert down == pytest.approx(-5 * NA, abs=0.01 * NA)


@pytest.mark.parametrize("start, end", [(0.5 * PERIOD, 1.4 * PERIOD), (2 * PERIOD, 2 * PERIOD),
                                        (3 * PERIOD, 1 * PERIOD), (math.nan, 4 * PERIOD)])
def test_window_without_a_whole_cycle(start, end):
    t, current = ripple(1 * NA)
    with pytest.raises(ValueError):
        residue.whole_cycle_mean(t, current, EDGES, start, end)


def test_garbled_waveform():
    t, current = ripple(1 * NA)
    with pytest.raises(ValueError):
        residue.whole_cycle_mean(t, current[:-1], EDGES, 0.0, t[-1])
    with pytest.raises(ValueError):
        residue.whole_cycle_mean(t, current, EDGES[::-1], 0.0, t[-1])
    with pytest.raises(ValueError):
        residue.whole_cycle_mean(t, current, [], 0.0, t[-1])
    current[7] = math.nan
    with pytest.raises(ValueError):
        residue.whole_cycle_mean(t, current, EDGES, 0.0, t[-1])


def test_edges_past_the_waveform():
    t, current = ripple(1 * NA, cycles=20)
    with pytest.raises(ValueError):
        residue.whole_cycle_mean(t, current, EDGES, 0.0, EDGES[-1])


# ----------------------------------------------------------------------------
# Tolerance on the held vfix
# ----------------------------------------------------------------------------

def test_vfix_tolerance_known_answer():
    # 1 MHz through 400 ohm at 25 GHz/V: 100 nA; through 13.4 kohm: 2.99 nA
    assert residue.vfix_tolerance(25e9, 400.0, 1e6) == pytest.approx(100 * NA)
    assert residue.vfix_tolerance(25e9, 13.4e3, 1e6) == pytest.approx(2.985 * NA, rel=1e-3)


def test_vfix_tolerance_scales_inversely():
    base = residue.vfix_tolerance(25e9, 400.0, 1e6)
    assert residue.vfix_tolerance(50e9, 400.0, 1e6) == pytest.approx(base / 2)
    assert residue.vfix_tolerance(25e9, 800.0, 1e6) == pytest.approx(base / 2)
    assert residue.vfix_tolerance(25e9, 400.0, 2e6) == pytest.approx(base * 2)


@pytest.mark.parametrize("kfix, ohms, shift", [(0.0, 400.0, 1e6), (-25e9, 400.0, 1e6),
                                               (25e9, -400.0, 1e6), (25e9, math.nan, 1e6),
                                               (25e9, 400.0, math.inf), (25e9, None, 1e6),
                                               ("25e9", 400.0, 1e6)])
def test_vfix_tolerance_garbled(kfix, ohms, shift):
    with pytest.raises(ValueError):
        residue.vfix_tolerance(kfix, ohms, shift)


# ----------------------------------------------------------------------------
# Verdict against operating-point currents
# ----------------------------------------------------------------------------

def operating_stand_in():
    """Stands in for the ring's operating-point currents: tunnelling only."""
    return {"vctrl": -0.1 * NA, "vfix": -0.1 * NA}


TOLERANCES = {"vctrl": 1 * NA, "vfix": 3 * NA}


def test_judge_within():
    residues, held = residue.judge({"vctrl": 0.6 * NA, "vfix": 2.5 * NA}, operating_stand_in(),
                                   TOLERANCES)
    assert held
    assert residues["vctrl"] == pytest.approx(0.7 * NA)
    assert residues["vfix"] == pytest.approx(2.6 * NA)


@pytest.mark.parametrize("measured", [{"vctrl": 1.2 * NA, "vfix": 0.0},
                                      {"vctrl": -1.2 * NA, "vfix": 0.0},
                                      {"vctrl": 0.0, "vfix": 3.2 * NA},
                                      {"vctrl": 0.0, "vfix": -3.2 * NA}])
def test_judge_fails_either_pin_either_sign(measured):
    _, held = residue.judge(measured, operating_stand_in(), TOLERANCES)
    assert not held


def test_judge_takes_the_operating_point_off():
    # 1.8 nA measured is 1.9 nA off a -0.1 nA operating point: outside 1 nA,
    # though half of it would pass
    _, held = residue.judge({"vctrl": 1.8 * NA, "vfix": 0.0}, operating_stand_in(), TOLERANCES)
    assert not held
    _, held = residue.judge({"vctrl": 0.8 * NA, "vfix": 0.0}, operating_stand_in(), TOLERANCES)
    assert held


@pytest.mark.parametrize("measured, operating, tolerances", [
    ({"vctrl": 0.0}, operating_stand_in(), TOLERANCES),
    ({"vctrl": 0.0, "vfix": 0.0}, {"vctrl": 0.0}, TOLERANCES),
    ({"vctrl": 0.0, "vfix": 0.0}, operating_stand_in(), {"vctrl": 1 * NA, "vfix": 0.0}),
    ({"vctrl": math.nan, "vfix": 0.0}, operating_stand_in(), TOLERANCES),
    ({"vctrl": "0.1", "vfix": 0.0}, operating_stand_in(), TOLERANCES),
    ({}, {}, {}),
])
def test_judge_garbled(measured, operating, tolerances):
    with pytest.raises(ValueError):
        residue.judge(measured, operating, tolerances)


def test_unconverged_names_each_pin_outside():
    # the 2.5 ps study's figures at tt: 1.53 nA on vctrl, 21.6 nA on vfix
    residues, _ = residue.judge({"vctrl": 1.53 * NA, "vfix": 21.6 * NA}, operating_stand_in(),
                                TOLERANCES)
    reasons = residue.unconverged(residues, TOLERANCES)
    assert reasons == ["vctrl residue +1.630 nA outside +-1 nA", "vfix residue +21.700 nA outside +-3 nA"]


def test_unconverged_empty_within():
    residues, _ = residue.judge({"vctrl": -0.85 * NA, "vfix": 2.85 * NA}, operating_stand_in(),
                                TOLERANCES)
    assert residue.unconverged(residues, TOLERANCES) == []


def test_unconverged_keeps_the_sign():
    reasons = residue.unconverged({"vctrl": -1.2 * NA, "vfix": 0.0}, TOLERANCES)
    assert reasons == ["vctrl residue -1.200 nA outside +-1 nA"]


def test_unconverged_nan_is_outside():
    assert residue.unconverged({"vctrl": math.nan, "vfix": 0.0}, TOLERANCES)


def test_verdict_fails_the_bench_with_its_reason():
    assert loop.verdict("loop", []) == 0
    with pytest.raises(BenchError, match="loop run unconverged: vctrl residue"):
        loop.verdict("loop", residue.unconverged({"vctrl": 1.5 * NA, "vfix": 0.0}, TOLERANCES))


# ----------------------------------------------------------------------------
# Ammeters on a copy of the top
# ----------------------------------------------------------------------------
PORTS = ["vctrl", "vfix", "band0", "en", "p0", "vdd", "vss"]
TOP = """.subckt doura ref vctrl vdd vss
xbias   en ibcp vdd vss  bias
xvco    vc_net vf_net band0 en ph0 vdd vss  vco
xvcobuf ph0 clk_div vdd vss  vcobuf
.ends doura
"""


def test_ammeters_sit_between_net_and_pin():
    lines = loop.ammeter_top(TOP, PORTS).splitlines()
    assert "vring_vctrl vc_net ring_vctrl 0" in lines
    assert "vring_vfix vf_net ring_vfix 0" in lines
    assert "xvco ring_vctrl ring_vfix band0 en ph0 vdd vss vco" in lines
    assert "xvcobuf ph0 clk_div vdd vss  vcobuf" in lines


def test_ammeters_follow_the_port_order():
    swapped = ["vfix", "vctrl", *PORTS[2:]]
    lines = loop.ammeter_top(TOP, swapped).splitlines()
    assert "vring_vctrl vf_net ring_vctrl 0" in lines
    assert "vring_vfix vc_net ring_vfix 0" in lines


@pytest.mark.parametrize("text, ports", [
    (TOP.replace("xvco ", "* xvco "), PORTS),
    (TOP + "xvco2 a b c d e f g vco\n", PORTS),
    (TOP, PORTS[:-1]),
    (TOP, ["vctrl", "vbias", *PORTS[2:]]),
])
def test_ammeters_garbled_top(text, ports):
    with pytest.raises(BenchError):
        loop.ammeter_top(text, ports)


def test_vfix_change_sign_and_size():
    t = np.linspace(0.0, 100e-9, 101)
    columns = {"v(xdut.vfix)": 0.33 + 2e3 * t}
    assert loop.vfix_change(t, columns, 10e-9, 60e-9) == pytest.approx(100e-6)
    assert loop.vfix_change(t, columns, 60e-9, 10e-9) == pytest.approx(-100e-6)
    with pytest.raises(BenchError):
        loop.vfix_change(t, {"v(vfix)": columns["v(xdut.vfix)"]}, 10e-9, 60e-9)


# ----------------------------------------------------------------------------
# Convergence runs against the bench's own
# ----------------------------------------------------------------------------
def test_phase_differences_sign_and_size():
    edges = T_REF * np.arange(1, 6)
    base = (edges, np.array([-10, -9, -8, -7, -6]) * PS)
    other = (edges + 0.3 * PS, np.array([-10, -8, -6, -4, -2]) * PS)
    np.testing.assert_allclose(loop_convergence.phase_differences(base, other) / PS, [0, 1, 2, 3, 4],
                               atol=1e-9)
    np.testing.assert_allclose(loop_convergence.phase_differences(other, base) / PS,
                               [0, -1, -2, -3, -4], atol=1e-9)


def test_phase_differences_common_edges_only():
    edges = T_REF * np.arange(1, 6)
    base = (edges, np.zeros(5))
    other = (edges[:3], np.full(3, 2 * PS))
    assert loop_convergence.phase_differences(base, other).size == 3


@pytest.mark.parametrize("shift", [T_REF / 2, -T_REF / 3])
def test_phase_differences_edges_apart(shift):
    edges = T_REF * np.arange(1, 6)
    with pytest.raises(ValueError):
        loop_convergence.phase_differences((edges, np.zeros(5)), (edges + shift, np.zeros(5)))


def test_phase_table_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# ref error\n1e-9 -1e-11\n4.2e-9 -9e-12\n")
    edges, errors = loop_convergence.phase_table(good)
    assert errors[1] == pytest.approx(-9e-12)
    for name, text in (("short.txt", "1e-9 -1e-11\n4.2e-9\n"), ("words.txt", "1e-9 fast\n2e-9 0\n"),
                       ("three.txt", "1e-9 0 0\n2e-9 0 0\n"), ("back.txt", "4e-9 0\n1e-9 0\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(ValueError):
            loop_convergence.phase_table(path)
    with pytest.raises(ValueError):
        loop_convergence.phase_table(tmp_path / "missing.txt")


class HeadStandIn:
    def head(self, title, top=True):
        return f"* {title}\n.option method=trap\n"


def test_loop_head_carries_the_options_for_the_whole_run():
    settings = loop.SETTINGS._replace(ammeters=False)
    head = loop.loop_head(HeadStandIn(), "whole loop", settings)
    assert f".option method=trap {loop.OPTIONS}\n" in head
    gear = loop.loop_head(HeadStandIn(), "whole loop", settings._replace(method="gear", options=None))
    assert ".option method=gear maxord=2\n" in gear
