#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_mc.py   Pump lock point against the sampler trim, over seeds
# ----------------------------------------------------------------------------
"""Under signoff the corner and cells come from SIGNOFF_*. By hand:

    build/venv/bin/python benches/offset_mc.py --corner tt --out build/offset/mc-tt
"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# Threshold mismatch of sigma 15 mV / sqrt(nfin) on every device of these
# cells. The bias cell is included because its mirror sets the pump's input.
SIGMA       = mismatch.SIGMA_SINGLE_FIN
CELLS       = ("pfd", "cp", "bbpd", "bias")
SEEDS       = tuple(range(1, 25))

# 32, 0 and 63 give the reach, the pairs give the steps at both ends and at
# the carries of the top three bits, where the bank's sizing shows
ORDER       = (32, 0, 63, 31, 1, 62, 15, 16, 47, 48)
PAIRS       = ((0, 1), (15, 16), (31, 32), (47, 48), (62, 63))
RESOLUTION  = 0.03e-12

# A mismatched pump can balance well outside the block bench's skews, so a
# wide first run places the fine one. The ramp's offset source moves fb
# cleanly by about 30 ps only, so a balance further out is taken from the
# wide run's line and flagged as coarse.
WIDE_SKEWS  = (-30e-12, -10e-12, 10e-12, 30e-12)
FINE_LIMIT  = 24e-12

# pump at rest, held from its resting state
REST_STOP    = 400e-12
REST_STEP    = 5e-12
REST_AVERAGE = 100e-12
MIDDLE      = 32
LAST        = 63
PS          = 1e12

FIELDS = ("seed", "lock_ps", "mid_ps", "offset_ps", "low_ps", "high_ps", "step_max_ps", "step_min_ps",
          "coarse")


class OffsetError(ValueError):
    pass


# ----------------------------------------------------------------------------
# One draw
# ----------------------------------------------------------------------------

def leakage(setup):
    """Pump current into vctrl at rest, from the deck of blocks.leakage.

    With mismatch the operating point can settle with up held high, since
    the PFD's storage nodes have only keepers at DC. The resting state is
    set as an initial condition instead and held through a short transient,
    whose last REST_AVERAGE gives the current.
    """
    deck = blocks.leak_deck(setup)
    if deck.count(".control") != 1:
        raise OffsetError("the leak deck no longer has one control block")
    vdd = setup.vdd
    deck = deck[:deck.index(".control")] + f".ic v(upb)={vdd} v(xpfd.qbd)={vdd}\n" + blocks.control(
        f"tran 1p {REST_STOP:.4e} 0 {REST_STEP:.4e}",
        f"meas tran leak avg i(vctl) from={REST_STOP - REST_AVERAGE:.4e} to={REST_STOP:.4e}",
        f"meas tran up_rest max v(up) from={REST_STOP - REST_AVERAGE:.4e} to={REST_STOP:.4e}",
        f"meas tran dn_rest max v(dn) from={REST_STOP - REST_AVERAGE:.4e} to={REST_STOP:.4e}",
        'echo "leak = $&leak"', 'echo "up_rest = $&up_rest"', 'echo "dn_rest = $&dn_rest"')
    text = spice.run(setup, "leak", deck)
    if max(spice.printed(text, "up_rest"), spice.printed(text, "dn_rest")) > 0.1 * vdd:
        raise spice.BenchError("leak: the PFD did not rest with up and dn low")
    return spice.printed(text, "leak")


def measure(setup, cells):
    """Lock point and sampler thresholds of one netlist, in seconds."""
    setup.cells = cells
    (setup.folder / "cells.sp").write_text(cells)
    leak = leakage(setup)
    lock = blocks.pfd_offset(setup, leak, WIDE_SKEWS, extrapolate=True)["pfd_offset"]
    coarse = abs(lock) > FINE_LIMIT
    if not coarse:
        lock = blocks.pfd_offset(setup, leak, tuple(lock + skew for skew in blocks.OFFSET_SKEWS))["pfd_offset"]
    table = blocks.sampler(setup, ORDER, RESOLUTION)["sampler_trim"]
    return lock, {code: table[code] for code in ORDER}, coarse


def record(seed, lock, thresholds, coarse=False):
    """One row of FIELDS, in ps, from a lock point and its thresholds."""
    for code in (MIDDLE, 0, LAST) + tuple(code for pair in PAIRS for code in pair):
        if code not in thresholds or not math.isfinite(thresholds[code]):
            raise OffsetError(f"seed {seed}: no threshold at trim {code}")
    if not math.isfinite(lock):
        raise OffsetError(f"seed {seed}: lock point {lock!r}")
    middle = thresholds[MIDDLE]
    steps = [thresholds[high] - thresholds[low] for low, high in PAIRS]
    return {
        "seed": seed,
        "lock_ps": lock * PS,
        "mid_ps": middle * PS,
        "offset_ps": (lock - middle) * PS,
        "low_ps": (middle - thresholds[0]) * PS,
        "high_ps": (thresholds[LAST] - middle) * PS,
        "step_max_ps": max(steps) * PS,
        "step_min_ps": min(steps) * PS,
        "coarse": int(coarse),
    }


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def summarise(rows, lsb_ps):
    """Bench figures from the rows of every seed and the DTC's mean LSB.

    The reach is judged about the mean offset: the trim must cover the mean
    plus and minus reach_sigma standard deviations on its weaker side.
    """
    if len(rows) < 2:
        raise OffsetError(f"{len(rows)} seeds, two or more needed for a sigma")
    if not (math.isfinite(lsb_ps) and lsb_ps > 0):
        raise OffsetError(f"DTC LSB {lsb_ps!r} ps")
    seeds = [row["seed"] for row in rows]
    if len(set(seeds)) != len(seeds):
        raise OffsetError("a seed appears twice")
    for row in rows:
        for name in FIELDS[1:]:
            if not math.isfinite(row[name]):
                raise OffsetError(f"seed {row['seed']}: {name} = {row[name]!r}")
        if row["low_ps"] <= 0 or row["high_ps"] <= 0:
            raise OffsetError(f"seed {row['seed']}: the trim does not move the threshold both ways")

    offset = np.array([row["offset_ps"] for row in rows])
    mean, sigma = float(np.mean(offset)), float(np.std(offset, ddof=1))
    low = min(row["low_ps"] for row in rows)
    high = min(row["high_ps"] for row in rows)
    step = max(row["step_max_ps"] for row in rows)
    uncovered = sum(1 for row in rows if not -row["low_ps"] <= row["offset_ps"] <= row["high_ps"])
    reach = min(high - mean, low + mean)
    return {
        "sigma_ps": sigma,
        "mean_ps": mean,
        "offset_max_ps": float(np.max(np.abs(offset))),
        "trim_low_ps": low,
        "trim_high_ps": high,
        "reach_sigma": reach / sigma if sigma > 0 else math.inf,
        "trim_step_ps": step,
        "step_min_ps": min(row["step_min_ps"] for row in rows),
        "dtc_lsb_ps": lsb_ps,
        "step_lsb": step / lsb_ps,
        "uncovered": uncovered,
        "coarse": sum(row["coarse"] for row in rows),
        "seeds": len(rows),
    }


def read_rows(path):
    """Rows of a bench's CSV, the no-mismatch row (seed 0) left out."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise OffsetError(f"{path}: columns {reader.fieldnames}, {list(FIELDS)} expected")
        rows = []
        for line, raw in enumerate(reader, start=2):
            try:
                row = {name: float(raw[name]) for name in FIELDS}
            except (TypeError, ValueError):
                raise OffsetError(f"{path}, line {line}: not a number in {raw}") from None
            row["seed"] = int(row["seed"])
            row["coarse"] = int(row["coarse"])
            if row["seed"] != 0:
                rows.append(row)
    return rows


