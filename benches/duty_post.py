# ----------------------------------------------------------------------------
# duty_post.py   Duty before and after correction, final codes
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.duty import duty_cycle  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402

WAVE       = "duty_wave.txt"
COLUMNS    = ("v(clk_out)", "trim_word", "os_word", "az_bit", "done_bit")
BEFORE     = (32e-9, 40e-9)      # after reset, before start, trim at its mid code
SETTLE     = 2e-9                # from the last decision to the window's start
MIN_CYCLES = 50
TRIM_MID   = 32
TRIM_CODES = 64
OS_CODES   = 32


class DutyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

def codes(name, word, size):
    """Whole codes of a word column; fails on a fraction or a value out of range."""
    word = np.asarray(word, dtype=float)
    whole = np.rint(word)
    if np.any(np.abs(word - whole) > 1e-6) or np.any(whole < 0) or np.any(whole >= size):
        raise DutyError(f"{name}: values that are not codes 0 to {size - 1}")
    return whole.astype(int)


def sequence_end(t, done):
    """Time of the first rise of done; fails when it never rises or starts high."""
    high = np.asarray(done) > 0.5
    if high[0]:
        raise DutyError("done is high at the start of the run")
    if not high.any():
        raise DutyError("done never rose: the sequence did not end within the run")
    return float(t[np.argmax(high)])


def window_duty(t, v, vdd, start, stop):
    """Duty (fraction) and whole cycles of v between start and stop."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise DutyError(f"no samples between {start:.4g} and {stop:.4g} s")
    cycles = crossings(t[inside], v[inside], vdd / 2, "rise").size - 1
    if cycles < MIN_CYCLES:
        raise DutyError(f"{max(cycles, 0)} whole cycles between {start:.4g} and {stop:.4g} s, "
                        f"at least {MIN_CYCLES} needed")
    return duty_cycle(t[inside], v[inside], vdd / 2), cycles


def steady_code(name, t, word, start, stop):
    """The one code that a word holds from start to stop."""
    inside = (t >= start) & (t <= stop)
    held = np.unique(word[inside])
    if held.size != 1:
        raise DutyError(f"{name} changes between {start:.4g} and {stop:.4g} s: {held.tolist()}")
    return int(held[0])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(t, columns, vdd):
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise DutyError(f"the wave file lacks {', '.join(missing)}")
    if not 0.5 < vdd < 1.0:
        raise DutyError(f"vdd = {vdd} V is not a supply of this kit")
    v = columns["v(clk_out)"]
    trim = codes("trim_word", columns["trim_word"], TRIM_CODES)
    os_code = codes("os_word", columns["os_word"], OS_CODES)

    # Before correction
    trim_before = steady_code("trim", t, trim, *BEFORE)
    if trim_before != TRIM_MID:
        raise DutyError(f"trim is {trim_before}, not {TRIM_MID}, before the search")
    duty_before, _ = window_duty(t, v, vdd, *BEFORE)

    # After the last decision
    end = sequence_end(t, columns["done_bit"])
    start, stop = end + SETTLE, float(t[-1])
    if np.any(columns["az_bit"][t >= end] > 0.5):
        raise DutyError("dcc_az is high after the sequence ended")
    trim_after = steady_code("trim", t, trim, start, stop)
    os_after = steady_code("dcc_os", t, os_code, start, stop)
    duty_after, cycles = window_duty(t, v, vdd, start, stop)

    return {
        "error_pct": abs(duty_after * 100 - 50),
        "error_before_pct": abs(duty_before * 100 - 50),
        "duty_pct": duty_after * 100,
        "duty_before_pct": duty_before * 100,
        "trim": trim_after,
        "os": os_after,
        "done_ns": end * 1e9,
        "cycles": cycles,
    }


def read(path, vdd):
    try:
        t, columns = read_wrdata(path)
    except ValueError as error:
        raise DutyError(str(error)) from error
    return figures(t, columns, vdd)


def show(found, prefix=""):
    for name, value in found.items():
        text = f"{value:d}" if isinstance(value, (int, np.integer)) else f"{value:.4f}"
        print(f"{prefix}{name} = {text}")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    vdd = float(sys.argv[2] if len(sys.argv) > 2 else os.environ["SIGNOFF_VDD"])
    try:
        show(read(folder / WAVE, vdd))
    except DutyError as error:
        raise SystemExit(f"duty_post: {error}")


if __name__ == "__main__":
    main()
