#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_convergence.py   Loop's first 0.1 us at half the step and Gear-2
# ----------------------------------------------------------------------------
"""Runs the loop bench's first 0.1 us at tt with the bench's own settings,
at half the largest step and with Gear-2, one after another, and prints each
run's phase error and filter state against the bench's own. By hand:

    build/venv/bin/python benches/loop_convergence.py --out build/convergence
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402
import spice  # noqa: E402
from measure.checks import increasing, series  # noqa: E402
from spice import BenchError  # noqa: E402

SLICE_NS = 100
STEP_PS = loop.STEP * 1e12
RUNS = {
    "bench": ["--step", f"{STEP_PS:g}"],
    "half_step": ["--step", f"{STEP_PS / 2:g}"],
    "gear2": ["--step", f"{STEP_PS:g}", "--method", "gear"],
}
STATE = ("slice_vctrl_end_v", "slice_vctrl_last_cycle_v", "slice_zero_end_v", "slice_vfix_change_uv",
         "settle_cpu_s_per_ns")
PIN_STATE = ("slice_vctrl_pin_na", "slice_vfix_pin_na")    # trapezoidal runs only


def phase_table(path):
    """Reference edges and phase errors that a slice wrote."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if table.shape[1] != 2:
        raise ValueError(f"{path}: {table.shape[1]} columns, 2 expected")
    return increasing("reference edges", table[:, 0], minimum=2), series("phase errors", table[:, 1])


def phase_differences(base, other, period=loop.T_REF):
    """other's phase error less base's at each reference edge both runs have.

    base and other are (edges, errors). The edges are paired in order and
    must lie within a quarter period of each other, because each run takes
    its reference from its own probe.
    """
    edges, errors = base
    other_edges, other_errors = other
    count = min(len(edges), len(other_edges))
    if count < 2:
        raise ValueError(f"{count} reference edges in common")
    apart = np.abs(np.asarray(other_edges[:count]) - np.asarray(edges[:count]))
    if np.any(apart > period / 4):
        raise ValueError(f"reference edges {apart.max() * 1e12:.1f} ps apart")
    return np.asarray(other_errors[:count]) - np.asarray(errors[:count])


def run(folder, name, arguments):
    out = folder / name
    command = [sys.executable, str(ROOT / "benches/loop.py"), "--corner", "tt", "--out", str(out),
               "--slice", str(SLICE_NS), *arguments]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: the loop bench failed; see {folder / name}.out")
    keys = STATE if "gear" in arguments else STATE + PIN_STATE
    return {key: spice.printed(done.stdout, key) for key in keys}, phase_table(out / "slice_phase.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/convergence", help="run folder")
    folder = (ROOT / parser.parse_args().out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = {name: run(folder, name, arguments) for name, arguments in RUNS.items()}
    state, base = results["bench"]
    for name, (values, phase) in results.items():
        print(f"{name}: {' '.join(RUNS[name])}")
        for key, value in values.items():
            print(f"  {key} = {value:.6g}")
        if name == "bench":
            continue
        difference = phase_differences(base, phase)
        print(f"  phase_difference_ps = {' '.join(f'{d * 1e12:.3f}' for d in difference)}")
        print(f"  phase_difference_max_ps = {np.max(np.abs(difference)) * 1e12:.3f}")
        for key in ("slice_vctrl_last_cycle_v", "slice_zero_end_v"):
            print(f"  {key.removeprefix('slice_')}_difference_mv = {(values[key] - state[key]) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"convergence runs failed: {error}", file=sys.stderr)
        sys.exit(1)
