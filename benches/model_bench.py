#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py   Model bench: block figures, loop model and cold starts
# ----------------------------------------------------------------------------
"""Under signoff the corner and cells come from SIGNOFF_*. By hand:

    build/venv/bin/python benches/model_bench.py --corner tt
    build/venv/bin/python benches/model_bench.py --params model/corners/tt.json --cases 25.6
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import argparse  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import os  # noqa: E402

import numpy as np  # noqa: E402

from model import analysis, locked, loop_math, noise as noise_model  # noqa: E402
from model.params import SLOW_TEMPS, CornerParams  # noqa: E402
from model.plant import Noise  # noqa: E402

import blocks  # noqa: E402
import spice  # noqa: E402
import noise_runs  # noqa: E402

# ----------------------------------------------------------------------------
# Cases and settings
# ----------------------------------------------------------------------------

CASES          = {                   # name: ratio as written (N_int, K, M)
    "25.6":   (25, 3, 5),
    "20.2":   (20, 1, 5),
    "25.001": (25, 1, 1000),
}
SPUR_CASE      = "25.6"
SEED           = 1
G_ONE          = 256
LOCKED_STATE   = 7
GAIN_TOLERANCE = 0.02                # |G - T| / T that counts as calibrated
NOISE_AT       = 1e6                 # offset at which the ring's noise is split
PLOT_HZ        = (1e5, 1e9)          # offsets of the phase noise record
PLOT_POINTS    = 241
CONFIG_ENV     = "COLD_START_CONFIG"
RTL            = [ROOT / "rtl" / "doura_ctrl.sv", ROOT / "rtl" / "doura_dcc.sv"]
TRACE_NAMES    = ("time", "state", "locked", "lol", "cal_fail", "search_fail", "band", "icp",
                  "bbtrim", "hold", "div_g", "pattern_active")
RECORD_NAMES   = ("ref", "vctrl", "error", "n", "code")
PLANT_NOISE    = (("ref_jitter", "fs", 1e15), ("vco_jitter", "fs", 1e15),
                  ("vco_flicker_corner", "hz", 1), ("pump_density", "a2_hz", 1))

HEATING_RATIO  = (25, 3, 5)
SUPPLY_STEPS   = (10e-3, -10e-3)
SAVED_EVERY    = 16                  # reference cycles between saved heating rows

ERRORS = (spice.BenchError, ValueError, RuntimeError, OSError, KeyError)


def ratio_value(written):
    n_int, k, m = written
    return n_int + k / m


def case_key(name):
    return name.replace(".", "_")


# ----------------------------------------------------------------------------
# Plant noise from the noise field
# ----------------------------------------------------------------------------

def ring_jitter(white, flicker, offset, f_vco):
    """Cycle jitter (s) and flicker corner (Hz) of a ring with this L at offset.

    A white cycle jitter s gives L = f^3 s^2 / df^2, and the plant's flicker
    bank adds the same L times corner / df.
    """
    for name, value in (("white L", white), ("flicker L", flicker), ("offset", offset), ("f_vco", f_vco)):
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "flicker L"):
            raise ValueError(f"{name} = {value!r}")
    return math.sqrt(white * offset ** 2 / f_vco ** 3), offset * flicker / white


def reference_jitter(floor_dbc_hz, f_ref):
    """Edge jitter (s) of a reference with a flat L over its Nyquist band."""
    level = 10 ** (floor_dbc_hz / 10)
    return math.sqrt(level * f_ref) / (2 * math.pi * f_ref)


def plant_noise(noise, f_out):
    """Seeded noise of the plant at one output frequency, from the corner's noise field."""
    noise_model.check(noise)
    offset = np.array([NOISE_AT])
    white = float(noise_model.vco_phase_noise(noise, offset, f_out, 0.0)[0])
    total = float(noise_model.vco_phase_noise(noise, offset, f_out, 1.0)[0])
    cycle, corner = ring_jitter(white, total - white, NOISE_AT, f_out)
    f_ref = noise["reference"]["frequency"]
    return {"ref_jitter": reference_jitter(noise["reference"]["floor_dbc_hz"], f_ref),
            "vco_jitter": cycle, "vco_flicker_corner": corner,
            "pump_density": noise["pump"]["on_white"] / 2}


