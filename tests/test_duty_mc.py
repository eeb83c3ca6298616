# ----------------------------------------------------------------------------
# test_duty_mc.py   Worst seed and deck text of the duty mismatch bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import duty_mc  # noqa: E402
from duty_mc import McError  # noqa: E402

SETUP = SimpleNamespace(corner="tt")


# ----------------------------------------------------------------------------
# Worst seed
# ----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert duty_mc.worst({1: 0.5, 2: 1.7}) == (2, 1.7)
    assert duty_mc.worst({2: 1.7, 1: 0.5}) == (2, 1.7)
    assert duty_mc.worst({1: 1.7, 2: 0.5}) == (1, 1.7)


def test_worst_fails_on_nothing_or_not_a_number():
    with pytest.raises(McError):
        duty_mc.worst({})
    with pytest.raises(McError):
        duty_mc.worst({1: 0.5, 2: math.nan})
    with pytest.raises(McError):
        duty_mc.worst({1: "0.5"})


# ----------------------------------------------------------------------------
# Seeds for the closed runs
# ----------------------------------------------------------------------------

def test_largest_magnitude_either_sign_and_order():
    assert duty_mc.largest({1: 0.5, 2: -1.7, 3: 1.2}) == 2
    assert duty_mc.largest({3: 1.2, 2: -1.7, 1: 0.5}) == 2
    assert duty_mc.largest({1: -0.5, 2: 0.4}) == 1
    assert duty_mc.largest({2: 0.4, 1: -0.5}) == 1


def test_largest_tie_takes_the_lower_seed():
    assert duty_mc.largest({4: -1.0, 2: 1.0}) == 2
    assert duty_mc.largest({2: 1.0, 4: -1.0}) == 2


def test_largest_skips_and_fails():
    assert duty_mc.largest({1: 3.0, 2: 2.0, 3: -2.5}, skip={1}) == 3
    with pytest.raises(McError):
        duty_mc.largest({1: 3.0}, skip={1})
    with pytest.raises(McError):
        duty_mc.largest({1: 3.0, 2: math.nan})


def test_chosen_seeds_by_offset_and_by_duty_error():
    offsets = {1: -7.0, 2: 3.0, 3: 1.0}
    errors = {1: 0.5, 2: -0.2, 3: 2.1}
    assert duty_mc.chosen(offsets, errors) == [1, 3]
    # one seed holds both, the second largest duty error joins
    offsets = {1: 1.0, 2: -9.0, 3: 4.0}
    errors = {1: -1.5, 2: 3.0, 3: 0.1}
    assert duty_mc.chosen(offsets, errors) == [2, 1]


def test_chosen_fails_on_different_seed_sets():
    with pytest.raises(McError):
        duty_mc.chosen({1: 1.0, 2: 2.0}, {1: 1.0, 3: 2.0})


# ----------------------------------------------------------------------------
# Ring-shaped pulse
# ----------------------------------------------------------------------------

def pulse_fields(text):
    values = text.split("(")[1].rstrip(")").split()
    return [float(value[:-1]) * 1e-9 if value.endswith("n") else float(value) for value in values]


def test_pulse_puts_the_crossings_at_the_duty():
    low, high, delay, edge_r, edge_f, width, period = pulse_fields(duty_mc.pulse((0.45, 24e-12, 30e-12), 0.7))
    assert (low, high, period) == (0.0, 0.7, pytest.approx(125e-12))
    assert edge_r == pytest.approx(40e-12, rel=1e-3)
    assert edge_f == pytest.approx(50e-12, rel=1e-3)
    # vdd/2 crossings sit half an edge into each ramp
    assert edge_r / 2 + width + edge_f / 2 == pytest.approx(0.45 * 125e-12, rel=1e-3)


def test_pulse_fails_on_a_shape_that_is_no_clock():
    with pytest.raises(McError):
        duty_mc.pulse((0.9, 20e-12, 20e-12), 0.7)
    with pytest.raises(McError):
        duty_mc.pulse((0.5, -1e-12, 20e-12), 0.7)
    with pytest.raises(McError):
        duty_mc.pulse((0.25, 55e-12, 55e-12), 0.7)


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_duty_deck_takes_the_corner_values_and_own_wave():
    deck = duty_mc.duty_deck(SETUP, "cells_seed4.sp", "duty_seed4.txt")
    assert ".param vdd=0.7" not in deck
    assert "duty_seed4.txt" in deck and "duty_wave.txt" not in deck
    assert "$ROOT" not in deck and f"{ROOT}/rtl/doura_dcc.sv" in deck
    assert deck.splitlines()[1:3] == [".include header.sp", ".include cells_seed4.sp"]


def test_duty_deck_ring_only_switch():
    assert "\nlet ring_only = 0\n" in duty_mc.duty_deck(SETUP, "cells.sp", "w.txt")
    deck = duty_mc.duty_deck(SETUP, "cells.sp", "w.txt", ring_only=True)
    assert "\nlet ring_only = 1\n" in deck and "\nlet ring_only = 0\n" not in deck


def test_duty_deck_fails_without_the_ring_only_switch(tmp_path, monkeypatch):
    changed = tmp_path / "duty.sp"
    changed.write_text(duty_mc.DECK.read_text().replace("let ring_only = 0", "let ring_first = 0"))
    monkeypatch.setattr(duty_mc, "DECK", changed)
    with pytest.raises(McError):
        duty_mc.duty_deck(SETUP, "cells.sp", "wave.txt", ring_only=True)


def test_before_deck_holds_trim_32_and_the_clock():
    deck = duty_mc.before_deck(SimpleNamespace(corner="tt", vdd=0.7), "cells_seed3.sp",
                               (0.5, 24e-12, 24e-12), "before_seed3.txt")
    assert "Vt5   t5_src 0 {vdd}" in deck and "Vt4   t4_src 0 0" in deck
    assert "wrdata before_seed3.txt v(clk_out)" in deck
    assert ".include cells_seed3.sp" in deck and "pulse(0 0.7 0.2n" in deck


def test_duty_deck_fails_when_the_deck_changes(tmp_path, monkeypatch):
    changed = tmp_path / "duty.sp"
    changed.write_text(duty_mc.DECK.read_text().replace(".param vdd=0.7", ".param supply=0.7"))
    monkeypatch.setattr(duty_mc, "DECK", changed)
    with pytest.raises(McError):
        duty_mc.duty_deck(SETUP, "cells.sp", "wave.txt")


def test_offset_deck_ramp():
    deck = duty_mc.offset_deck(SETUP, "cells_seed1.sp")
    assert "pwl(0 {vdd/2-40.0m} 80.0n {vdd/2+40.0m})" in deck
    assert "Vo4   o4    0 {vdd}" in deck
