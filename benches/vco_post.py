# ----------------------------------------------------------------------------
# vco_post.py   Band coverage figures from the vco bench waveforms
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import bands, edges, wave  # noqa: E402
from measure.supply import mean_between  # noqa: E402

RANGE_LOW = 6.25e9
RANGE_HIGH = 8.0e9
TARGET = 8.0e9
TOLERANCE = 5e6
BANDS = 64
FIRST_EDGE = 2
TIMED_PERIODS = 10


def fail(message):
    sys.exit(f"Error: {message}")


# ---------------------------------------------------------------- run log
def read_log(folder):
    log = folder / "run.log"
    if not log.is_file():
        fail(f"{log} is missing")
    supply, sweep, refine, done = None, [], [], False
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or not words[0].startswith("vco_"):
            continue
        try:
            if words[0] == "vco_done" and len(words) == 1:
                done = True
            elif words[0] == "vco_supply" and len(words) == 2:
                supply = float(words[1])
            elif words[0] in ("vco_sweep", "vco_refine") and len(words) == 5:
                run = (int(words[1]), int(float(words[2])), float(words[3]), float(words[4]))
                (sweep if words[0] == "vco_sweep" else refine).append(run)
            else:
                raise ValueError
        except ValueError:
            fail(f"unparsed line in run.log: {line!r}")
    if not done or supply is None:
        fail("the deck did not reach its end")
    return supply, sweep, refine


# ---------------------------------------------------------------- one run
def measure_run(folder, supply, run, stop):
    try:
        t, columns = wave.read_wrdata(folder / f"vco_wave_{run}")
        if t[-1] < 0.999 * stop:
            raise ValueError(f"the run stopped at {t[-1]:.4g} s of {stop:.4g} s")
        rises = edges.crossings(t, columns["v(out_clk)"], supply / 2, "rise")
        if rises.size < FIRST_EDGE + TIMED_PERIODS + 1:
            raise ValueError(f"{rises.size} rising edges")
        timed = rises[FIRST_EDGE:FIRST_EDGE + TIMED_PERIODS + 1]
        start, end = timed[0], timed[-1]
        power_vco = -supply * mean_between(t, columns["i(vvco)"], start, end)
        power_buf = -supply * mean_between(t, columns["i(vbuf)"], start, end)
    except (ValueError, KeyError) as error:
        fail(f"run {run}: {error}")
    return edges.frequency(timed), power_vco, power_buf


# ---------------------------------------------------------------- figures
def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply, sweep, refine = read_log(folder)

    runs = [(band, vctrl, measure_run(folder, supply, run, stop)[0])
            for run, band, vctrl, stop in sweep]
    try:
        table = bands.band_table(runs, BANDS)
        f_low, f_high = bands.coverage(table, RANGE_LOW, RANGE_HIGH)
        overlap = bands.least_overlap(table, RANGE_LOW, RANGE_HIGH)
    except ValueError as error:
        fail(str(error))
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    for band in bands.reaching(table, RANGE_LOW, RANGE_HIGH):
        print(f"kvco_b{band}_ghz_per_v = {table[band].kvco / 1e9:.4f}")

    if not refine:
        fail("no run at 8.0 GHz")
    run, band, vctrl, stop = refine[-1]
    if any(each[1] != band for each in refine):
        fail("the runs at 8.0 GHz changed band")
    frequency, power_vco, power_buf = measure_run(folder, supply, run, stop)
    if abs(frequency - TARGET) > TOLERANCE:
        fail(f"band {band} ends at {frequency / 1e9:.4f} GHz, more than 5 MHz from 8.0 GHz")
    print(f"band_8g0 = {band}")
    print(f"vctrl_8g0 = {vctrl:.4f}")
    print(f"f_8g0_ghz = {frequency / 1e9:.4f}")
    print(f"power_mw = {power_vco * 1e3:.3f}")
    print(f"power_buf_mw = {power_buf * 1e3:.3f}")


if __name__ == "__main__":
    main()