# ----------------------------------------------------------------------------
# Loop over the bands
# ----------------------------------------------------------------------------

def band_settings(params, band):
    """Weakest and strongest loop gain of a band, each with where it occurs.

    Every ratio the band serves, every code the count rule can pick there
    and the local K_vco over the acquisition range, as loop_over_bands takes
    them. Returns None for a band that serves no ratio.
    """
    served = analysis.ratios_served(params, band, analysis.default_ratios())
    if not served:
        return None
    low, high = analysis.acquisition_range(params, band)
    grid = np.linspace(low, high, analysis.SLOPE_POINTS)
    slopes = params.local_slope(band, grid)
    ends = {"weak": int(np.argmin(slopes)), "strong": int(np.argmax(slopes))}

    found = {}
    for ratio in served:
        for difference in analysis.count_differences(params, band, ratio):
            code = analysis.pump_code(difference)
            current = analysis.pump_current(params, code)
            for end, index in ends.items():
                gain = slopes[index] * current / ratio
                kept = found.get(end)
                if kept is None or (gain < kept["gain"] if end == "weak" else gain > kept["gain"]):
                    found[end] = {"band": band, "ratio": ratio, "vctrl": float(grid[index]),
                                  "code": code, "kvco": float(slopes[index]), "icp": current,
                                  "gain": gain}
    for setting in found.values():
        loop = setting_loop(params, setting)
        setting["bandwidth"] = loop_math.bandwidth_hz(loop)
        setting["margin"] = loop_math.phase_margin_deg(loop)
        setting["relative"] = setting["gain"] / analysis.NOMINAL_GAIN
    found["served"] = (served[0], served[-1])
    return found


def setting_loop(params, setting):
    return loop_math.Loop(icp=setting["icp"], r1=params.r1, c1=params.c1, c2=params.c2,
                          kvco=setting["kvco"], n=setting["ratio"])


def loop_extremes(params):
    """Least and largest bandwidth and least margin over every band in use, with their settings.

    The figures are checked against analysis.loop_over_bands, which they
    must equal.
    """
    bands = [found for found in (band_settings(params, band) for band in analysis.bands_in_use(params))
             if found is not None]
    if not bands:
        raise ValueError(f"{params.corner}: no band serves any ratio")
    weak = [found["weak"] for found in bands]
    strong = [found["strong"] for found in bands]
    extremes = {
        "bw_min": min(weak, key=lambda s: s["bandwidth"]),
        "bw_max": max(strong, key=lambda s: s["bandwidth"]),
        "pm_min": min(weak + strong, key=lambda s: s["margin"]),
        "gain_min": min(weak, key=lambda s: s["gain"]),
        "gain_max": max(strong, key=lambda s: s["gain"]),
    }

    summary = analysis.loop_summary(analysis.loop_over_bands(params))
    for name, value in (("bw_min_mhz", extremes["bw_min"]["bandwidth"] / 1e6),
                        ("bw_max_mhz", extremes["bw_max"]["bandwidth"] / 1e6),
                        ("pm_min_deg", extremes["pm_min"]["margin"]),
                        ("gain_min", extremes["gain_min"]["relative"]),
                        ("gain_max", extremes["gain_max"]["relative"])):
        if not math.isclose(value, summary[name], rel_tol=1e-9, abs_tol=1e-12):
            raise ValueError(f"{name}: {value!r} here, {summary[name]!r} from loop_over_bands")
    return extremes, bands, summary


def jitter_settings(params, bands):
    """Loop settings for the jitter: every band's weakest and strongest gain,
    and both ends of its ratios with each code and K_vco end."""
    settings = []
    for found in bands:
        band = found["weak"]["band"]
        settings += [found["weak"], found["strong"]]
        kvcos = (found["weak"]["kvco"], found["strong"]["kvco"])
        for ratio in sorted(set(found["served"])):
            for difference in analysis.count_differences(params, band, ratio):
                code = analysis.pump_code(difference)
                current = analysis.pump_current(params, code)
                settings += [{"band": band, "ratio": ratio, "code": code, "kvco": kvco, "icp": current}
                             for kvco in kvcos]
    return settings


