# ----------------------------------------------------------------------------
# prescaler_post.py   Modulus misses from the prescaler bench waveforms
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import counts, edges, wave  # noqa: E402

# name, VCO frequency, stop time; the stop times match the deck's tran lines
RUNS = [
    ("6g25", 6.25e9, 26.9e-9),
    ("7g1",  7.1e9,  23.7e-9),
    ("8g0",  8.0e9,  21.0e-9),
]
MODULI = (3, 4)
START_CYCLES = 4
LEAST_CHECKED = 40


def fail(message):
    sys.exit(f"Error: {message}")


def judge_run(t, clock, out, mc, stop):
    """Misses and periods checked in one run's waveforms.

    The deck's stop time holds at least LEAST_CHECKED output periods after
    START_CYCLES when the prescaler follows mc. A run that ends short of its
    stop time cannot be judged. A run that reaches it with fewer periods
    counted more VCO cycles than it was asked for, and each period missing
    from LEAST_CHECKED counts as a miss beside those of the periods present.
    """
    if t[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the run ended at {t[-1]:.4g} s, before its stop time {stop:.4g} s")
    level = 0.5 * np.max(clock)
    vco_edges = edges.crossings(t, clock, level, "rise")
    if vco_edges.size < 2:
        raise ValueError("the VCO clock does not toggle")

    bounds = edges.crossings(t, out, level, "fall")[START_CYCLES:]
    shortfall = max(0, LEAST_CHECKED + 1 - bounds.size)
    if bounds.size < 3:
        return LEAST_CHECKED, 0

    # mc is read where out falls, before the toggle flop has moved it, since
    # that value is the one the prescaler took on the same VCO edge.
    expected = counts.alternating_moduli(t, mc, bounds[:-1], level, MODULI)
    found = counts.count_between(vco_edges, bounds)
    return counts.misses(found, expected) + shortfall, found.size


def check_run(folder, name, stop):
    t, columns = wave.read_wrdata(folder / f"prescaler_{name}.dat")
    try:
        clock, out, mc = columns["v(clk_div)"], columns["v(out)"], columns["v(mc)"]
    except KeyError as missing:
        fail(f"run {name} lacks column {missing}")
    return judge_run(t, clock, out, mc, stop)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    folder = Path(folder)

    total, checked = 0, 0
    for name, _, stop in RUNS:
        try:
            missed, periods = check_run(folder, name, stop)
        except ValueError as error:
            fail(f"run {name}: {error}")
        print(f"misses_{name} = {missed}")
        total += missed
        checked += periods
    print(f"misses = {total}")
    print(f"periods_checked = {checked}")


if __name__ == "__main__":
    main()
