#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# convergence.py   Timing figures at half the step and with Gear-2
# ----------------------------------------------------------------------------
"""make convergence: every timing figure that the model takes from a
transient, rerun at tt at the bench's own step, at half of it, with Gear-2
and at a tenfold tighter reltol, and the ring's pin currents against
transients at two settings. Outside CI.

    build/venv/bin/python benches/convergence.py --jobs 2
"""

import argparse
import json
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
import noise_runs  # noqa: E402
import spice  # noqa: E402
from measure import linearity  # noqa: E402
from model.params import CornerParams, Curve  # noqa: E402
from spice import BenchError  # noqa: E402

CORNER  = "tt"
PARAMS  = ROOT / "model" / "corners" / "tt.json"
OUT     = Path("build/convergence")
PYTHON  = "build/venv/bin/python"

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

VARIANTS = ("bench", "half", "gear2", "gear2_half", "reltol")
RELTOL   = 1e-4         # ngspice's default is 1e-3
HEADINGS = {"bench": "bench step", "half": "half step", "gear2": "Gear-2", "gear2_half": "Gear-2 half step",
            "reltol": f"reltol {RELTOL:g}"}


def halve_steps():
    """Every step constant of the benches run here, halved."""
    blocks.MAX_STEP /= 2
    blocks.STEPS *= 2
    blocks.DTC_STEPS = tuple(step / 2 for step in blocks.DTC_STEPS)
    blocks.PHASE_STEP /= 2
    blocks.PFD_STEP /= 2
    noise_runs.STEP /= 2


def rewrite(deck, name, variant):
    """The deck's method or tolerance line for the variant.

    The ring's start decks keep ngspice's own tolerance, because the ring's
    operating point does not converge at a tight one; their runs start from
    it (blocks.START_APART).
    """
    if variant in ("gear2", "gear2_half"):
        if deck.count(".option method=trap\n") != 1:
            raise BenchError(f"{name}: no single method line to replace")
        return deck.replace(".option method=trap\n", ".option method=gear maxord=2\n")
    if variant == "reltol" and not name.endswith("_start"):
        if deck.count(".option method=trap\n") != 1:
            raise BenchError(f"{name}: no single method line to extend")
        return deck.replace(".option method=trap\n", f".option method=trap\n.option reltol={RELTOL:g}\n")
    return deck


def apply(variant):
    if variant not in VARIANTS:
        raise BenchError(f"unknown variant {variant!r}")
    if variant in ("half", "gear2_half"):
        halve_steps()
    if variant == "reltol":
        blocks.START_APART = True
    original = spice.run

    def run(setup, name, deck, *args, **kwargs):
        return original(setup, name, rewrite(deck, name, variant), *args, **kwargs)

    spice.run = run


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

RING_BANDS = (16, 23, 30)      # tt's curve bands, slow to fast
ISF_GRID   = 200               # phases for the ISF's rms


def ring_figures(setup, params):
    """f at vmid and local K_vco (the model's own curve slope) of a few bands."""
    vmid = setup.vdd / 2
    grid = blocks.vctrl_grid(setup.vdd, params.vwin_low, params.vwin_high)
    found = []
    for band in RING_BANDS:
        guess = [1 / params.frequency(band, v) for v in grid]
        freq = blocks.ring(setup, band, grid, [(0.97 * p, 1.03 * p) for p in guess])
        found += [(f"f at vmid, band {band}", "GHz", freq[blocks.MIDDLE] / 1e9, ("rel", 1e-3)),
                  (f"K_vco at vmid, band {band}", "GHz/V", Curve(grid, freq).slope(vmid) / 1e9,
                   ("rel", 0.02))]
    return found


STARTED_CYCLES = 16
KVCO_SHIFT     = 0.05       # vctrl either side of vmid for the secant, V