def jitter_figures(params, noise, settings):
    """Worst loop by total jitter with the kit's flicker, its report and its spectra."""
    loops = [setting_loop(params, setting) for setting in settings]
    worst, report = noise_model.worst_loop(noise, loops)
    setting = settings[loops.index(worst)]
    offsets = np.logspace(math.log10(PLOT_HZ[0]), math.log10(PLOT_HZ[1]), PLOT_POINTS)
    spectra = {}
    for key, scale in (("kit_flicker", 1.0), ("flicker_x10", noise_model.MARGIN_FLICKER)):
        by_source = noise_model.phase_noise_by_source(noise, worst, offsets, scale)
        free = noise_model.vco_phase_noise(noise, offsets, worst.n * params.f_ref, scale)
        spectra[key] = {name: values.tolist() for name, values in by_source.items()}
        spectra[key]["vco_free"] = free.tolist()
    return setting, report, {"offsets": offsets.tolist(), "spectra": spectra}


# ----------------------------------------------------------------------------
# Static phase offset
# ----------------------------------------------------------------------------

def offset_extreme(params, codes):
    """Worst static offset over the vctrl window at the codes in use, and where."""
    codes = sorted(codes)
    grid, table, worst = analysis.static_offsets(params, codes)
    row, column = np.unravel_index(np.argmax(np.abs(table)), table.shape)
    return {"offset": worst, "code": codes[row], "vctrl": float(grid[column])}


# ----------------------------------------------------------------------------
# Cold starts under cocotb
# ----------------------------------------------------------------------------

def run_cold_starts(folder, params_path, plant_settings, names):
    """Run the cases in Icarus, one cocotb test each, and check that each ran."""
    from cocotb_tools.runner import get_results, get_runner

    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        for suffix in ("npz", "json"):
            (folder / f"{case_key(name)}.{suffix}").unlink(missing_ok=True)
    config = {"params": str(params_path), "out": str(folder), "seed": SEED,
              "cases": [{"name": case_key(name), "ratio": list(CASES[name]), "spur": name == SPUR_CASE,
                         "noise": plant_settings[name]} for name in names]}
    path = folder / "cold_start.json"
    path.write_text(json.dumps(config, indent=1) + "\n")

    build = folder / "rtl"
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="doura_ctrl", build_dir=build, timescale=("1ps", "1ps"),
                 always=True, log_file=folder / "build.log")
    runner.test(hdl_toplevel="doura_ctrl", test_module="cold_start", test_dir=ROOT / "tb",
                build_dir=build, results_xml=str(results), extra_env={CONFIG_ENV: str(path)},
                log_file=folder / "cocotb.log")
    total, failed = get_results(results)
    if total != len(names) or failed:
        raise RuntimeError(f"cold starts: {failed} of {total} cocotb tests failed, {len(names)} asked; "
                           f"see {folder / 'cocotb.log'}")


def read_case(folder, name):
    """Summary and arrays of one cold start; anything missing or malformed raises."""
    stem = folder / case_key(name)
    try:
        summary = json.loads(stem.with_suffix(".json").read_text())
        with np.load(stem.with_suffix(".npz")) as data:
            arrays = {key: np.array(data[key]) for key in data.files}
    except (OSError, ValueError) as error:
        raise ValueError(f"{stem}: unreadable case ({error})") from None

    if not isinstance(summary, dict):
        raise ValueError(f"{stem}.json: expected an object")
    for key in ("release", "cycles", "ratio", "spur"):
        if key not in summary:
            raise ValueError(f"{stem}.json: no {key}")
    release = summary["release"]
    if isinstance(release, bool) or not isinstance(release, (int, float)) or not math.isfinite(release):
        raise ValueError(f"{stem}.json: release {release!r}")
    if list(summary["ratio"]) != list(CASES[name]):
        raise ValueError(f"{stem}.json: ratio {summary['ratio']} for case {name}")

    trace = {}
    for key in TRACE_NAMES:
        values = arrays.get(f"trace_{key}")
        if values is None or values.ndim != 1 or values.size < 2:
            raise ValueError(f"{stem}.npz: trace_{key} missing or short")
        trace[key] = values
    if len({values.size for values in trace.values()}) != 1 or trace["time"].size != summary["cycles"]:
        raise ValueError(f"{stem}.npz: trace lengths differ")
    if not np.all(np.isfinite(trace["time"])) or np.any(np.diff(trace["time"]) <= 0) \
            or trace["time"][0] < release:
        raise ValueError(f"{stem}.npz: trace times do not rise from the release")
    record = {}
    for key in RECORD_NAMES:
        values = arrays.get(key)
        if values is None or values.ndim != 1 or not np.all(np.isfinite(values)):
            raise ValueError(f"{stem}.npz: {key} missing or not finite")
        record[key] = values
    if len({values.size for values in record.values()}) != 1:
        raise ValueError(f"{stem}.npz: record lengths differ")
    phase = {key: arrays.get(key) for key in ("phase_times", "phase")}
    if any(values is None or values.ndim != 1 for values in phase.values()) \
            or phase["phase_times"].size != phase["phase"].size:
        raise ValueError(f"{stem}.npz: phase record malformed")
    return summary, trace, record, phase


