# ----------------------------------------------------------------------------
# divider_post.py   Counts, retimer margins and DTC edges of the divider bench
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import counts, edges, wave  # noqa: E402
from model.params import CornerParams  # noqa: E402
import divider_search  # noqa: E402

START_INTERVALS = 2          # div_clk intervals of the uic start, not judged
LEAST_INTERVALS = 27         # judged intervals a window must hold
LOWEST, HIGHEST = 19, 26
STEPS = frozenset((a, b) for a in range(LOWEST, HIGHEST + 1) for b in range(LOWEST, HIGHEST + 1)
                  if abs(a - b) in (1, 2))
P_BITS = ("p0", "p1", "p2", "p3")
S_BITS = ("s0", "s1")
CODE_BITS = tuple(f"c{bit}" for bit in range(7))
RAIL_SHARE = 0.1             # a word bit must sit this close to a rail when read
RATE_TOLERANCE = 1e-3

# Own setup and hold of the retimer flop: the worst of benches/divider_flop.sp
# over tt, ss and ff at 0 and 105 C (15.9 ps at ss 105 C, 3.5 ps at ss 0 C),
# each raised by one 2 ps step of its sweep
FLOP_SETUP = 18e-12
FLOP_HOLD = 6e-12


def fail(message):
    sys.exit(f"Error: {message}")


# ----------------------------------------------------------------------------
# Words and counts
# ----------------------------------------------------------------------------

def read_word(t, columns, bits, times, vdd):
    """Integer word on the lines at each time, LSB first in bits."""
    word = np.zeros(len(times), dtype=int)
    for position, name in enumerate(bits):
        key = f"v({name})"
        if key not in columns:
            raise ValueError(f"no column {key}")
        level = np.interp(times, t, columns[key])
        settled = (level < RAIL_SHARE * vdd) | (level > (1 - RAIL_SHARE) * vdd)
        if not np.all(settled):
            raise ValueError(f"{name} is between the rails at {times[~settled][0]:.4g} s")
        word |= (level > 0.5 * vdd).astype(int) << position
    return word


def asked_counts(p, s):
    """N = 3P + S for each word pair."""
    p = np.asarray(p, dtype=int)
    s = np.asarray(s, dtype=int)
    if p.shape != s.shape:
        raise ValueError(f"{p.size} P words against {s.size} S words")
    return 3 * p + s


def missing_steps(asked):
    """Steps of one and two between 19 and 26 that the asked sequence lacks."""
    asked = [int(n) for n in asked]
    return STEPS - set(zip(asked, asked[1:]))


# ----------------------------------------------------------------------------
# Retimer
# ----------------------------------------------------------------------------

