# ----------------------------------------------------------------------------
# test_offset_mc.py   Known-answer cases for the offset bench's figures
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import offset_mc  # noqa: E402
from offset_mc import OffsetError  # noqa: E402

PS = 1e-12
CASES = ROOT / "tests" / "cases"

# four seeds with offsets -2, 0, 2 and 4 ps: mean 1 ps, sigma sqrt(20/3) ps;
# the weakest reaches are 8 ps below (seed 2) and 3.5 ps above (seed 4), and
# seed 4 lies beyond its own reach
ROWS = CASES / "offset_rows.csv"
SIGMA = math.sqrt(20 / 3)


def thresholds():
    table = {32: 0.5, 0: -8.0, 63: 9.5, 31: 0.9, 1: -7.7, 62: 8.7, 15: -4.0, 16: -3.6,
             47: 4.2, 48: 4.3}
    return {code: value * PS for code, value in table.items()}


# ----------------------------------------------------------------------------
# One seed
# ----------------------------------------------------------------------------

def test_record_known_answer():
    row = offset_mc.record(7, 2.0 * PS, thresholds())
    assert row["seed"] == 7
    assert row["offset_ps"] == pytest.approx(1.5)
    assert row["low_ps"] == pytest.approx(8.5)
    assert row["high_ps"] == pytest.approx(9.0)
    assert row["step_max_ps"] == pytest.approx(0.8)
    assert row["step_min_ps"] == pytest.approx(-0.4)


def test_record_offset_sign():
    # a lock point below the threshold is a negative offset
    assert offset_mc.record(1, -1.0 * PS, thresholds())["offset_ps"] == pytest.approx(-1.5)


def test_record_missing_code_raises():
    table = thresholds()
    del table[31]
    with pytest.raises(OffsetError):
        offset_mc.record(1, 0.0, table)


def test_record_nan_raises():
    table = thresholds()
    table[63] = math.nan
    with pytest.raises(OffsetError):
        offset_mc.record(1, 0.0, table)
    with pytest.raises(OffsetError):
        offset_mc.record(1, math.nan, thresholds())


# ----------------------------------------------------------------------------
# Figures over seeds
# ----------------------------------------------------------------------------

def test_summary_known_answer():
    figures = offset_mc.summarise(offset_mc.read_rows(ROWS), 1.4)
    assert figures["seeds"] == 4
    assert figures["mean_ps"] == pytest.approx(1.0)
    assert figures["sigma_ps"] == pytest.approx(SIGMA)
    assert figures["offset_max_ps"] == pytest.approx(4.0)
    assert figures["trim_low_ps"] == pytest.approx(8.0)
    assert figures["trim_high_ps"] == pytest.approx(3.5)
    assert figures["reach_sigma"] == pytest.approx(2.5 / SIGMA)
    assert figures["trim_step_ps"] == pytest.approx(0.35)
    assert figures["step_min_ps"] == pytest.approx(-0.6)
    assert figures["step_lsb"] == pytest.approx(0.25)
    assert figures["uncovered"] == 1
    assert figures["coarse"] == 1


def test_summary_either_order():
    rows = offset_mc.read_rows(ROWS)
    forward = offset_mc.summarise(rows, 1.4)
    backward = offset_mc.summarise(rows[::-1], 1.4)
    assert forward == pytest.approx(backward)


def test_reach_follows_the_mean():
    # mirrored offsets with the sides swapped give the same reach, while
    # swapped sides alone leave the weak side against the mean
    rows = offset_mc.read_rows(ROWS)
    mirrored = [dict(row, offset_ps=-row["offset_ps"], low_ps=row["high_ps"], high_ps=row["low_ps"])
                for row in rows]
    swapped = [dict(row, low_ps=row["high_ps"], high_ps=row["low_ps"]) for row in rows]
    assert offset_mc.summarise(mirrored, 1.4)["reach_sigma"] == pytest.approx(2.5 / SIGMA)
    assert offset_mc.summarise(swapped, 1.4)["reach_sigma"] == pytest.approx(4.5 / SIGMA)
    assert offset_mc.summarise(mirrored, 1.4)["uncovered"] == 1


def test_offset_below_the_reach_is_uncovered():
    rows = offset_mc.read_rows(ROWS)
    rows[0]["offset_ps"] = -9.5
    assert offset_mc.summarise(rows, 1.4)["uncovered"] == 2


def test_one_seed_raises():
    with pytest.raises(OffsetError):
        offset_mc.summarise(offset_mc.read_rows(ROWS)[:1], 1.4)


def test_duplicate_seed_raises():
    rows = offset_mc.read_rows(ROWS)
    rows[1]["seed"] = rows[0]["seed"]
    with pytest.raises(OffsetError):
        offset_mc.summarise(rows, 1.4)


@pytest.mark.parametrize("lsb", [0.0, -1.4, math.nan])
def test_bad_lsb_raises(lsb):
    with pytest.raises(OffsetError):
        offset_mc.summarise(offset_mc.read_rows(ROWS), lsb)


def test_trim_that_moves_one_way_raises():
    rows = offset_mc.read_rows(ROWS)
    rows[2]["high_ps"] = -0.1
    with pytest.raises(OffsetError):
        offset_mc.summarise(rows, 1.4)


def test_garbled_file_raises():
    with pytest.raises(OffsetError):
        offset_mc.read_rows(CASES / "offset_rows_garbled.csv")


def test_missing_file_raises():
    with pytest.raises(OSError):
        offset_mc.read_rows(CASES / "offset_rows_absent.csv")


def test_printed_names():
    printed = offset_mc.text(offset_mc.summarise(offset_mc.read_rows(ROWS), 1.4))
    names = [line.split(" = ")[0] for line in printed.splitlines()]
    for name in ("sigma_ps", "mean_ps", "offset_max_ps", "trim_low_ps", "trim_high_ps",
                 "reach_sigma", "trim_step_ps", "step_lsb", "uncovered"):
        assert name in names
    assert "uncovered = 1" in printed.splitlines()
