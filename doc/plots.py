#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   PNG plots for the datasheet from bench runs
# ----------------------------------------------------------------------------
"""Makes doc/tuning_tt.png and doc/lock_tt.png from the run folders of the vco
bench and the loop bench at tt. Each plot names its run in its footer."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vco_post  # noqa: E402
from measure import bands, wave  # noqa: E402

T_REF = 3.2e-9


def footer(figure, text):
    figure.text(0.01, 0.01, f"Made by doc/plots.py. {text}", fontsize=7, color="0.35")


def tuning(folder, out):
    supply, sweep, _ = vco_post.read_log(folder)
    runs = [(band, vctrl, vco_post.measure_run(folder, supply, run, stop)[0])
            for run, band, vctrl, stop in sweep]
    table = bands.band_table(runs, vco_post.BANDS)
    window = sorted({vctrl for _, vctrl, _ in runs})
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for number, band in table.items():
        shade = "C0" if bands.reaches(band, 6.25e9, 8.0e9) else "0.75"
        axes.plot(window, [band.f_low / 1e9, band.f_high / 1e9], color=shade, lw=0.8)
    axes.axhspan(6.25, 8.0, color="C1", alpha=0.12, lw=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning over the 64 bands, tt, 25 °C")
    footer(figure, f"Schematic, vco bench at tt ({folder.name}), window ends only.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def lock(folder, out):
    error = np.loadtxt(folder / "phase_error.txt")
    t, columns = wave.read_wrdata(folder / "loop.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    cycles = np.arange(len(error))
    top.plot(cycles * T_REF * 1e6, error, ".", ms=2)
    top.axhspan(-8, 8, color="C2", alpha=0.12, lw=0)
    top.set_ylabel("fb − ref at the PFD (ps)")
    top.set_title("Whole transistor loop at 25.6, tt, from a 15 ps step")
    start = t[-1] - len(error) * T_REF
    keep = t >= start
    bottom.plot((t[keep] - start) * 1e6, columns["v(vctrl)"][keep] * 1e3, lw=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time from the first reference edge (µs)")
    footer(figure, "Schematic, loop bench at tt; band of ±8 ps is the lock rule.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", type=Path, default=ROOT / "build/signoff/doura.sim.vco/spec/vco/tt_temp_25.0")
    parser.add_argument("--loop", type=Path, default=ROOT / "build/signoff/doura.sim.loop/spec/loop/tt")
    args = parser.parse_args()
    for folder in (args.vco, args.loop):
        if not folder.is_dir():
            sys.exit(f"plots: {folder} is missing; run its bench at tt first")
    tuning(args.vco, ROOT / "doc/tuning_tt.png")
    lock(args.loop, ROOT / "doc/lock_tt.png")


if __name__ == "__main__":
    main()