def text(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.4g}")
    return "\n".join(lines)


def dtc_lsb(setup):
    """Mean DTC step over its range, from the corner's own code table."""
    delays = blocks.dtc(setup)["dtc_delay"]
    return (delays[-1] - delays[0]) / (len(delays) - 1) * PS


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def cpu_now():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="hand run at tt, ss or ff, outside signoff")
    parser.add_argument("--out", help="run folder, build/offset_mc/CORNER by default")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N seeds only, by hand")
    args = parser.parse_args()
    if not 2 <= args.seeds <= len(SEEDS):
        raise OffsetError(f"--seeds {args.seeds}: 2 to {len(SEEDS)}")

    began = cpu_now()
    setup = spice.Setup(args.corner, out=args.out or (f"build/offset_mc/{args.corner}" if args.corner else None))
    nominal = setup.cells
    lsb = dtc_lsb(setup)
    reference = record(0, *measure(setup, nominal))
    print(f"# corner {setup.corner}, sigma {SIGMA * 1e3:.0f} mV/sqrt(nfin) on {', '.join(CELLS)}")
    print(f"# no mismatch: lock {reference['lock_ps']:.3f} ps, threshold at {MIDDLE} "
          f"{reference['mid_ps']:.3f} ps, reach -{reference['low_ps']:.3f} +{reference['high_ps']:.3f} ps, "
          f"steps {reference['step_min_ps']:.3f} to {reference['step_max_ps']:.3f} ps", flush=True)

    rows = []
    for seed in SEEDS[:args.seeds]:
        rows.append(record(seed, *measure(setup, mismatch.apply(nominal, seed, CELLS))))
        print("# " + ", ".join(f"{name} {rows[-1][name]:.3f}" for name in FIELDS[1:]) + f", seed {seed}",
              flush=True)
    setup.cells = nominal
    (setup.folder / "cells.sp").write_text(nominal)

    with open(setup.folder / "offset_mc.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows([reference] + rows)

    figures = summarise(rows, lsb)
    figures["nominal_offset_ps"] = reference["offset_ps"]
    figures["cpu_s"] = cpu_now() - began
    print(text(figures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, mismatch.MismatchError, OffsetError, ValueError, OSError) as error:
        print(f"offset_mc bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