def started_figures(setup, params):
    """f at vmid and the secant K_vco about it, from the ring started apart
    from its operating point in every variant, so that a tight reltol runs
    too."""
    vmid = setup.vdd / 2
    found = []
    for band in RING_BANDS:
        freq = []
        for shift in (-KVCO_SHIFT, 0.0, KVCO_SHIFT):
            _, _, clock, _, _ = blocks.ring_run(setup, band, vmid + shift, cycles=STARTED_CYCLES,
                                                name=f"started_{band}", apart=True)
            freq.append(STARTED_CYCLES / (clock[-1] - clock[0]))
        found += [(f"f at vmid, band {band}, started", "GHz", freq[1] / 1e9, ("rel", 1e-3)),
                  (f"K_vco secant, band {band}, started", "GHz/V", (freq[2] - freq[0]) / (2 * KVCO_SHIFT) / 1e9,
                   ("rel", 0.02))]
    return found


def dtc_figures(setup, params):
    delays = blocks.dtc(setup)["dtc_delay"]
    inl, _ = linearity.inl_dnl(delays)
    return [("DTC delay, code 0", "ps", delays[0] * 1e12, ("abs", 0.3)),
            ("DTC delay, code 127", "ps", delays[-1] * 1e12, ("abs", 0.3)),
            ("DTC largest |INL|", "LSB", float(np.max(np.abs(inl))), ("abs", 0.1))]


def divider_figures(setup, params):
    found = blocks.divider(setup)
    return [("retimer delay", "ps", found["retime_delay"] * 1e12, ("abs", 0.3)),
            ("div_clk high", "VCO periods", found["div_high_cycles"], ("abs", 0.01))]


def pfd_figures(setup, params):
    found = blocks.pfd_offset(setup, blocks.leakage(setup))
    return [("PFD reset width", "ps", found["pfd_reset"] * 1e12, ("abs", 0.5)),
            ("PFD and pump balance offset", "ps", found["pfd_offset"] * 1e12, ("abs", 0.1)),
            ("pump charge per unit skew", "uA", found["pump_effective"] * 1e6, ("rel", 0.01))]


def sampler_figures(setup, params):
    trim = blocks.sampler(setup)["sampler_trim"]
    return [(f"sampler threshold, trim {code}", "ps", trim[code] * 1e12, ("abs", 0.2)) for code in (0, 32, 63)]


def isf_figures(setup, params):
    ring = noise_runs.ring_noise(setup, params)
    kicks = ring["isf"]["ph0"]
    singles = [index for index, charge in enumerate(kicks["charge"]) if charge == noise_runs.KICK_CHARGE]
    fit = noise_runs.isf_fit(np.array(kicks["phase"])[singles], np.array(kicks["sensitivity"])[singles])
    rms = float(np.sqrt(np.mean(fit(np.arange(ISF_GRID) / ISF_GRID) ** 2)))
    foot = np.array(ring["isf"]["foot"]["sensitivity"])
    return [("ISF rms at ph0", "rad/pC", rms * 1e-12, ("rel", 0.05)),
            ("ISF rms at the foot", "rad/pC", float(np.sqrt(np.mean(foot ** 2))) * 1e-12, ("rel", 0.05)),
            ("q_max at ph0", "fC", ring["q_max"] * 1e15, ("rel", 0.02)),
            ("doubled kicks over single kicks", "", ring["kick_linearity"], ("abs", 0.05))]


