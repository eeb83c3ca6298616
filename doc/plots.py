#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   PNG plots for the datasheet from bench runs
# ----------------------------------------------------------------------------
"""Makes doc/tuning_tt.png and doc/lock_tt.png from the run folders of the vco
bench and the loop bench at tt, doc/phase_noise_tt.png from a model bench run
at tt, doc/lock_cold_tt.png from the model's cold start (make lock) and
doc/supply_step.png from the model's supply steps (make supply). Each plot
names its run in its footer."""

import argparse
import json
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



def footer(figure, text):
    figure.text(0.01, 0.01, f"Made by doc/plots.py. {text}", fontsize=7, color="0.35")


def tuning(folder, out):
    supply, runs = vco_post.read_log(folder)
    points, near = vco_post.sweep(folder, supply, runs)
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    ends = [(band, point[0], point[1]) for band, band_points in points.items()
            for point in (band_points[0], band_points[-1])]
    table = bands.band_table(ends, vco_post.BANDS)
    for band, band_points in sorted(points.items()):
        shade = "C0" if bands.reaches(table[band], 6.25e9, 8.0e9) else "0.75"
        axes.plot([point[0] for point in band_points], [point[1] / 1e9 for point in band_points],
                  color=shade, lw=0.8, marker="." if band in near else None, ms=3)
    axes.axhspan(6.25, 8.0, color="C1", alpha=0.12, lw=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning over the 64 bands, tt, 0 °C")
    footer(figure, f"Schematic, vco bench at tt, 0 °C ({shown(folder)}). Dots: four vctrl points.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def lock(folder, out):
    table = np.loadtxt(folder / "phase_error.txt")
    ref, error, model = table[:, 0], table[:, 1] * 1e12, table[:, 2] * 1e12
    t, columns = wave.read_wrdata(folder / "loop.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    start = ref[0]
    top.plot((ref - start) * 1e6, error, ".", ms=3, label="transistors")
    top.plot((ref - start) * 1e6, model, "-", lw=0.8, label="model replay")
    top.axhspan(-2, 2, color="C2", alpha=0.12, lw=0)
    top.set_ylabel("fb − ref at the PFD (ps)")
    top.set_title("Whole transistor loop at 25.6, tt, from a 10 ps step")
    top.legend(fontsize=7)
    # vctrl carries the ring's ripple, so each reference cycle's mean is drawn
    means = [np.mean(columns["v(vctrl)"][(t >= a) & (t < b)]) for a, b in zip(ref[:-1], ref[1:])]
    bottom.plot((ref[:-1] - start) * 1e6, np.array(means) * 1e3, lw=0.8, label="vctrl, cycle mean")
    keep = t >= start
    bottom.plot((t[keep] - start) * 1e6, columns["v(xdut.xlpf.zero)"][keep] * 1e3, lw=0.8,
                label="filter zero node")
    bottom.legend(fontsize=7)
    bottom.set_ylabel("voltage (mV)")
    bottom.set_xlabel("time from the first reference edge (µs)")
    footer(figure, f"Schematic, loop bench at tt ({shown(folder)}); the band of ±2 ps is the lock rule.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

SOURCE_STYLE = {
    "vco":       ("ring", "C0"),
    "r1":        ("R1", "C1"),
    "pump":      ("pump", "C2"),
    "dtc":       ("DTC", "C3"),
    "reference": ("reference (assumed)", "C4"),
}
JITTER_BAND = (1e6, 156e6)
PLOT_POINTS = 1500          # most points drawn of a trace


def phase_noise(folder, out):
    record = json.loads((folder / "jitter.json").read_text())
    offsets = np.asarray(record["offsets"])
    kit = record["spectra"]["kit_flicker"]
    high = record["spectra"]["flicker_x10"]
    jitter = record["jitter_ps"]
    loop = record["loop"]

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    total = np.zeros_like(offsets)
    for name, (label, colour) in SOURCE_STYLE.items():
        level = np.asarray(kit[name])
        total += level
        axes.semilogx(offsets, 10 * np.log10(level), color=colour, lw=0.9,
                      label=f"{label}, {jitter['kit_flicker'][name] * 1e3:.0f} fs")
    axes.semilogx(offsets, 10 * np.log10(total), color="k", lw=1.4,
                  label=f"total, {jitter['kit_flicker']['total']:.2f} ps")
    axes.semilogx(offsets, 10 * np.log10(np.sum([high[name] for name in SOURCE_STYLE], axis=0)),
                  color="k", lw=0.9, ls="--",
                  label=f"total, flicker x10, {jitter['flicker_x10']['total']:.2f} ps")
    axes.semilogx(offsets, 10 * np.log10(kit["vco_free"]), color="C0", lw=0.7, ls=":",
                  label="ring free-running")
    axes.axvspan(*JITTER_BAND, color="0.5", alpha=0.08, lw=0)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, tt, band {loop['band']}, ratio {loop['ratio']:.4f}")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, which="both", lw=0.3, color="0.85")
    footer(figure, f"Model estimate, run {shown(folder)}. Flicker: BSIM-CMG defaults, none in the kit. "
                   f"Shaded: 1 to 156 MHz.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=100)


def shown(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def thinned(*arrays):
    step = max(1, len(arrays[0]) // PLOT_POINTS)
    return [np.asarray(array)[::step] for array in arrays]


def lock_cold(folder, out, case="25_6"):
    summary = json.loads((folder / "cold" / f"{case}.json").read_text())
    figures = json.loads((folder / "cases.json").read_text())[case]
    data = np.load(folder / "cold" / f"{case}.npz")
    release = summary["release"]
    trace_us = (data["trace_time"] - release) * 1e6
    ref_us = (data["ref"] - release) * 1e6
    target = figures["target"]

    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.6), sharex=True)
    axes[0].plot(*thinned(ref_us, data["vctrl"] * 1e3), lw=0.6)
    axes[0].set_ylabel("vctrl (mV)")
    axes[1].step(*thinned(trace_us, data["trace_band"]), where="post", lw=0.8)
    axes[1].set_ylabel("band")
    axes[2].plot(*thinned(trace_us, data["trace_div_g"] / 256), lw=0.8)
    axes[2].axhspan(0.98 * target, 1.02 * target, color="C2", alpha=0.15, lw=0)
    axes[2].set_ylabel("G (codes)")
    axes[3].plot(*thinned(ref_us, np.clip(data["error"] * 1e12, -200, 200)), ".", ms=1)
    axes[3].set_ylabel("fb − ref (ps, clipped)")
    axes[3].set_ylim(-210, 210)
    axes[3].set_xlabel("time from the release of reset (µs)")
    axes[3].set_xlim(0, trace_us[-1])
    for axis in axes:
        axis.axvline(figures["lock_us"], color="C3", lw=0.8)
        axis.grid(True, lw=0.3, color="0.85")
    n_int, k, m = summary["ratio"]
    axes[0].set_title(f"Model cold start at {n_int + k / m:g}, tt: locked at {figures['lock_us']:.2f} µs, "
                      f"G {figures['gain']:.2f} of {target:.2f}")
    footer(figure, f"Model and logic in Icarus, run {shown(folder)}, seed {summary['seed']}. "
                   f"Red: lock. Shaded: target G ±2%.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=100)


def supply_step(folder, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    corners = sorted(path.parent.name for path in Path(folder).glob("*/supply.npz"))
    if not corners:
        sys.exit(f"plots: no supply.npz under {folder}; run make supply")
    for index, corner in enumerate(corners):
        data = np.load(Path(folder) / corner / "supply.npz")
        for key, style in (("up", "-"), ("down", ":")):
            time_us = data[f"{key}_time"] * 1e6
            # a run that lost lock before the step ends before time 0
            shown_part = time_us > min(-2, time_us[-1] - 2) if time_us.size else time_us > 0
            axes.plot(*thinned(time_us[shown_part], data[f"{key}_error"][shown_part] * 1e12), style,
                      color=f"C{index}", lw=0.8, label=f"{corner}, {'+' if key == 'up' else '−'}10 mV")
    axes.set_xlabel("time from the vdd step (µs)")
    axes.set_ylabel("fb − ref (ps)")
    lost = [corner for corner in corners
            if np.load(Path(folder) / corner / "supply.npz")["up_time"][-1] < 0]
    title = "Locked at 25.6: 10 mV step of the ring's supply"
    if lost:
        title += f"\nlock lost before the step at {', '.join(lost)} (released slow path)"
    axes.set_title(title, fontsize=10)
    axes.grid(True, lw=0.3, color="0.85")
    axes.legend(fontsize=7, ncol=3)
    footer(figure, f"Model, cycle by cycle, run {shown(folder)}. Only the ring's frequency follows vdd.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=100)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

PLOTS = {
    "tuning":      ("vco", tuning, "doc/tuning_tt.png"),
    "lock":        ("loop", lock, "doc/lock_tt.png"),
    "phase_noise": ("model", phase_noise, "doc/phase_noise_tt.png"),
    "lock_cold":   ("cold", lock_cold, "doc/lock_cold_tt.png"),
    "supply":      ("supply", supply_step, "doc/supply_step.png"),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", type=Path, default=ROOT / "build/signoff/doura.sim.vco/spec/vco/tt_temp_0")
    parser.add_argument("--loop", type=Path, default=ROOT / "build/signoff/doura.sim.loop/spec/loop/tt")
    parser.add_argument("--model", type=Path, default=ROOT / "build/model/tt", help="model bench run at tt")
    parser.add_argument("--cold", type=Path, default=ROOT / "build/model/lock_tt", help="run of make lock")
    parser.add_argument("--supply", type=Path, default=ROOT / "build/model/supply", help="run of make supply")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), help="some plots, all by default")
    args = parser.parse_args()
    chosen = args.only or list(PLOTS)
    for name in chosen:
        folder = getattr(args, PLOTS[name][0])
        if not folder.is_dir():
            sys.exit(f"plots: {folder} is missing; run its bench at tt first")
    for name in chosen:
        option, plot, out = PLOTS[name]
        plot(getattr(args, option), ROOT / out)


if __name__ == "__main__":
    main()
