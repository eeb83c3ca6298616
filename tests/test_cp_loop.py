# ----------------------------------------------------------------------------
# test_cp_loop.py   Loop margins and the opened pump of the cp_loop bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cp_loop  # noqa: E402
from measure import loopgain  # noqa: E402
from spice import BenchError  # noqa: E402

F = np.logspace(4, 10, 241)     # the bench's sweep, 40 points a decade


def poles(dc, *corners):
    """Loop gain of dc over real poles at the given frequencies, on F."""
    s = 1j * F
    gain = np.full(F.shape, dc, dtype=complex)
    for corner in corners:
        gain /= 1 + s / corner
    return gain


def two_pole_answer(dc, first, second):
    """Crossover and phase margin of dc / ((1 + jf/first)(1 + jf/second))."""
    def excess(f):
        return dc / math.hypot(1, f / first) / math.hypot(1, f / second) - 1
    crossover = brentq(excess, first, 1e12)
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


# ----------------------------------------------------------------------------
# margins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dc, first, second", [
    (1000, 1e5, 1e8),      # crossover near the second pole
    (300, 3e5, 2e8),       # well below it
])
def test_two_pole_margin(dc, first, second):
    crossover, margin = two_pole_answer(dc, first, second)
    found = loopgain.margins(F, poles(dc, first, second))
    assert found.phase_deg == pytest.approx(margin, abs=0.2)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    low = dc / math.hypot(1, F[0] / first) / math.hypot(1, F[0] / second)
    assert found.low_gain_db == pytest.approx(20 * math.log10(low), abs=0.01)
    assert math.isinf(found.gain_db)


def test_three_equal_poles_gain_and_phase_margin():
    # phase -180 at sqrt(3) times the pole, where |T| = dc / 8
    found = loopgain.margins(F, poles(4, 1e7, 1e7, 1e7))
    assert found.gain_db == pytest.approx(20 * math.log10(2), abs=0.05)
    crossover = 1e7 * math.sqrt(4 ** (2 / 3) - 1)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.phase_deg == pytest.approx(180 - 3 * math.degrees(math.atan(crossover / 1e7)), abs=0.2)


def test_unstable_loop_reads_negative():
    found = loopgain.margins(F, poles(1000, 1e5, 1e7, 1e7))
    assert found.phase_deg < 0
    assert found.gain_db < 0


def test_half_the_gain_moves_the_margin():
    full = loopgain.margins(F, poles(1000, 1e5, 1e8, 2e8))
    half = loopgain.margins(F, poles(500, 1e5, 1e8, 2e8))
    assert half.phase_deg > full.phase_deg + 10
    assert half.crossover_hz < 0.75 * full.crossover_hz


def test_loop_below_unity_has_no_phase_margin():
    found = loopgain.margins(F, poles(0.5, 1e6, 1e8))
    assert found.phase_deg is None and found.crossover_hz is None
    assert found.low_gain_db == pytest.approx(-6.02, abs=0.01)


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="positive feedback"):
        loopgain.margins(F, -poles(1000, 1e5, 1e8))


def test_sweep_ending_above_unity_fails():
    with pytest.raises(ValueError, match="above unity"):
        loopgain.margins(F[:120], poles(1000, 1e5, 1e8)[:120])


@pytest.mark.parametrize("change", ["nan", "short", "unsorted", "zero"])
def test_garbled_sweep_fails(change):
    f, gain = F.copy(), poles(1000, 1e5, 1e8)
    if change == "nan":
        gain[50] = np.nan
    elif change == "short":
        gain = gain[:-1]
    elif change == "unsorted":
        f[[10, 11]] = f[[11, 10]]
    else:
        gain[50] = 0
    with pytest.raises(ValueError):
        loopgain.margins(f, gain)


# ----------------------------------------------------------------------------
# least margin over the window
# ----------------------------------------------------------------------------

def test_least_in_both_orders():
    low = loopgain.Margins(30.0, 1e8, 8.0, 50.0)
    high = loopgain.Margins(60.0, 5e7, 15.0, 45.0)
    none = loopgain.Margins(None, None, math.inf, -3.0)
    points = [(5, low), (7, high), (11, none)]
    assert loopgain.least(points)[0] == 5
    assert loopgain.least(points[::-1])[0] == 5


def test_least_with_no_crossover_fails():
    with pytest.raises(ValueError):
        loopgain.least([(11, loopgain.Margins(None, None, math.inf, -3.0))])


# ----------------------------------------------------------------------------
# opened pump
# ----------------------------------------------------------------------------

PUMP = """.subckt cp up out ibias vdd vss
Npinj  nk    actl  vdd   vdd   pmos_slvt l=80n nfin=6   ; injector
Npao   actl  afold vdd   vdd   pmos_slvt l=80n nfin=2
Ccomp  actl  cz    {400f*cfac}
.ends cp
.subckt pfd ref fb up vdd vss
Npinj  x     actl  vdd   vdd   pmos_slvt l=20n nfin=1
.ends pfd
"""


def test_opened_pump_moves_the_gate_alone():
    text = cp_loop.opened_pump(PUMP)
    lines = text.splitlines()
    assert lines[0] == ".subckt cp_opened up out ibias vdd vss"
    assert lines[1].split()[:5] == ["Npinj", "nk", cp_loop.OPENED, "vdd", "vdd"]
    assert lines[2].split()[:3] == ["Npao", "actl", "afold"]
    assert lines[3].split()[:3] == ["Ccomp", "actl", "cz"]
    assert lines[-2] == f"vopen {cp_loop.OPENED} actl dc 0 ac 1"
    assert lines[-1] == ".ends cp_opened"
    assert "pfd" not in text


def test_opened_pump_of_the_project_circuit():
    cells = (ROOT / "circuits" / "cp.sp").read_text()
    text = cp_loop.opened_pump(cells)
    assert text.count(cp_loop.OPENED) == 2
    assert text.count(".subckt cp_opened") == 1


@pytest.mark.parametrize("cells", [
    PUMP.replace("Npinj  nk    actl", "Npinj  nk    other"),                # gate moved
    PUMP.replace(".subckt cp up", ".subckt cq up"),                          # no pump
    PUMP + PUMP.split(".subckt pfd")[0],                                     # two pumps
    PUMP.replace("Npao   actl", "Npinj  nk    actl"),                        # two injectors
])
def test_opened_pump_fails_on_other_circuits(cells):
    with pytest.raises(BenchError):
        cp_loop.opened_pump(cells)