def pin_figures(setup, params):
    """The model's vctrl_leak and slow_leak, from operating points over a cycle of each run."""
    found = []
    band = params.vco_bands[len(params.vco_bands) // 2]
    figure = blocks.ring_pin_currents(setup, band, setup.vdd / 2, name="leak_ring")["vctrl"]
    found.append((f"vctrl_leak, band {band}, {setup.temp:g} C", "nA", figure * 1e9, ("rel", 0.02)))
    for temp in blocks.SLOW_TEMPS:
        figure = blocks.ring_pin_currents(setup, params.ring_band, params.vmid, temp=temp,
                                          name=f"slow_ring_{temp:g}")["vfix"]
        found.append((f"slow_leak, band {params.ring_band}, {temp:g} C", "nA", figure * 1e9, ("rel", 0.02)))
    return found


GROUPS = {
    "ring": ring_figures,
    "started": started_figures,
    "dtc": dtc_figures,
    "divider": divider_figures,
    "pfd": pfd_figures,
    "sampler": sampler_figures,
    "isf": isf_figures,
    "pins": pin_figures,
}

# Left out, with the reason printed under the table
SKIPPED = {("ring", "reltol"): "the tuning deck's operating point does not converge at a tight reltol "
                               "(tt, 25 C, band 23), so the started rows stand in for it"}

# The loop bench's first 0.1 us at tt has a table of its own, from
# benches/loop_convergence.py, which make convergence runs after this one


# ----------------------------------------------------------------------------
# Ring pin currents against transients
# ----------------------------------------------------------------------------

# (label, name, method, largest step, reltol); None keeps ngspice's default
BOUND_SETTINGS = (
    ("trap-2p5",         "trap, 2.5 ps",                 "trap",  2.5e-12,   None),
    ("trap-1p25-1e-5",   "trap, 1.25 ps, reltol 1e-5",   "trap",  1.25e-12,  1e-5),
    ("trap-0p625-1e-5",  "trap, 0.625 ps, reltol 1e-5",  "trap",  0.625e-12, 1e-5),
    ("gear2-1p25-1e-5",  "Gear-2, 1.25 ps, reltol 1e-5", "gear2", 1.25e-12,  1e-5),
)
TIGHT        = ("trap-1p25-1e-5", "trap-0p625-1e-5")
BOUND_CYCLES = 80
BOUND_SIGMAS = 3           # agreement within this many standard errors
BOUND_FLOOR  = 0.05e-9     # and this much, A


def bound_run(setup, params, label):
    """Transient means of both pins at both temperature ends for one setting,
    with the operating-point figure from a run at the bench's own settings."""
    _, _, method, step, reltol = next(item for item in BOUND_SETTINGS if item[0] == label)
    figures = {temp: blocks.ring_pin_currents(setup, params.ring_band, params.vmid, temp=temp,
                                              name=f"figure_{temp:g}") for temp in blocks.SLOW_TEMPS}
    if method == "gear2":
        apply("gear2")
    found = {}
    for temp in blocks.SLOW_TEMPS:
        means = blocks.transient_bound(setup, params.ring_band, params.vmid, temp=temp, cycles=BOUND_CYCLES,
                                       step=step, reltol=reltol, name=f"bound_{temp:g}")
        found[f"{temp:g}"] = {pin: {"mean": means[pin][0], "error": means[pin][1], "figure": figures[temp][pin]}
                              for pin in means}
    return found


def agreeing(first, second):
    """Two (mean, error) pairs within BOUND_SIGMAS combined errors and the floor."""
    spread = math.hypot(first[1], second[1])
    return abs(first[0] - second[0]) <= BOUND_SIGMAS * spread + BOUND_FLOOR


# ----------------------------------------------------------------------------
# One task
# ----------------------------------------------------------------------------

def task(kind, name, variant, folder):
    setup = spice.Setup(CORNER, out=str(folder))
    params = CornerParams.load(PARAMS)
    began = time.process_time()
    if kind == "figures":
        apply(variant)
        rows = GROUPS[name](setup, params)
        result = {"rows": [{"figure": figure, "unit": unit, "value": value, "tolerance": list(tolerance)}
                           for figure, unit, value, tolerance in rows]}
    else:
        result = {"bound": bound_run(setup, params, name)}
    result["cpu_s"] = setup.cpu + time.process_time() - began
    return result


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def moved(value, reference, tolerance):
    kind, size = tolerance
    limit = size * abs(reference) if kind == "rel" else size
    return abs(value - reference) > limit


def tolerance_text(tolerance, unit):
    kind, size = tolerance
    return f"{size * 100:g} %" if kind == "rel" else f"{size:g} {unit}".strip()


def aligned(header, rows):
    widths = [max(len(str(line[k])) for line in [header] + rows) for k in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in [header] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def closes(gear, gear_half, reference, tolerance):
    """Gear-2 at half the step takes at least half of its gap to the reference away."""
    limit = tolerance[1] * abs(reference) if tolerance[0] == "rel" else tolerance[1]
    return abs(gear_half - reference) <= max(limit, abs(gear - reference) / 2)


def figure_table(results):
    """The figures' table, and whether any figure is not converged.

    A figure is converged where half the step leaves it within its
    tolerance, and Gear-2 does too or at half the step takes at least half
    of its gap away.
    """
    header = ["figure", "unit", *(HEADINGS[v] for v in VARIANTS), "tolerance",
              "half moved", "Gear-2 moved", "Gear-2 closes", "reltol moved", "converged"]
    rows, unconverged = [], False
    for group in GROUPS:
        runs = {variant: results.get(("figures", group, variant)) for variant in VARIANTS}
        if runs["bench"] is None or "error" in runs["bench"]:
            rows.append([f"{group}: not measured", "", *("failed" if run else "not run" for run in runs.values())])
            unconverged = True
            continue
        for index, row in enumerate(runs["bench"]["rows"]):
            values = {}
            for variant, run in runs.items():
                values[variant] = None if run is None or "error" in run else run["rows"][index]["value"]
            flags = {variant: "-" if values[variant] is None else
                     ("yes" if moved(values[variant], row["value"], row["tolerance"]) else "no")
                     for variant in VARIANTS}
            gear = "-"
            if flags["gear2"] == "yes" and values["gear2_half"] is not None:
                gear = "yes" if closes(values["gear2"], values["gear2_half"], row["value"], row["tolerance"]) else "no"
            # Gear-2 is judged by its own half step, since its error at the
            # bench's step can exceed trap's and still shrink as it should.
            converged = flags["half"] == "no" and (flags["gear2"] == "no" or gear == "yes")
            unconverged |= not converged
            cells = [f"{value:.5g}" if value is not None else
                     ("failed" if runs[variant] else "skipped" if (group, variant) in SKIPPED else "not run")
                     for variant, value in values.items()]
            rows.append([row["figure"], row["unit"], *cells, tolerance_text(row["tolerance"], row["unit"]),
                         flags["half"], flags["gear2"], gear, flags["reltol"], "yes" if converged else "no"])
    return aligned(header, [row + [""] * (len(header) - len(row)) for row in rows]), unconverged


def bound_table(results):
    """Transient means against the operating-point figure, and whether the two
    tightest settings agree with each other and with the figure."""
    header = ["setting", "temp C", "vctrl nA", "vctrl figure nA", "vfix nA", "vfix figure nA"]
    rows, runs = [], {}
    for label, setting, *_ in BOUND_SETTINGS:
        run = results.get(("bound", label))
        if run is None or "error" in run:
            rows.append([setting, "", "failed" if run else "not run", "", "", ""])
            continue
        runs[label] = run["bound"]
        for temp, pins in run["bound"].items():
            cells = []
            for pin in ("vctrl", "vfix"):
                found = pins[pin]
                cells += [f"{found['mean'] * 1e9:.3f} +- {found['error'] * 1e9:.3f}",
                          f"{found['figure'] * 1e9:.4f}"]
            rows.append([setting, temp, *cells])
    lines = aligned(header, rows)

    verdicts, ok = [], all(label in runs for label in TIGHT)
    if not ok:
        verdicts.append("the two tight settings did not both run")
    else:
        for temp in runs[TIGHT[0]]:
            for pin in ("vctrl", "vfix"):
                first, second = (runs[label][temp][pin] for label in TIGHT)
                pair = agreeing((first["mean"], first["error"]), (second["mean"], second["error"]))
                figure = all(agreeing((run["mean"], run["error"]), (run["figure"], 0.0))
                             for run in (first, second))
                ok &= pair and figure
                verdicts.append(f"{pin} at {temp} C: the tight settings {'agree' if pair else 'disagree'}, "
                                f"and {'both agree' if figure else 'do not both agree'} with the figure")
    return lines, verdicts, ok


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def tasks(groups, bounds):
    found = [("figures", group, variant) for group in groups for variant in VARIANTS
             if (group, variant) not in SKIPPED]
    return found + [("bound", label, "-") for label in bounds]


def folder_of(out, kind, name, variant):
    return out / (f"{name}-{variant}" if kind == "figures" else f"bound-{name}")


def run_all(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    groups = args.groups or list(GROUPS)
    bounds = [label for label, *_ in BOUND_SETTINGS] if args.bounds else []
    pending = tasks(groups, bounds)
    running, results, reused = [], {}, 0
    began = time.time()
    while pending or running:
        while pending and len(running) < args.jobs:
            kind, name, variant = pending.pop(0)
            folder = folder_of(out, kind, name, variant)
            if args.reuse and (folder / "result.json").exists():
                results[(kind, name) if kind == "bound" else (kind, name, variant)] = \
                    json.loads((folder / "result.json").read_text())
                reused += 1
                continue
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "result.json").unlink(missing_ok=True)
            command = [PYTHON, "benches/convergence.py", "--task", kind, name, variant,
                       "--folder", str(folder)]
            log = open(folder / "task.log", "w")
            running.append(((kind, name, variant), folder, log,
                            subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)))
        time.sleep(1)
        for item in list(running):
            key, folder, log, process = item
            if process.poll() is None:
                continue
            log.close()
            running.remove(item)
            result_path = folder / "result.json"
            slot = key[:2] if key[0] == "bound" else key
            if process.returncode == 0 and result_path.exists():
                results[slot] = json.loads(result_path.read_text())
            else:
                results[slot] = {"error": (folder / "task.log").read_text()[-400:]}
            print(f"{' '.join(slot)}: {'done' if process.returncode == 0 else 'failed'}", flush=True)

    cpu = sum(result.get("cpu_s", 0.0) for result in results.values())
    lines, unconverged = figure_table(results)
    text = [f"Convergence of the model's transient figures at {CORNER} (benches/convergence.py)", ""]
    text += lines
    text += [""] + [f"{HEADINGS[variant]} of {group} skipped: {reason}" for (group, variant), reason in SKIPPED.items()]
    ok = not unconverged
    if bounds:
        bound_lines, verdicts, bound_ok = bound_table(results)
        text += ["", "Ring pin currents: transient means over "
                 f"{BOUND_CYCLES} cycles (+- one standard error) against the operating-point figure", ""]
        text += bound_lines + [""] + verdicts
        ok &= bound_ok
    failed = [" ".join(key) for key, result in results.items() if "error" in result]
    text += ["", f"failed runs: {', '.join(failed) if failed else 'none'}",
             f"CPU {cpu:.0f} s (ngspice and Python of every task), wall {time.time() - began:.0f} s"
             + (f", {reused} tasks taken from an earlier run" if reused else "")]
    (out / "table.txt").write_text("\n".join(text) + "\n")
    (out / "results.json").write_text(json.dumps({" | ".join(key): result for key, result in results.items()},
                                                 indent=1) + "\n")
    print("\n".join(text))
    return 0 if ok and not failed else 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=2, help="tasks at once, each one ngspice run at a time")
    parser.add_argument("--groups", nargs="+", choices=list(GROUPS), help="figure groups, all by default")
    parser.add_argument("--no-bounds", dest="bounds", action="store_false", help="leave out the pin transients")
    parser.add_argument("--reuse", action="store_true", help="keep the results of tasks already in the folder")
    parser.add_argument("--task", nargs=3, metavar=("KIND", "NAME", "VARIANT"), help=argparse.SUPPRESS)
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.task:
        kind, name, variant = args.task
        result = task(kind, name, variant, Path(args.folder))
        (Path(args.folder) / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        return 0
    if args.jobs < 1 or args.jobs > 2:
        parser.error("--jobs must be 1 or 2")
    return run_all(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"convergence failed: {error}", file=sys.stderr)
        sys.exit(1)
