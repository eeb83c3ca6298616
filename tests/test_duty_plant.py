# ----------------------------------------------------------------------------
# test_duty_plant.py   Known answers of the DCC duty plant
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

from duty_plant import balance_code, duty, expected_codes, settle, threshold  # noqa: E402


def test_duty_rises_with_trim():
    assert duty(0.0, 32) == 0.5
    assert duty(-0.06, 42) == pytest.approx(0.5 - 0.06 + 0.029)
    assert duty(0.01, 31) < duty(0.01, 32) < duty(0.01, 33)


def test_threshold_falls_with_dcc_os():
    assert threshold(0.02, 16) == pytest.approx(0.02)
    assert threshold(0.0, 17) == pytest.approx(-1.8e-3)
    assert threshold(0.0, 15) == pytest.approx(1.8e-3)


def test_settle_is_first_order():
    assert settle(0.0, 1.0, 20e-9) == pytest.approx(1 - math.exp(-1))
    assert settle(0.5, -0.5, 40e-9) == pytest.approx(-0.5 + math.exp(-2))
    assert settle(0.3, 0.3, 1e-9) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        settle(0.0, 1.0, -1e-9)


def test_searches_keep_the_last_code_below_the_threshold():
    assert expected_codes(0.0, 0.0) == (16, 32)
    assert expected_codes(-0.06, 0.0) == (16, 52)
    assert expected_codes(0.06, 0.0) == (16, 11)
    assert expected_codes(0.0, 0.02) == (27, 32)
    assert expected_codes(0.0, -0.02) == (4, 32)
    # past either end of a trim span
    assert expected_codes(0.2, 0.0) == (16, 0)
    assert expected_codes(-0.2, 0.0) == (16, 63)
    assert expected_codes(0.0, 0.05) == (31, 43)
    assert expected_codes(0.0, -0.05) == (0, 21)


def test_balance_code():
    assert balance_code(0.0, 0.0, 16) == pytest.approx(32)
    assert balance_code(-0.029, 0.0, 16) == pytest.approx(42)
    assert balance_code(0.0, 0.7 * 0.0029, 16) == pytest.approx(33)


def test_garbled_figures_raise():
    with pytest.raises(ValueError):
        expected_codes(float("nan"), 0.0)
    with pytest.raises(ValueError):
        expected_codes(0.0, 0.0, trim_step=0.0)
