# ----------------------------------------------------------------------------
# test_loop_start.py   The pump's compensation charge at the loop bench's start
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402
import spice  # noqa: E402


class Corner:
    """The parts of a corner set-up that the pump's operating point reads."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.cells = "".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in ("bias", "cp"))

    def head(self, title, top=True):
        return f"* {title}\n"


def started(monkeypatch, printed, vdd=0.735, icp=2):
    decks = []

    def run(setup, name, deck, end_time=None, data=None):
        decks.append(deck)
        return printed

    monkeypatch.setattr(loop.spice, "run", run)
    chosen = {"icp": icp, "vctrl": 0.3564}
    return loop.pump_start(Corner(vdd), chosen), chosen, decks


def test_zero_starts_at_its_operating_point_less_vdd(monkeypatch):
    # zero at 0.5342 V with vdd 0.735 V: Ccomp holds 0.2008 V, so the node
    # starts at -0.2008 V while the supply's node starts at 0 V under uic
    line, chosen, _ = started(monkeypatch, "pump_zero = 0.5342\n")
    assert line == ".ic v(xdut.xcp.zero)=-0.2008"
    assert chosen["pump_zero"] == pytest.approx(0.5342)


def test_unequal_supplies_give_unequal_starts(monkeypatch):
    # the same operating point at 0.665 V starts 70 mV higher, not lower
    low, _, _ = started(monkeypatch, "pump_zero = 0.5342\n", vdd=0.665)
    assert low == ".ic v(xdut.xcp.zero)=-0.1308"


def test_operating_point_holds_the_preset_code_and_vctrl(monkeypatch):
    # code 2: icp1 high, the rest low; out held at the preset vctrl; released
    _, _, decks = started(monkeypatch, "pump_zero = 0.5342\n", icp=2)
    deck = decks[0]
    assert "vicp0 icp0 0 0\n" in deck and "vicp1 icp1 0 0.735\n" in deck
    assert "vicp2 icp2 0 0\n" in deck and "vicp3 icp3 0 0\n" in deck
    assert "vout vctrl 0 0.3564\n" in deck
    assert "vhold0 hold0 0 0\n" in deck and "vhold1 hold1 0 0\n" in deck
    assert "\nop\n" in deck and " uic" not in deck


def test_operating_point_is_run_once_a_setup(monkeypatch):
    decks = []

    def run(setup, name, deck, end_time=None, data=None):
        decks.append(deck)
        return "pump_zero = 0.5342\n"

    monkeypatch.setattr(loop.spice, "run", run)
    setup, chosen = Corner(0.735), {"icp": 2, "vctrl": 0.3564}
    assert loop.pump_start(setup, chosen) == loop.pump_start(setup, chosen)
    assert len(decks) == 1


@pytest.mark.parametrize("printed", ["", "pump_zero = nan?\n", "zero = 0.5342\n", "pump_zero = nan\n",
                                     "pump_zero = 0.9\n", "pump_zero = -0.2\n"])
def test_missing_or_garbled_operating_point_fails(monkeypatch, printed):
    with pytest.raises(spice.BenchError):
        started(monkeypatch, printed)
