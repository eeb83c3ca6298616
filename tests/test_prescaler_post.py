# ----------------------------------------------------------------------------
# test_prescaler_post.py   Known-answer cases for the prescaler bench's post
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import prescaler_post as post

T = 1e-9          # VCO period of the synthetic runs
STEPS = 20        # samples a VCO period
STOP = 175 * T    # room for START_CYCLES and 41 boundaries at 3.5 periods


def waves(lengths, stop=STOP):
    """Clock, out and mc of a prescaler whose k-th cycle lasts lengths(k, mc).

    out falls 0.1 T after a VCO rising edge and rises half a cycle later; mc
    toggles 0.2 T after each fall, so it is read before it moves.
    """
    t = np.arange(0, stop + T / STEPS / 2, T / STEPS)
    clock = np.where((t / T) % 1.0 < 0.5, 0.7, 0.0)
    out = np.full(t.size, 0.7)
    mc = np.zeros(t.size)
    start, level, k = 0.1 * T, 0, 0
    while start < stop:
        cycles = lengths(k, level)
        end = start + cycles * T
        out[(t >= start) & (t < start + cycles * T / 2)] = 0.0
        mc[t >= start + 0.2 * T] = 0.7 * (1 - level)
        level = 1 - level
        start, k = end, k + 1
    return t, clock, out, mc


def follows(k, level):
    return post.MODULI[level]


def test_divider_that_follows_mc_has_no_miss():
    missed, periods = post.judge_run(*waves(follows), STOP)
    assert missed == 0
    assert periods >= post.LEAST_CHECKED


def test_one_long_cycle_is_one_miss():
    def slip(k, level):
        return follows(k, level) + (k == 20)
    missed, _ = post.judge_run(*waves(slip), STOP)
    assert missed == 1


def test_swapped_moduli_miss_every_cycle():
    def swapped(k, level):
        return post.MODULI[1 - level]
    missed, periods = post.judge_run(*waves(swapped), STOP)
    assert missed == periods


def test_stuck_modulus_counts_the_shortfall():
    # always 4: the first checked cycle asks 3, so every other cycle from it
    # misses, and 175 VCO periods hold fewer than 41 boundaries
    missed, periods = post.judge_run(*waves(lambda k, level: 4), STOP)
    shortfall = post.LEAST_CHECKED - periods
    assert shortfall > 0
    assert missed == (periods + 1) // 2 + shortfall


def test_twice_the_count_misses_at_least_half():
    missed, _ = post.judge_run(*waves(lambda k, level: 2 * follows(k, level)), STOP)
    assert missed >= post.LEAST_CHECKED // 2


def test_dead_output_misses_every_period():
    t, clock, out, mc = waves(follows)
    assert post.judge_run(t, clock, np.full(t.size, 0.7), mc, STOP) == (post.LEAST_CHECKED, 0)


def test_run_short_of_its_stop_time_fails():
    with pytest.raises(ValueError, match="before its stop time"):
        post.judge_run(*waves(follows), STOP + 10 * T)


def test_flat_clock_fails():
    t, clock, out, mc = waves(follows)
    with pytest.raises(ValueError, match="does not toggle"):
        post.judge_run(t, np.zeros(t.size), out, mc, STOP)
