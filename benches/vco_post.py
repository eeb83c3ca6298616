# ----------------------------------------------------------------------------
# vco_post.py   Band coverage figures from the vco bench log
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

RANGE_LOW = 6.25e9
RANGE_HIGH = 8.0e9
TARGET = 8.0e9
TOLERANCE = 5e6
BANDS = 64


def fail(message):
    sys.exit(f"Error: {message}")


def read_log():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        fail(f"{log} is missing")
    sweep, refine, done = {}, [], False
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or not words[0].startswith("vco_"):
            continue
        if words[0] == "vco_done":
            done = True
            continue
        if words[0] not in ("vco_sweep", "vco_refine") or len(words) != 6:
            fail(f"unparsed line in run.log: {line!r}")
        try:
            band, vctrl, frequency, power, power_buf = (float(word) for word in words[1:])
        except ValueError:
            fail(f"unparsed line in run.log: {line!r}")
        if not all(math.isfinite(value) for value in (vctrl, frequency, power, power_buf)) or frequency <= 0:
            fail(f"bad values in run.log: {line!r}")
        record = (int(band), vctrl, frequency, power, power_buf)
        if words[0] == "vco_sweep":
            sweep.setdefault(int(band), []).append(record)
        else:
            refine.append(record)
    if not done:
        fail("the sweep did not reach its end")
    return sweep, refine


# ---------------------------------------------------------------- band table
def band_table(sweep):
    if sorted(sweep) != list(range(BANDS)) or any(len(runs) != 2 for runs in sweep.values()):
        fail("the sweep does not hold both window ends of every band")
    table = {}
    for band, runs in sweep.items():
        (_, v_low, f_low, _, _), (_, v_high, f_high, _, _) = sorted(runs, key=lambda run: run[1])
        if f_high <= f_low:
            fail(f"band {band} does not rise with vctrl")
        table[band] = (f_low, f_high, (f_high - f_low) / (v_high - v_low))
    return table


def coverage(table):
    # Merge the band ranges and keep the merged piece that covers most of the
    # target range, so a gap shows as a low f_high or a high f_low.
    pieces = []
    for f_low, f_high, _ in sorted(table.values()):
        if pieces and f_low <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], f_high)
        else:
            pieces.append([f_low, f_high])

    def held(piece):
        return min(piece[1], RANGE_HIGH) - max(piece[0], RANGE_LOW)

    return max(pieces, key=held)


def reaches(entry):
    return entry[1] >= RANGE_LOW and entry[0] <= RANGE_HIGH


def overlap_min(table):
    shares = []
    for band in range(BANDS - 1):
        one, other = table[band], table[band + 1]
        if reaches(one) and reaches(other):
            common = min(one[1], other[1]) - max(one[0], other[0])
            narrower = min(one[1] - one[0], other[1] - other[0])
            shares.append(100 * common / narrower)
    if not shares:
        fail("no two adjacent bands reach into 6.25 to 8.0 GHz")
    return min(shares)


# ---------------------------------------------------------------- figures
def main():
    sweep, refine = read_log()
    table = band_table(sweep)
    f_low, f_high = coverage(table)
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap_min(table):.2f}")
    for band in range(BANDS):
        if reaches(table[band]):
            print(f"kvco_b{band}_ghz_per_v = {table[band][2] / 1e9:.4f}")

    if not refine:
        fail("no refinement run at 8.0 GHz")
    band, vctrl, frequency, power, power_buf = refine[-1]
    if any(run[0] != band for run in refine):
        fail("the refinement runs changed band")
    if abs(frequency - TARGET) > TOLERANCE:
        fail(f"band {band} ends at {frequency / 1e9:.4f} GHz, not within 5 MHz of 8.0 GHz")
    print(f"band_8g0 = {band}")
    print(f"vctrl_8g0 = {vctrl:.4f}")
    print(f"f_8g0_ghz = {frequency / 1e9:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"power_buf_mw = {power_buf * 1e3:.3f}")


main()