# ----------------------------------------------------------------------------
# Lock time and gain
# ----------------------------------------------------------------------------

def lock_index(flags):
    """Row from which a 0/1 flag stays set to the end, or None when it ends clear."""
    flags = np.asarray(flags)
    if flags.ndim != 1 or flags.size == 0 or not np.all((flags == 0) | (flags == 1)):
        raise ValueError("flag: expected 0 and 1 only")
    if flags[-1] != 1:
        return None
    clear = np.flatnonzero(flags == 0)
    return int(clear[-1] + 1) if clear.size else 0


def lock_row(cases):
    """Worst lock time over the cold starts, or None and the cases that never locked.

    A run that ends unlocked gives no lock time: its length would read as one
    and could lie under the limit.
    """
    unreached = sorted(name for name, found in cases.items() if not found["reached"])
    if unreached:
        return None, unreached
    value, case = worst(cases, "lock_us")
    return value, [case]


def gain_target(params, ratio):
    """T_vco / t_lsb in codes."""
    return 1 / (ratio * params.f_ref * params.dtc_lsb())


def lock_figures(trace, release, target, tolerance=GAIN_TOLERANCE):
    """Lock time from the release of rst_n and the gain error there.

    The lock instant is the first ref_clk rising edge from which the locked
    output stays high and the live gain (div_g) stays within tolerance of
    target to the end of the run. Where there is none, the run's length is
    given with reached = 0 and G is taken at the end. The rise of the locked
    flag alone and the sequencer's entry to LOCKED are given beside it.
    """
    if not target > 0:
        raise ValueError(f"gain target {target!r}")
    time = np.asarray(trace["time"], dtype=float)
    g_word = np.asarray(trace["div_g"])
    state = np.asarray(trace["state"])
    locked = np.asarray(trace["locked"])
    if np.any(g_word < 0) or np.any(state < 0):
        raise ValueError("trace holds an unknown G or state")
    error = np.abs(g_word / G_ONE - target) / target

    flag = lock_index(locked)
    index = lock_index(((locked == 1) & (error <= tolerance)).astype(int))
    reached = index is not None
    at = index if reached else time.size - 1
    settled = np.flatnonzero(state == LOCKED_STATE)
    return {
        "reached": int(reached),
        "lock_us": (time[at] - release) * 1e6,
        "gain": g_word[at] / G_ONE,
        "gain_err_pct": 100 * error[at],
        "flag_us": (time[flag] - release) * 1e6 if flag is not None else math.nan,
        "gain_err_flag_pct": 100 * error[flag] if flag is not None else math.nan,
        "settled_us": (time[settled[0]] - release) * 1e6 if settled.size else math.nan,
        "gain_err_settled_pct": 100 * error[settled[0]] if settled.size else math.nan,
        "end_state": int(state[-1]),
        "cal_fail": int(trace["cal_fail"][-1]),
        "search_fail": int(trace["search_fail"][-1]),
        "band": int(trace["band"][at]),
        "icp": int(trace["icp"][at]),
    }


def worst(cases, key):
    """Largest value of key over the cases and the first case that has it."""
    if not cases:
        raise ValueError("no case to pick from")
    values = {name: figures[key] for name, figures in cases.items()}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {key} = {value!r}")
    name = max(values, key=lambda item: values[item])
    return values[name], name


# ----------------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------------

