# ----------------------------------------------------------------------------
# test_model_blocks.py   Known answers for the slow path's block measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
from spice import BenchError  # noqa: E402

SWEEP = np.linspace(0.0, 0.7, 351)


def saturating(top, bottom, full):
    """Output current that is full between top and bottom and falls off linearly outside."""
    return np.where(SWEEP > top, full * (0.7 - SWEEP) / (0.7 - top),
                    np.where(SWEEP < bottom, full * SWEEP / bottom, full))


def test_output_limit_upwards():
    current = saturating(0.6, 0.1, 20e-9)
    # half the current is left half way from 0.6 V to the rail
    assert blocks.output_limit(SWEEP, current, 10e-9, rising=True) == pytest.approx(0.65, abs=1e-6)


def test_output_limit_downwards():
    current = -saturating(0.6, 0.1, 20e-9)
    assert blocks.output_limit(SWEEP, current, -10e-9, rising=False) == pytest.approx(0.05, abs=1e-6)


def test_output_limit_ends_differ():
    # unequal ends in both orders: each direction finds its own side
    current = saturating(0.5, 0.2, 20e-9)
    assert blocks.output_limit(SWEEP, current, 10e-9, rising=True) == pytest.approx(0.6, abs=1e-6)
    assert blocks.output_limit(SWEEP, current, 10e-9, rising=False) == pytest.approx(0.1, abs=1e-6)


def test_output_limit_never_reached_fails():
    with pytest.raises(BenchError):
        blocks.output_limit(SWEEP, np.full(SWEEP.size, 20e-9), 10e-9, rising=True)


def cells(line):
    return SimpleNamespace(cfac=1.2, cells=f".subckt slow vctrl vmid hold vfix vdd vss\n{line}\n.ends slow\n")


def test_capacitor_from_the_cell():
    assert blocks.slow_capacitor(cells("Cint   vfix  vss   {50p*cfac}")) == pytest.approx(60e-12)


@pytest.mark.parametrize("line", ["Cint   vfix  vss   50p", "Cbig   vfix  vss   {50p*cfac}", ""])
def test_capacitor_garbled_fails(line):
    with pytest.raises(BenchError):
        blocks.slow_capacitor(cells(line))