def retimer_rooms(clock, transitions):
    """Time from each D transition to the next clock rise, and from the clock
    rise before it to the transition (setup and hold room).

    Transitions without a clock rise on both sides are left out.
    """
    clock = np.asarray(clock, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    if clock.size < 2 or np.any(np.diff(clock) <= 0):
        raise ValueError("clock rises must be at least two and increasing")
    after = np.searchsorted(clock, transitions, side="right")
    inside = (after > 0) & (after < clock.size)
    if not np.any(inside):
        raise ValueError("no D transition lies between two clock rises")
    setup = clock[after[inside]] - transitions[inside]
    hold = transitions[inside] - clock[after[inside] - 1]
    return setup, hold


# ----------------------------------------------------------------------------
# DTC
# ----------------------------------------------------------------------------

def edge_delays(launch, output):
    """Delay from each launch edge to the first output edge before the next
    launch; NaN where none arrives. The last launch has no bound and is left
    out."""
    launch = np.asarray(launch, dtype=float)
    output = np.asarray(output, dtype=float)
    if launch.size < 2:
        raise ValueError("at least two launch edges are needed")
    delays = np.full(launch.size - 1, np.nan)
    index = np.searchsorted(output, launch[:-1], side="right")
    for k, position in enumerate(index):
        if position < output.size and output[position] < launch[k + 1]:
            delays[k] = output[position] - launch[k]
    return delays


def code_misses(codes, delays, high=127, low=0):
    """Edges whose delay is not that of their own code within a quarter LSB.

    A steady edge carries the same code as the edges before and after it,
    so no code change reaches the DTC near it. The mean of the steady edges
    of each code is that code's delay, and the LSB is the span from the low
    code to the high code over their distance. Returns the misses, the LSB
    and the largest error in LSB.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.size != delays.size:
        raise ValueError(f"{codes.size} codes against {delays.size} delays")
    steady = np.zeros(codes.size, dtype=bool)
    steady[1:-1] = (codes[1:-1] == codes[:-2]) & (codes[1:-1] == codes[2:])
    steady &= np.isfinite(delays)
    reference = {}
    for code in np.unique(codes):
        chosen = steady & (codes == code)
        if not np.any(chosen):
            raise ValueError(f"code {code} has no steady edge")
        reference[int(code)] = float(np.mean(delays[chosen]))
    if high not in reference or low not in reference:
        raise ValueError(f"codes {low} and {high} are both needed for the LSB")
    lsb = (reference[high] - reference[low]) / (high - low)
    if not lsb > 0:
        raise ValueError(f"the DTC delay does not rise with its code (LSB {lsb:.3g} s)")
    error = np.abs(delays - np.array([reference[int(code)] for code in codes])) / lsb
    missed = ~np.isfinite(error) | (error > 0.25)
    worst = float(np.nanmax(error)) if np.any(np.isfinite(error)) else math.inf
    return int(np.count_nonzero(missed)), lsb, worst


def code_rooms(launch, delays, codes, line_edges):
    """Time from each DTC output edge to the first move of a code line that
    the next code changes, for the edges followed by a code change.

    line_edges holds the crossing times of each code line, LSB first. A
    negative room means the new code reached the DTC before its edge left.
    """
    codes = np.asarray(codes, dtype=int)
    launch = np.asarray(launch, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if not (codes.size == delays.size and launch.size >= codes.size):
        raise ValueError("codes, delays and launch edges do not line up")
    rooms = []
    for k in range(codes.size - 1):
        changed = int(codes[k] ^ codes[k + 1])
        if not changed:
            continue
        moves = []
        for bit, crossings in enumerate(line_edges):
            if changed >> bit & 1:
                later = np.asarray(crossings)[np.asarray(crossings) > launch[k]]
                if later.size:
                    moves.append(later[0])
        if not moves:
            raise ValueError(f"code change after edge {k} never reached the lines")
        rooms.append(min(moves) - (launch[k] + delays[k]))
    return np.array(rooms)


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def read_windows(path):
    """Name, start, stop and rate of each rate window."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if not lines or lines[0] != ["name", "start", "stop", "rate"]:
        raise ValueError(f"{path}: header missing")
    windows = []
    for row in lines[1:]:
        if len(row) != 4:
            raise ValueError(f"{path}: unparsed line {' '.join(row)!r}")
        try:
            start, stop, rate = (float(value) for value in row[1:])
        except ValueError:
            raise ValueError(f"{path}: unparsed line {' '.join(row)!r}") from None
        if not (0 <= start < stop and rate > 0):
            raise ValueError(f"{path}: window {row[0]} is empty or has no rate")
        windows.append((row[0], start, stop, rate))
    if not windows:
        raise ValueError(f"{path}: no window")
    return windows


def search_plan(corner):
    """The fastest rate that band search visits and the largest DTC code."""
    params = CornerParams.load(ROOT / "model" / "corners" / f"{corner}.json")
    return divider_search.fastest(params)[0], divider_search.code_top(params)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def judge(folder, vdd, corner):
    windows = read_windows(folder / "divider_windows.txt")
    t, columns = wave.read_wrdata(folder / "divider.dat")
    if t[-1] < windows[-1][2] * (1 - 1e-6):
        raise ValueError(f"the run ended at {t[-1]:.4g} s before its stop time {windows[-1][2]:.4g} s")
    for name in ("clk_rt", "div", "div_clk", "fb"):
        if f"v({name})" not in columns:
            raise ValueError(f"no column v({name})")

    # the fastest window must run at the search's fastest band
    expected_fast, top = search_plan(corner)
    if not math.isclose(windows[-1][3], expected_fast, rel_tol=1e-5):
        raise ValueError(f"the last window ran at {windows[-1][3]:.6g} Hz, the search "
                         f"at {corner} visits {expected_fast:.6g} Hz")

    half = 0.5 * vdd
    clock = edges.crossings(t, columns["v(clk_rt)"], half, "rise")
    launch = edges.crossings(t, columns["v(div_clk)"], half, "rise")[START_INTERVALS:]
    div = np.sort(np.concatenate([edges.crossings(t, columns["v(div)"], half, edge)
                                  for edge in ("rise", "fall")]))
    fb = edges.crossings(t, columns["v(fb)"], half, "rise")
    if launch.size < 2:
        raise ValueError("div_clk rose fewer than two times after the start")

    found = counts.count_between(clock, launch)
    asked = asked_counts(read_word(t, columns, P_BITS, launch[:-1], vdd),
                         read_word(t, columns, S_BITS, launch[:-1], vdd))
    codes = read_word(t, columns, CODE_BITS, launch[:-1], vdd)
    if codes.size and codes.max() != top:
        raise ValueError(f"the largest code is {codes.max()}, the logic's at {corner} is {top}")
    delays = edge_delays(launch, fb)
    line_edges = [np.sort(np.concatenate([edges.crossings(t, columns[f"v({name})"], half, edge)
                                          for edge in ("rise", "fall")]))
                  for name in CODE_BITS]

    figures = {"misses": 0, "dtc_misses": 0, "intervals": 0, "code_top": top}
    setup_least, hold_least, room_least = math.inf, math.inf, math.inf
    for name, start, stop, rate in windows:
        chosen = (launch[:-1] >= start) & (launch[:-1] < stop)
        if np.count_nonzero(chosen) < LEAST_INTERVALS:
            raise ValueError(f"window {name} holds {np.count_nonzero(chosen)} intervals, "
                             f"{LEAST_INTERVALS} needed")
        lacking = missing_steps(asked[chosen])
        if lacking:
            raise ValueError(f"window {name} lacks the steps {sorted(lacking)}")
        inner = clock[(clock >= start) & (clock < stop)]
        measured = 1 / np.median(np.diff(inner))
        if abs(measured / rate - 1) > RATE_TOLERANCE:
            raise ValueError(f"window {name} ran at {measured:.6g} Hz, not {rate:.6g} Hz")

        missed = counts.misses(found[chosen], asked[chosen])
        transitions = div[(div >= max(start, launch[0])) & (div < stop)]
        setup, hold = retimer_rooms(clock, transitions)
        dtc_missed, lsb, worst = code_misses(codes[chosen], delays[chosen], high=top)
        rooms = code_rooms(launch[:-1][chosen], delays[chosen], codes[chosen], line_edges)
        if rooms.size == 0:
            raise ValueError(f"window {name} holds no code change")

        figures[f"misses_{name}"] = missed
        figures[f"counts_low_{name}"] = int(found[chosen].min())
        figures[f"counts_high_{name}"] = int(found[chosen].max())
        figures[f"setup_room_ps_{name}"] = setup.min() * 1e12
        figures[f"hold_room_ps_{name}"] = hold.min() * 1e12
        figures[f"dtc_misses_{name}"] = dtc_missed
        figures[f"dtc_lsb_ps_{name}"] = lsb * 1e12
        figures[f"dtc_worst_lsb_{name}"] = worst
        figures[f"dtc_code_room_ps_{name}"] = rooms.min() * 1e12
        figures[f"rate_ghz_{name}"] = measured / 1e9
        figures["misses"] += missed
        figures["dtc_misses"] += dtc_missed
        figures["intervals"] += int(np.count_nonzero(chosen))
        setup_least = min(setup_least, setup.min())
        hold_least = min(hold_least, hold.min())
        room_least = min(room_least, rooms.min())

    figures["setup_ps"] = (setup_least - FLOP_SETUP) * 1e12
    figures["hold_ps"] = (hold_least - FLOP_HOLD) * 1e12
    figures["dtc_code_room_ps"] = room_least * 1e12
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not vdd or not corner:
        fail("SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER must be set")
    try:
        figures = judge(Path(folder), float(vdd), corner)
    except ValueError as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