def spur_line(times, phase, start, end, f_out, f_ref):
    """Largest line (dBc) of the output phase between start and end, and its frequency.

    phase is the VCO phase in cycles at evenly spaced times. Lines at
    multiples of f_ref are left out.
    """
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    inside = (times >= start) & (times < end)
    t, cycles = times[inside], phase[inside]
    if t.size < 64:
        raise ValueError(f"spur record holds {t.size} samples")
    steps = np.diff(t)
    step = float(np.median(steps))
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise ValueError("spur record is not evenly sampled")
    radians = analysis.excess_phase(t, cycles, f_out)
    return analysis.largest_spur(radians, 1 / step, exclude=f_ref)


# ----------------------------------------------------------------------------
# Heating run and supply step
# ----------------------------------------------------------------------------

def needs_slow(params):
    if not params.has_slow:
        raise ValueError(f"{params.corner}: the corner file carries no slow path or ring "
                         "temperature table, so the heating and supply runs cannot run")


def heating_figures(params, folder):
    """Both heating runs at 25.6, each judged after its first lock, and the edge-plant check."""
    needs_slow(params)
    value = ratio_value(HEATING_RATIO)
    found = {"phase_ps": 0.0, "count_errors": 0, "outside": 0, "vctrl_mv": 0.0,
             "bw_min_mhz": math.inf, "bw_max_mhz": 0.0, "pm_min_deg": math.inf,
             "vfix_min_v": math.inf, "vfix_max_v": -math.inf, "gainless_cycles": 0}
    saved = {}
    for start, end in ((SLOW_TEMPS[0], SLOW_TEMPS[1]), (SLOW_TEMPS[1], SLOW_TEMPS[0])):
        run = locked.heating_run(params, HEATING_RATIO, start, end)
        key = "cold" if start < end else "hot"
        phase = locked.phase_figures(run, params.t_ref)
        loops = locked.excursion_loops(params, run, value)
        found["phase_ps"] = max(found["phase_ps"], phase["phase_ps"])
        found["count_errors"] += phase["count_errors"]
        found["outside"] += phase["outside"]
        found["vctrl_mv"] = max(found["vctrl_mv"], loops["vctrl_mv"])
        found["gainless_cycles"] += loops["gainless"]
        if loops["gainless"]:
            # no crossover where K_vco <= 0: the loop figures stay undecided
            found["bw_min_mhz"] = found["bw_max_mhz"] = found["pm_min_deg"] = None
            print(f"# heating run from {start:g} C: local K_vco down to "
                  f"{loops['kvco_min_ghz_v']:.3f} GHz/V, no loop figures", file=sys.stderr)
        elif found["pm_min_deg"] is not None:
            found["bw_min_mhz"] = min(found["bw_min_mhz"], loops["bw_min_mhz"])
            found["bw_max_mhz"] = max(found["bw_max_mhz"], loops["bw_max_mhz"])
            found["pm_min_deg"] = min(found["pm_min_deg"], loops["pm_min_deg"])
        found["vfix_min_v"] = min(found["vfix_min_v"], float(np.min(run.vfix)))
        found["vfix_max_v"] = max(found["vfix_max_v"], float(np.max(run.vfix)))
        found[f"phase_{key}_ps"] = phase["phase_ps"]
        found[f"band_{key}"] = run.band
        found[f"icp_{key}"] = run.icp
        found[f"slipped_{key}"] = int(run.slipped is not None)
        if run.slipped:
            print(f"# heating run from {start:g} C: {run.slipped}", file=sys.stderr)
        saved.update({f"{key}_{name}": getattr(run, name)[::SAVED_EVERY]
                      for name in ("time", "error", "vctrl", "vfix", "temperature")})
    np.savez(folder / "heating.npz", **saved)

    check = locked.edge_agreement(params, HEATING_RATIO, SLOW_TEMPS[0], SLOW_TEMPS[1])
    found["check_difference_ps"] = check["difference_ps"]
    found["check_code_differs"] = check["code_differs"]
    found["check_peak_ps"] = check["edge_peak_ps"]
    found["check_cycles"] = check["compared"]
    found["ramp_error_mv"] = locked.ramp_error(params, params.ring_band) * 1e3
    low, high = params.vfix_limits()
    found["vfix_low_v"], found["vfix_high_v"] = low, high
    return found


