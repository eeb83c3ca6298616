# ----------------------------------------------------------------------------
# vco_post.py   Band coverage and K_vco from the vco bench waveforms
# ----------------------------------------------------------------------------
import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import bands, edges, wave  # noqa: E402
from measure.supply import mean_between  # noqa: E402

RANGE_LOW = 6.25e9
RANGE_HIGH = 8.0e9
TARGET = 8.0e9
TOLERANCE = 5e6
BANDS = 64
WINDOW_MARGIN = 0.15
MID_SPAN = 0.05
MIN_STEPS = 50
VFIX_DRIFT = 2e-3       # V, most that the held vfix may move in a run

# Crossings of p0 skipped and periods timed in each segment, by kind of run.
# The deck sizes its segments from the same table.
RULES = {
    "far": ((2, 1), (1, 1)),
    "near": ((6, 1), (1, 2), (1, 2), (1, 1)),
    "refine": ((6, 4),),
}

Run = namedtuple("Run", "number band kind stop segments")
Segment = namedtuple("Segment", "vctrl start end")
Point = namedtuple("Point", "vctrl frequency first last")


def fail(message):
    sys.exit(f"Error: {message}")


# ---------------------------------------------------------------- run log
def read_log(folder):
    """Supply and runs in order from run.log, which must reach vco_done."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    supply, runs, done = None, {}, False
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or not words[0].startswith("vco_"):
            continue
        try:
            if words[0] == "vco_done" and len(words) == 1:
                done = True
            elif words[0] == "vco_supply" and len(words) == 2:
                supply = float(words[1])
            elif words[0] == "vco_vfix" and len(words) == 2:
                float(words[1])
            elif words[0] == "vco_run" and len(words) == 5 and words[3] in RULES:
                number = int(words[1])
                if number in runs:
                    raise ValueError
                runs[number] = Run(number, int(words[2]), words[3], float(words[4]), [])
            elif words[0] == "vco_segment" and len(words) == 5:
                runs[int(words[1])].segments.append(Segment(*map(float, words[2:])))
            else:
                raise ValueError
        except (ValueError, KeyError):
            raise ValueError(f"unparsed line in run.log: {line!r}") from None
    if not done or supply is None:
        raise ValueError("the deck did not reach its end")
    if sorted(runs) != list(range(len(runs))):
        raise ValueError("run numbers are not 0, 1, 2 and so on")
    for run in runs.values():
        if len(run.segments) != len(RULES[run.kind]):
            raise ValueError(f"run {run.number} ({run.kind}) has {len(run.segments)} segments")
        ends = [value for segment in run.segments for value in (segment.start, segment.end)]
        if ends[0] < 0 or any(b < a for a, b in zip(ends, ends[1:])) or ends[-1] > run.stop:
            raise ValueError(f"run {run.number}: segments out of order")
    return supply, [runs[number] for number in sorted(runs)]


def levels(supply, kind):
    """vctrl of each segment of a sweep run."""
    low, high, mid = WINDOW_MARGIN, supply - WINDOW_MARGIN, supply / 2
    if kind == "far":
        return (low, high)
    return (low, mid - MID_SPAN, mid + MID_SPAN, high)


# ---------------------------------------------------------------- one run
def held_vfix(folder):
    """The slow path's preset that the deck read and started vfix at."""
    found = [line.split() for line in (Path(folder) / "run.log").read_text(errors="replace").splitlines()
             if line.startswith("vco_vfix")]
    if len(found) != 1 or len(found[0]) != 2:
        raise ValueError(f"run.log holds {len(found)} vco_vfix lines, one needed")
    try:
        value = float(found[0][1])
    except ValueError:
        raise ValueError(f"vco_vfix {found[0][1]!r} is not a number") from None
    if not 0 < value < 1:
        raise ValueError(f"vco_vfix {value} V is outside the supply")
    return value


def check_vfix(t, vfix, start, preset):
    """vfix must stay within VFIX_DRIFT of the preset from start on."""
    held = np.asarray(vfix, dtype=float)[np.asarray(t) >= start]
    if held.size == 0 or not np.all(np.isfinite(held)):
        raise ValueError("no finite vfix in the segments")
    worst = float(np.max(np.abs(held - preset)))
    if worst > VFIX_DRIFT:
        raise ValueError(f"vfix moved {worst * 1e3:.2f} mV from its preset of {preset:.4f} V")


