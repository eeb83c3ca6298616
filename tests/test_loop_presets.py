# ----------------------------------------------------------------------------
# test_loop_presets.py   The loop bench's preset G from the DTC's code table
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402
from model.params import table_lsb  # noqa: E402


def test_lsb_of_a_straight_table():
    delays = 20e-12 + 2e-12 * np.arange(128)
    assert table_lsb(delays) == pytest.approx(2e-12, rel=1e-9)


def test_lsb_runs_end_to_end():
    # a bowed table: the mean step from first to last code, not the first step
    codes = np.arange(128)
    delays = 20e-12 + 2e-12 * codes + 1e-12 * np.sin(np.pi * codes / 127)
    assert table_lsb(delays) == pytest.approx(2e-12, rel=1e-9)
    assert table_lsb(delays[:64]) == pytest.approx((delays[63] - delays[0]) / 63, rel=1e-9)


def test_gain_is_a_vco_period_in_lsbs():
    # 125 ps of DTC span over 127 codes makes G = 127 at T_vco = 125 ps
    delays = np.linspace(30e-12, 30e-12 + loop.T_VCO, 128)
    assert loop.T_VCO / table_lsb(delays) == pytest.approx(127, rel=1e-9)


@pytest.mark.parametrize("delays", [
    [], [1e-12],                                  # too short
    [3e-12, 2e-12, 1e-12],                        # last code earlier than the first
    [1e-12, 1e-12],                               # no span
    [1e-12, float("nan"), 3e-12],                 # garbled
    ["1e-12", "x", "3e-12"],
])
def test_lsb_garbled(delays):
    with pytest.raises(ValueError):
        table_lsb(delays)


def test_code_table_is_run_once_a_setup():
    # the preset G and the model's block runs read the same table
    import blocks

    class Held:
        dtc_table = [1e-12, 2e-12, 3e-12]

    found = blocks.dtc(Held())["dtc_delay"]
    assert found == [1e-12, 2e-12, 3e-12]
    found.append(4e-12)
    assert Held.dtc_table == [1e-12, 2e-12, 3e-12]