def supply_figures(params, folder):
    """A 10 mV step of vdd each way, locked at 25.6, at the corner's temperature."""
    needs_slow(params)
    found = {"phase_ps": 0.0, "count_errors": 0}
    saved = {}
    for step in SUPPLY_STEPS:
        run = locked.supply_run(params, HEATING_RATIO, step)
        after = run.time >= locked.SETTLE
        if run.slipped:
            print(f"# supply step of {step * 1e3:+g} mV: {run.slipped}", file=sys.stderr)
        key = "up" if step > 0 else "down"
        saved.update({f"{key}_time": run.time - locked.SETTLE, f"{key}_error": run.error,
                      f"{key}_vctrl": run.vctrl})
        if not np.any(after):
            # lock was lost before the step: a count error, and no phase figure
            found["count_errors"] += locked.slips(run, params.t_ref) if run.time.size else 1
            found["phase_ps"] = found[f"phase_{key}_ps"] = found[f"vctrl_{key}_mv"] = None
            continue
        peak = float(np.max(np.abs(run.error[after]))) * 1e12
        if found["phase_ps"] is not None:
            found["phase_ps"] = max(found["phase_ps"], peak)
        found["count_errors"] += locked.slips(run, params.t_ref)
        found[f"phase_{key}_ps"] = peak
        found[f"vctrl_{key}_mv"] = float(np.max(np.abs(run.vctrl[after] - run.vctrl[~after][-1]))) * 1e3
    found["kvdd_ghz_v"] = params.ring_kvdd / 1e9
    np.savez(folder / "supply.npz", corner=params.corner, generated_by=params.generated_by, **saved)
    return found


def heating_lines(figures, heating):
    for name in ("phase_ps", "count_errors", "vctrl_mv", "bw_min_mhz", "bw_max_mhz", "pm_min_deg",
                 "outside", "phase_cold_ps", "phase_hot_ps", "slipped_cold", "slipped_hot",
                 "band_cold", "band_hot", "icp_cold", "icp_hot", "vfix_min_v", "vfix_max_v",
                 "vfix_low_v", "vfix_high_v", "ramp_error_mv", "check_difference_ps", "check_code_differs",
                 "check_peak_ps", "check_cycles", "gainless_cycles"):
        decided(figures, f"heating_{name}", heating[name])


def supply_lines(figures, supply):
    for name in ("phase_ps", "count_errors", "phase_up_ps", "phase_down_ps", "vctrl_up_mv",
                 "vctrl_down_mv", "kvdd_ghz_v"):
        decided(figures, f"supply_step_{name}", supply.get(name))


def decided(figures, name, value):
    """Print a figure, or say on stderr that it is undecided; a row on it then has no value."""
    if value is None:
        print(f"# {name}: undecided, not printed", file=sys.stderr)
        return
    figures.add(name, value)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

class Figures:
    """Figures in print order; every one must be a finite number."""

    def __init__(self):
        self.lines = []

    def add(self, name, value, digits=4):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{name} = {value!r} is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not finite")
        text = str(int(value)) if isinstance(value, (int, np.integer)) else f"{float(value):.{digits}g}"
        self.lines.append(f"{name} = {text}")

    def text(self):
        return "\n".join(self.lines)


def loop_lines(figures, summary, extremes):
    figures.add("bw_min_mhz", summary["bw_min_mhz"])
    figures.add("bw_max_mhz", summary["bw_max_mhz"])
    figures.add("pm_min_deg", summary["pm_min_deg"])
    for name in ("bw_min", "bw_max", "pm_min"):
        setting = extremes[name]
        figures.add(f"{name}_band", setting["band"])
        figures.add(f"{name}_ratio", setting["ratio"], 8)
        figures.add(f"{name}_vctrl_v", setting["vctrl"])
        figures.add(f"{name}_code", setting["code"])
        figures.add(f"{name}_kvco_ghz_v", setting["kvco"] / 1e9)
    figures.add("gain_min_rel", summary["gain_min"])
    figures.add("gain_max_rel", summary["gain_max"])