def measure_run(folder, supply, run, preset=None):
    """Points of every segment of a run, with the waveform for power.

    Given the preset, vfix is checked over the segments as well.
    """
    t, columns = wave.read_wrdata(Path(folder) / f"vco_wave_{run.number}")
    if t[-1] < 0.999 * run.stop:
        raise ValueError(f"the run stopped at {t[-1]:.4g} s of {run.stop:.4g} s")
    if preset is not None:
        check_vfix(t, columns["v(vfix)"], run.segments[0].start, preset)
    points = []
    for segment, (skip, periods) in zip(run.segments, RULES[run.kind]):
        timing = bands.segment_timing(t, columns["v(p0)"], supply / 2,
                                      segment.start, segment.end, skip, periods)
        steps = bands.steps_per_period(t, timing, periods)
        if steps < MIN_STEPS:
            raise ValueError(f"{steps:.1f} steps a period at vctrl = {segment.vctrl} V")

        # the buffer must pass every period to out_clk
        clk = edges.crossings(t, columns["v(out_clk)"], supply / 2, "rise")
        passed = np.count_nonzero((clk >= timing.first) & (clk < timing.last))
        if passed != periods:
            raise ValueError(f"out_clk rose {passed} times in {periods} periods of p0")
        points.append(Point(segment.vctrl, timing.frequency, timing.first, timing.last))
    return points, t, columns


# ---------------------------------------------------------------- figures
def sweep(folder, supply, runs, preset=None):
    """Points of every band and the set of bands run near the range."""
    points, near = {}, set()
    for run in runs:
        if run.kind == "refine":
            continue
        if run.band in points:
            raise ValueError(f"band {run.band} is swept twice")
        expected = levels(supply, run.kind)
        if any(abs(segment.vctrl - level) > bands.VCTRL_MATCH
               for segment, level in zip(run.segments, expected)):
            raise ValueError(f"run {run.number}: vctrl levels are not those of a {run.kind} run")
        try:
            points[run.band] = measure_run(folder, supply, run, preset)[0]
        except (ValueError, KeyError) as error:
            raise ValueError(f"run {run.number}: {error}") from None
        if run.kind == "near":
            near.add(run.band)
    return points, near


def band_figures(points, near, supply):
    """Coverage, least overlap and the K_vco pair of every band that reaches the range."""
    ends = [(band, point[0], point[1])
            for band, band_points in points.items()
            for point in (band_points[0], band_points[-1])]
    table = bands.band_table(ends, BANDS)
    f_low, f_high = bands.coverage(table, RANGE_LOW, RANGE_HIGH)
    overlap = bands.least_overlap(table, RANGE_LOW, RANGE_HIGH)
    reaching = bands.reaching(table, RANGE_LOW, RANGE_HIGH)
    missing = [band for band in reaching if band not in near]
    if missing:
        raise ValueError(f"bands {missing} reach the range but ran at the window ends only")
    slopes = {band: (table[band].kvco,
                     bands.local_kvco([point[:2] for point in points[band]], supply / 2, MID_SPAN))
              for band in reaching}
    return f_low, f_high, overlap, slopes


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        supply, runs = read_log(folder)
        preset = held_vfix(folder)
        points, near = sweep(folder, supply, runs, preset)
        f_low, f_high, overlap, slopes = band_figures(points, near, supply)
    except ValueError as error:
        fail(str(error))

    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    for band, (window, local) in slopes.items():
        print(f"kvco_window_b{band:02d}_ghz_per_v = {window / 1e9:.4f}")
        print(f"kvco_mid_b{band:02d}_ghz_per_v = {local / 1e9:.4f}")

    # power at 8.0 GHz
    refine = [run for run in runs if run.kind == "refine"]
    if not refine:
        fail("no run at 8.0 GHz")
    run = refine[-1]
    if any(each.band != run.band for each in refine):
        fail("the runs at 8.0 GHz changed band")
    try:
        (point,), t, columns = measure_run(folder, supply, run, preset)
        power_vco = -supply * mean_between(t, columns["i(vvco)"], point.first, point.last)
        power_buf = -supply * mean_between(t, columns["i(vbuf)"], point.first, point.last)
    except (ValueError, KeyError) as error:
        fail(f"run {run.number}: {error}")
    if abs(point.frequency - TARGET) > TOLERANCE:
        fail(f"band {run.band} ends at {point.frequency / 1e9:.4f} GHz, more than 5 MHz from 8.0 GHz")
    print(f"vfix_v = {preset:.4f}")
    print(f"band_8g0 = {run.band}")
    print(f"vctrl_8g0 = {point.vctrl:.4f}")
    print(f"f_8g0_ghz = {point.frequency / 1e9:.4f}")
    print(f"power_mw = {power_vco * 1e3:.3f}")
    print(f"power_buf_mw = {power_buf * 1e3:.3f}")


if __name__ == "__main__":
    main()
