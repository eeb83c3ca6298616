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
    """The parts of a corner set-up that the pump's operating point and the loop deck read."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.corner = "tt"
        self.cells = "".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in ("bias", "pfd", "cp"))

    def head(self, title, top=True):
        return f"* {title}\n.option method=trap\n"


def zero(monkeypatch, printed, vdd=0.735, code=2, vctrl=0.3564):
    decks = []

    def run(setup, name, deck, end_time=None, data=None):
        decks.append(deck)
        return printed

    monkeypatch.setattr(loop.spice, "run", run)
    return loop.pump_zero(Corner(vdd), code, vctrl), decks


def test_operating_point_holds_the_code_and_vctrl_at_rest(monkeypatch):
    # code 2: icp1 high, the rest low; vctrl held; hold released; no uic
    found, decks = zero(monkeypatch, "pump_zero = 0.5342\n", code=2)
    deck = decks[0]
    assert found == pytest.approx(0.5342)
    assert "vicp0 icp0_src 0 0\n" in deck and "vicp1 icp1_src 0 0.735\n" in deck
    assert "vicp2 icp2_src 0 0\n" in deck and "vicp3 icp3_src 0 0\n" in deck
    assert "vctl vctrl 0 0.3564\n" in deck
    assert "vhold0 hold0_src 0 0\n" in deck and "vhold1 hold1_src 0 0\n" in deck
    assert "\nop\n" in deck and " uic" not in deck


@pytest.mark.parametrize("printed", ["", "pump_zero = nan?\n", "zero = 0.5342\n", "pump_zero = nan\n",
                                     "pump_zero = 0.9\n", "pump_zero = -0.2\n"])
def test_missing_or_garbled_operating_point_fails(monkeypatch, printed):
    with pytest.raises(spice.BenchError):
        zero(monkeypatch, printed)


def started(vdd, pump_zero):
    chosen = {"band": 17, "icp": 2, "g": 19000, "vctrl": 0.3189, "vfix": 0.33, "rep": 0.33,
              "pump_zero": pump_zero}
    settings = loop.Settings(2.5e-12, "trap", None, False)
    return loop.loop_deck(Corner(vdd), chosen, "check", 1e-9, "0", settings=settings)


def test_zero_starts_at_its_operating_point_less_vdd():
    # zero at 0.5342 V with vdd 0.735 V: Ccomp holds 0.2008 V, so the node
    # starts at -0.2008 V while the supply's node starts at 0 V under uic
    deck = started(0.735, 0.5342)
    assert "\n.ic v(xdut.xcp.zero)=-0.2008\n" in deck
    assert " uic\n" in deck


def test_unequal_supplies_give_unequal_starts():
    # the same operating point at 0.665 V starts 70 mV higher, not lower
    assert "\n.ic v(xdut.xcp.zero)=-0.1308\n" in started(0.665, 0.5342)
    assert "\n.ic v(xdut.xcp.zero)=-0.1808\n" in started(0.715, 0.5342)