def jitter_lines(figures, setting, report):
    figures.add("jitter_ps", report["kit_flicker"]["total"] * 1e12)
    figures.add("jitter_flicker10_ps", report["flicker_x10"]["total"] * 1e12)
    for name in noise_model.SOURCES:
        figures.add(f"jitter_{name}_ps", report["kit_flicker"][name] * 1e12)
    for name in noise_model.SOURCES:
        figures.add(f"jitter_flicker10_{name}_ps", report["flicker_x10"][name] * 1e12)
    figures.add("jitter_band", setting["band"])
    figures.add("jitter_ratio", setting["ratio"], 8)
    figures.add("jitter_code", setting["code"])
    figures.add("jitter_kvco_ghz_v", setting["kvco"] / 1e9)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_now():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def corner_params(args, setup):
    """Corner parameters with their noise field: measured now, or read from a file."""
    if args.params:
        params = CornerParams.load(args.params)
        if not params.noise:
            params.noise = noise_runs.measure_noise(setup, params)
        return params
    command = " ".join(["build/venv/bin/python", "benches/model_bench.py", *sys.argv[1:]])
    measured = blocks.measure_corner(setup, command)
    params = CornerParams(**measured)
    params.noise = noise_runs.measure_noise(setup, params)
    return params


def run(args):
    began = cpu_now()
    if args.params:
        corner = args.corner or json.loads(Path(args.params).read_text()).get("corner")
        setup = spice.Setup(corner, out=args.out or f"build/model/{corner}-file")
    else:
        setup = spice.Setup(args.corner, out=args.out or (f"build/model/{args.corner}" if args.corner else None))
    params = corner_params(args, setup)
    noise_model.check(params.noise)
    params_path = setup.folder / "corner.json"
    params.save(params_path)
    if args.write:
        params.save(args.write)
    params = CornerParams.load(params_path)
    measured = cpu_now()

    figures = Figures()
    print(f"# corner {params.corner}, parameters from {params.generated_by}")
    print(f"# noise: {params.noise['source']}")

    # bandwidth and margin
    extremes, bands, summary = loop_extremes(params)
    loop_lines(figures, summary, extremes)

    # jitter
    setting, report, spectra = jitter_figures(params, params.noise, jitter_settings(params, bands))
    jitter_lines(figures, setting, report)
    (setup.folder / "jitter.json").write_text(json.dumps({
        "corner": params.corner, "folder": str(setup.folder), "generated_by": params.generated_by,
        "noise_source": params.noise["source"],
        "loop": {key: setting[key] for key in ("band", "ratio", "code", "kvco", "icp")},
        "jitter_ps": {key: {name: value * 1e12 for name, value in values.items()}
                      for key, values in report.items()},
        **spectra}) + "\n")

    # static offset at the codes in use
    codes = {code for result in analysis.loop_over_bands(params) for code in result.codes}
    offset = offset_extreme(params, codes)
    figures.add("static_offset_ps", offset["offset"] * 1e12)
    figures.add("static_offset_vctrl_v", offset["vctrl"])
    figures.add("static_offset_code", offset["code"])
    low, high = analysis.acquisition_offsets(params, analysis.loop_over_bands(params))
    for name, found in (("low", low), ("high", high)):
        figures.add(f"static_offset_acquisition_{name}_ps", found["offset"] * 1e12)
        figures.add(f"static_offset_acquisition_{name}_band", found["band"])
        figures.add(f"static_offset_acquisition_{name}_code", found["code"])
        figures.add(f"static_offset_acquisition_{name}_vctrl_v", found["vctrl"])

    # heating and supply step, cycle by cycle
    before = cpu_now()
    heating_lines(figures, heating_figures(params, setup.folder))
    supply_lines(figures, supply_figures(params, setup.folder))
    figures.add("cpu_heating_s", cpu_now() - before, 3)

    # cold starts, spur
    names = args.cases or list(CASES)
    f_out = {name: ratio_value(CASES[name]) * params.f_ref for name in names}
    settings = {name: plant_noise(params.noise, f_out[name]) for name in names}
    run_cold_starts(setup.folder / "cold", params_path, settings, names)

    cases = {}
    for name in names:
        summary_case, trace, record, phase = read_case(setup.folder / "cold", name)
        target = gain_target(params, ratio_value(CASES[name]))
        cases[name] = lock_figures(trace, summary_case["release"], target)
        cases[name]["target"] = target
        if name == SPUR_CASE:
            spur = summary_case["spur"]
            level, frequency = spur_line(phase["phase_times"], phase["phase"], spur["start"], spur["end"],
                                         f_out[name], params.f_ref)
            cases[name]["spur_dbc"] = level
            cases[name]["spur_mhz"] = frequency / 1e6
            cases[name]["spur_gain"] = spur["g_word"] / G_ONE
            cases[name]["spur_state"] = spur["state"]

    (setup.folder / "cases.json").write_text(json.dumps(
        {case_key(name): found for name, found in cases.items()}, indent=1) + "\n")

    lock_us, lock_cases = lock_row(cases)
    gain_err, gain_case = worst(cases, "gain_err_pct")
    if lock_us is None:
        figures.add("lock_unreached", len(lock_cases))
    else:
        figures.add("lock_us", lock_us)
        figures.add("lock_worst_ratio", ratio_value(CASES[lock_cases[0]]), 8)
    figures.add("dtc_gain_err_pct", gain_err)
    figures.add("dtc_gain_worst_ratio", ratio_value(CASES[gain_case]), 8)
    figures.add("locked_all", min(figures_case["reached"] for figures_case in cases.values()))
    for name, found in cases.items():
        key = case_key(name)
        figures.add(f"lock_us_{key}" if found["reached"] else f"run_us_{key}", found["lock_us"])
        figures.add(f"locked_{key}", found["reached"])
        figures.add(f"dtc_gain_err_pct_{key}", found["gain_err_pct"])
        figures.add(f"dtc_gain_{key}", found["gain"])
        figures.add(f"dtc_gain_target_{key}", found["target"])
        if math.isfinite(found["flag_us"]):
            figures.add(f"locked_flag_us_{key}", found["flag_us"])
            figures.add(f"dtc_gain_err_at_flag_pct_{key}", found["gain_err_flag_pct"])
        if math.isfinite(found["settled_us"]):
            figures.add(f"calibrated_us_{key}", found["settled_us"])
            figures.add(f"dtc_gain_err_calibrated_pct_{key}", found["gain_err_settled_pct"])
        figures.add(f"end_state_{key}", found["end_state"])
        figures.add(f"band_{key}", found["band"])
        figures.add(f"icp_{key}", found["icp"])
        for part, unit, scale in PLANT_NOISE:
            figures.add(f"plant_{part}_{unit}_{key}", settings[name][part] * scale)
    if SPUR_CASE in cases:
        found = cases[SPUR_CASE]
        figures.add("spur_dbc", found["spur_dbc"])
        figures.add("spur_mhz", found["spur_mhz"])
        figures.add("spur_dtc_gain", found["spur_gain"])
        figures.add("spur_end_state", found["spur_state"])

    finished = cpu_now()
    figures.add("cpu_measure_s", measured - began, 3)
    figures.add("cpu_model_s", finished - measured, 3)
    figures.add("cpu_total_s", finished - began, 3)
    (setup.folder / "figures.txt").write_text(figures.text() + "\n")
    print(figures.text())
    for name, found in cases.items():
        if not found["reached"]:
            print(f"# {name}: the run ended without the locked flag and G within "
                  f"{GAIN_TOLERANCE:.0%}, so it gives no lock time (run_us_{case_key(name)} is the "
                  f"run's length)", file=sys.stderr)
    return 0


def supply_only(args):
    """The supply steps alone, for each corner file given."""
    out = Path(args.out or "build/model/supply")
    for path in args.supply:
        params = CornerParams.load(path)
        folder = out / params.corner
        folder.mkdir(parents=True, exist_ok=True)
        figures = Figures()
        supply_lines(figures, supply_figures(params, folder))
        print(f"# corner {params.corner}, parameters from {params.generated_by}")
        print(figures.text())
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="hand run outside signoff")
    parser.add_argument("--out", help="run folder, build/model/CORNER by default")
    parser.add_argument("--params", help="corner file to use in place of the block measurements")
    parser.add_argument("--cases", nargs="+", choices=list(CASES), help="cold start cases, all by default")
    parser.add_argument("--write", help="also write the measured corner file, noise included, here")
    parser.add_argument("--supply", nargs="+", help="corner files: run only the supply steps on each")
    args = parser.parse_args()
    if args.supply:
        return supply_only(args)
    if not os.environ.get("SIGNOFF_HEADER") and not args.corner and not args.params:
        parser.error("give --corner or --params outside signoff")
    return run(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
