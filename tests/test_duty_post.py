# ----------------------------------------------------------------------------
# test_duty_post.py   Known answers of the duty bench measurement
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import duty_post  # noqa: E402
from duty_post import DutyError  # noqa: E402

CASES  = ROOT / "tests" / "cases"
VDD    = 0.7
PERIOD = 125e-12
EDGE   = 10e-12
STEP   = 1e-12
DONE   = 60e-9
STOP   = 80e-9


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def clock(t, duty):
    """Rail clock with linear 10 ps edges, crossing vdd/2 at 0 and duty * period."""
    phase = np.mod(t, PERIOD)
    high_end = duty * PERIOD
    rise = np.clip((phase + EDGE / 2) / EDGE, 0, 1)
    fall = np.clip((high_end + EDGE / 2 - phase) / EDGE, 0, 1)
    wrap = np.clip((phase - (PERIOD - EDGE / 2)) / EDGE, 0, 1)
    return VDD * np.maximum(np.minimum(rise, fall), wrap)


def run(before=0.40, after=0.515, trim_after=37, os_after=12, done_at=DONE):
    t = np.arange(0, STOP + STEP / 2, STEP)
    v = np.where(t < done_at, clock(t, before), clock(t, after))
    trim = np.where(t < done_at, 32.0, float(trim_after))
    trim[t < 30e-9] = 0.0
    os_code = np.where(t < 40e-9, 16.0, float(os_after))
    az = ((t > 41e-9) & (t < 50e-9)).astype(float)
    done = (t >= done_at).astype(float)
    return t, {"v(clk_out)": v, "trim_word": trim, "os_word": os_code, "az_bit": az, "done_bit": done}


def write(path, t, columns):
    names = ["time", *columns]
    rows = np.column_stack([t, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_duty_before_and_after():
    found = duty_post.figures(*run(), VDD)
    assert found["duty_before_pct"] == pytest.approx(40.0, abs=0.01)
    assert found["duty_pct"] == pytest.approx(51.5, abs=0.01)
    assert found["error_before_pct"] == pytest.approx(10.0, abs=0.01)
    assert found["error_pct"] == pytest.approx(1.5, abs=0.01)
    assert found["trim"] == 37
    assert found["os"] == 12
    assert found["done_ns"] == pytest.approx(60.0, abs=0.002)
    assert found["cycles"] > 100


def test_swapped_edge_reads_the_other_side():
    t, columns = run(before=0.40, after=0.485)
    columns["v(clk_out)"] = VDD - columns["v(clk_out)"]
    found = duty_post.figures(t, columns, VDD)
    assert found["duty_before_pct"] == pytest.approx(60.0, abs=0.01)
    assert found["duty_pct"] == pytest.approx(51.5, abs=0.01)


def test_level_is_half_the_supply():
    # At vdd 0.6 V the level is 0.3 V, 50 mV under the mid-rail, so each
    # 10 ps edge crosses 0.71 ps sooner on the way up and later on the way down
    found = duty_post.figures(*run(), 0.6)
    widened = 2 * (0.05 / VDD) * EDGE / PERIOD * 100
    assert found["duty_before_pct"] == pytest.approx(40.0 + widened, abs=0.01)


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "duty_wave.txt", *run(after=0.49))
    found = duty_post.read(path, VDD)
    assert found["duty_pct"] == pytest.approx(49.0, abs=0.01)
    assert found["error_pct"] == pytest.approx(1.0, abs=0.01)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def test_sequence_that_never_ends():
    with pytest.raises(DutyError, match="done never rose"):
        duty_post.figures(*run(done_at=2 * STOP), VDD)


def test_trim_not_at_mid_before_the_search():
    t, columns = run()
    columns["trim_word"][(t > 33e-9) & (t < 34e-9)] = 31.0
    with pytest.raises(DutyError, match="trim changes"):
        duty_post.figures(t, columns, VDD)


def test_trim_moving_after_the_sequence():
    t, columns = run()
    columns["trim_word"][t > 70e-9] = 38.0
    with pytest.raises(DutyError, match="trim changes"):
        duty_post.figures(t, columns, VDD)


def test_word_that_is_not_a_code():
    t, columns = run()
    columns["os_word"][-5:] = 12.5
    with pytest.raises(DutyError, match="not codes"):
        duty_post.figures(t, columns, VDD)


def test_window_too_short():
    t, columns = run()
    keep = t < DONE + 6e-9
    with pytest.raises(DutyError, match="whole cycles"):
        duty_post.figures(t[keep], {name: column[keep] for name, column in columns.items()}, VDD)


def test_missing_column():
    t, columns = run()
    del columns["done_bit"]
    with pytest.raises(DutyError, match="lacks done_bit"):
        duty_post.figures(t, columns, VDD)


def test_missing_file(tmp_path):
    with pytest.raises(DutyError):
        duty_post.read(tmp_path / "absent.txt", VDD)


def test_garbled_file():
    with pytest.raises(DutyError):
        duty_post.read(CASES / "duty_wave_garbled.txt", VDD)
