#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   PNG plots for the datasheet from bench runs
# ----------------------------------------------------------------------------
import argparse
import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vco_post  # noqa: E402
from loop import PHASE_STEP  # noqa: E402
from measure import bands, wave  # noqa: E402
from model.replay import largest_difference_pct  # noqa: E402

LIMITS = ROOT / "signoff/doura.limits.toml"
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0, 105)


def footer(figure, text):
    figure.text(0.01, 0.01, f"Made by doc/plots.py. {text}", fontsize=7, color="0.35")


# ----------------------------------------------------------------------------
# vco bench
# ----------------------------------------------------------------------------

def vco_run(folder, corner, temperature):
    """Point folder of a vco bench run made with signoff sim --out folder."""
    point = Path(folder) / "spec" / "vco" / f"{corner}_temp_{temperature}"
    if not (point / "run.log").is_file():
        raise FileNotFoundError(f"{point} holds no run.log; run the vco bench at {corner}")
    return point


def draw_tuning(axes, folder, width=0.8, dot=3):
    supply, runs = vco_post.read_log(folder)
    points, near = vco_post.sweep(folder, supply, runs)
    ends = [(band, point[0], point[1]) for band, band_points in points.items()
            for point in (band_points[0], band_points[-1])]
    table = bands.band_table(ends, vco_post.BANDS)
    for band, band_points in sorted(points.items()):
        shade = "C0" if bands.reaches(table[band], 6.25e9, 8.0e9) else "0.75"
        axes.plot([point[0] for point in band_points], [point[1] / 1e9 for point in band_points],
                  color=shade, lw=width, marker="." if band in near else None, ms=dot)
    axes.axhspan(6.25, 8.0, color="C1", alpha=0.12, lw=0)


def tuning(folder, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    draw_tuning(axes, folder)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning over the 64 bands, tt, 0 °C")
    footer(figure, f"Schematic, vco bench at tt, 0 °C ({shown(folder)}). Dots: four vctrl points.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def tuning_corners(folders, out):
    figure, grid = plt.subplots(len(TEMPERATURES), len(CORNERS), figsize=(9.0, 5.8),
                                sharex=True, sharey=True)
    for column, corner in enumerate(CORNERS):
        for row, temperature in enumerate(TEMPERATURES):
            axes = grid[row, column]
            draw_tuning(axes, vco_run(folders[corner], corner, temperature), width=0.5, dot=1.5)
            axes.set_title(f"{corner}, {temperature} °C", fontsize=9)
            axes.grid(True, lw=0.3, color="0.85")
        grid[-1, column].set_xlabel("vctrl (V)")
    for row in range(len(TEMPERATURES)):
        grid[row, 0].set_ylabel("frequency (GHz)")
    runs = ", ".join(shown(folders[corner]) for corner in CORNERS)
    footer(figure, f"Schematic, vco bench runs {runs}. Blue: bands reaching 6.25 to 8.0 GHz (shaded). "
                   f"Dots: four vctrl points.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=100)


# ----------------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------------

def read_phase_error(path):
    """Reference edges, transistor and model fb - ref (s) of a loop bench run."""
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape} values, three columns of two rows or more needed")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise ValueError(f"{path}: reference edges out of order")
    return table[:, 0], table[:, 1], table[:, 2]


def agreement_limit(path=LIMITS):
    """The model_agreement row's limit, in % of the phase step."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", [])
            if row.get("name") == "model_agreement"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path} holds no single model_agreement row with a max")
    return float(rows[0]["max"])


def rule_band_ps(limit_pct, step=PHASE_STEP):
    """Largest model - transistor difference (ps) that the limit allows."""
    return limit_pct / 100 * abs(step) * 1e12


def lock(folder, out):
    ref, error, model = read_phase_error(folder / "phase_error.txt")
    error, model = error * 1e12, model * 1e12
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
    bottom.set_xlabel("time from the second reference edge (µs)")
    footer(figure, f"Schematic, loop bench at tt ({shown(folder)}); the band of ±2 ps is the lock rule.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def agreement(folder, out):
    ref, error, model = read_phase_error(folder / "phase_error.txt")
    limit = agreement_limit()
    band = rule_band_ps(limit)
    largest = largest_difference_pct(model, error, PHASE_STEP)
    time_us = (ref - ref[0]) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(time_us, error * 1e12, ".", ms=3, label="transistors")
    top.plot(time_us, model * 1e12, "-", lw=0.8, label="model replay")
    top.set_ylabel("fb − ref (ps)")
    top.set_title(f"Model replay against the transistors at tt after a {PHASE_STEP * 1e12:.0f} ps step\n"
                  f"largest difference {largest:.1f} % of the step", fontsize=10)
    top.legend(fontsize=7)
    bottom.plot(time_us, (model - error) * 1e12, lw=0.8, color="C3")
    bottom.axhspan(-band, band, color="C2", alpha=0.15, lw=0)
    bottom.set_ylabel("model − transistors (ps)")
    bottom.set_xlabel("time from the second reference edge (µs)")
    for axes in (top, bottom):
        axes.grid(True, lw=0.3, color="0.85")
    footer(figure, f"Schematic and model, loop bench at tt ({shown(folder)}).\n"
                   f"Shaded: ±{limit:g} % of the step, the limit of model_agreement.")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out, dpi=100)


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
    "tuning":         (("vco",), tuning, "doc/tuning_tt.png"),
    "tuning_corners": (("vco_tt", "vco_ss", "vco_ff"), tuning_corners, "doc/tuning_corners.png"),
    "lock":           (("loop",), lock, "doc/lock_tt.png"),
    "agreement":      (("loop",), agreement, "doc/agreement_tt.png"),
    "phase_noise":    (("model",), phase_noise, "doc/phase_noise_tt.png"),
    "lock_cold":      (("cold",), lock_cold, "doc/lock_cold_tt.png"),
    "supply":         (("supply",), supply_step, "doc/supply_step.png"),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", type=Path, default=ROOT / "build/docs/vco_tt/spec/vco/tt_temp_0",
                        help="point folder of a vco bench run")
    for corner in CORNERS:
        parser.add_argument(f"--vco-{corner}", type=Path, default=ROOT / f"build/docs/vco_{corner}",
                            help=f"signoff sim --out folder of the vco bench at {corner}")
    parser.add_argument("--loop", type=Path, default=ROOT / "build/loop_ci_tt/spec/loop/tt",
                        help="loop bench run at tt")
    parser.add_argument("--model", type=Path, default=ROOT / "build/model/tt", help="model bench run at tt")
    parser.add_argument("--cold", type=Path, default=ROOT / "build/model/lock_tt", help="run of make lock")
    parser.add_argument("--supply", type=Path, default=ROOT / "build/model/supply", help="run of make supply")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), help="some plots, all by default")
    args = parser.parse_args()
    chosen = args.only or list(PLOTS)

    for name in chosen:
        for option in PLOTS[name][0]:
            folder = getattr(args, option)
            if not folder.is_dir():
                sys.exit(f"plots: {folder} is missing; make its run first")

    for name in chosen:
        options, plot, out = PLOTS[name]
        folders = [getattr(args, option) for option in options]
        if len(folders) == 1:
            plot(folders[0], ROOT / out)
        else:
            plot(dict(zip(CORNERS, folders)), ROOT / out)


if __name__ == "__main__":
    main()
