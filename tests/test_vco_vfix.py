# ----------------------------------------------------------------------------
# test_vco_vfix.py   The vco bench's held vfix: preset line and drift check
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import vco_post  # noqa: E402


def log(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_held_vfix(tmp_path):
    assert vco_post.held_vfix(log(tmp_path, "vco_supply 0.7\nvco_vfix 0.333425\n")) == pytest.approx(0.333425)


@pytest.mark.parametrize("text", ["vco_supply 0.7\n", "vco_vfix 0.33\nvco_vfix 0.34\n",
                                  "vco_vfix low\n", "vco_vfix 1.4\n", "vco_vfix 0.33 0.34\n"])
def test_held_vfix_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        vco_post.held_vfix(log(tmp_path, text))


def test_read_log_takes_the_vfix_line(tmp_path):
    text = (ROOT / "tests" / "cases" / "vco_run.log").read_text()
    text = text.replace("vco_supply", "vco_vfix 0.3334\nvco_supply", 1)
    supply, runs = vco_post.read_log(log(tmp_path, text))
    assert runs


def test_check_vfix():
    t = np.linspace(0, 2e-9, 201)
    vfix = 0.3334 + np.where(t < 0.02e-9, -0.05, 0.0005 * np.sin(2e10 * t))
    vco_post.check_vfix(t, vfix, 0.02e-9, 0.3334)
    with pytest.raises(ValueError):
        vco_post.check_vfix(t, vfix, 0.0, 0.3334)
    with pytest.raises(ValueError):
        vco_post.check_vfix(t, vfix + 0.003, 0.02e-9, 0.3334)
    with pytest.raises(ValueError):
        vco_post.check_vfix(t, vfix - 0.003, 0.02e-9, 0.3334)
    with pytest.raises(ValueError):
        vco_post.check_vfix(t, vfix, 3e-9, 0.3334)
