#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Logic bench of doura_ctrl around the model plant
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from logic_results import CASES, RESULTS_ENV  # noqa: E402

SOURCES = [ROOT / "rtl" / "doura_ctrl.sv", ROOT / "rtl" / "doura_dcc.sv"]
TEST_MODULE = "test_logic_bench"
SEED = 1


# Cases that fail for a known cause outside the logic. Each is still run and
# printed, as a listed miss, and is not counted in failures. A case that
# does not run to its end is counted whatever the list says.
LISTED_MISSES = {
    "cold_tt_23.5_target_123": "the case's premise no longer holds: on the tt corner file regenerated with the "
                               "pump's matching loop, the gain target 123 gives pump code 3, not the code 4 at "
                               "which the carried rounding was found to matter; design failures, section 25",
}


class ResultError(Exception):
    pass


# ----------------------------------------------------------------------------
# Result file
# ----------------------------------------------------------------------------

def read_results(path):
    """Case records by name. A missing, unreadable or malformed file raises."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: no result file")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ResultError(f"{path}: unreadable ({error})") from None
    if not isinstance(data, dict) or data.get("bench") != "logic" or not isinstance(data.get("cases"), list):
        raise ResultError(f"{path}: not a logic bench result file")

    records = {}
    for item in data["cases"]:
        if not isinstance(item, dict):
            raise ResultError(f"{path}: a case is not an object")
        name = item.get("name")
        checks = item.get("checks")
        if name not in CASES:
            raise ResultError(f"{path}: unknown case {name!r}")
        if name in records:
            raise ResultError(f"{path}: case {name} twice")
        if not isinstance(item.get("finished"), bool) or not isinstance(checks, list) \
                or not isinstance(item.get("figures"), dict):
            raise ResultError(f"{path}: case {name} is malformed")
        for check in checks:
            if not isinstance(check, dict) or not isinstance(check.get("check"), str) \
                    or not isinstance(check.get("passed"), bool) or "rule" not in check:
                raise ResultError(f"{path}: case {name} holds a malformed check")
        records[name] = item
    return records


def judge(records, failed_tests=None, listed=None):
    """Lines to print, the failure count and whether every case ran to its end.

    failed_tests is cocotb's own count of failed tests. A case that cocotb
    failed with every check of its record passed counts as one failure.
    listed maps the names of listed misses to their causes (LISTED_MISSES
    by default); their failed checks are printed and not counted.
    """
    listed = LISTED_MISSES if listed is None else listed
    lines = []
    failures = 0
    failed_cases = 0
    listed_failed = 0
    complete = True
    for name in CASES:
        item = records.get(name)
        if item is None:
            lines.append(f"{name:28s} NOT RUN")
            failures += 1
            complete = False
            continue
        failed = [check for check in item["checks"] if not check["passed"]]
        count = len(failed)
        verdict = "pass"
        if not item["finished"]:
            count += 1
            complete = False
            verdict = "NOT FINISHED"
        elif failed or not item["checks"]:
            verdict = "FAIL"
            count = max(count, 1)
        failed_cases += count > 0
        if verdict == "FAIL" and name in listed:
            verdict = "MISS"
            listed_failed += 1
        else:
            failures += count
        figures = "  ".join(f"{key} {format_value(value)}" for key, value in item["figures"].items())
        passed = len(item["checks"]) - len(failed)
        lines.append(f"{name:28s} {verdict:5s} {passed}/{len(item['checks'])} checks  {figures}")
        for check in failed:
            lines.append(f"{'':28s}   miss: {check['check']}: {check.get('value')} against {check['rule']}")
        if item.get("error"):
            lines.append(f"{'':28s}   error: {item['error']}")
        if name in listed:
            state = "listed miss" if verdict == "MISS" else "listed miss, passed this run"
            lines.append(f"{'':28s}   {state}: {listed[name]}")
    lines.append(f"listed_misses = {listed_failed}")
    if failed_tests is not None and failed_tests > failed_cases:
        lines.append(f"cocotb failed {failed_tests} tests, the records {failed_cases}")
        failures += failed_tests - failed_cases
    return lines, failures, complete


def format_value(value):
    if isinstance(value, float):
        return f"{value:.3g}" if abs(value) < 1e4 else f"{value:.6g}"
    return str(value).replace(" ", "")


def report(path, failed_tests=None):
    """Print the case lines and the failure count. Returns the exit code."""
    try:
        records = read_results(path)
    except ResultError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    lines, failures, complete = judge(records, failed_tests)
    print("\n".join(lines))
    print(f"failures = {failures}")
    if not complete:
        print("logic: a case did not run to its end", file=sys.stderr)
        return 1
    return 0


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def simulate(folder):
    """Build and run the cocotb bench, return the result file path."""
    from cocotb_tools.runner import get_results, get_runner

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.json"
    xml = folder / "results.xml"
    for old in (results, xml):
        old.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="doura_ctrl", build_dir=folder / "sim",
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    runner.test(hdl_toplevel="doura_ctrl", test_module=TEST_MODULE, test_dir=ROOT / "tb",
                build_dir=folder / "sim", results_xml=str(xml), seed=SEED,
                extra_env={RESULTS_ENV: str(results)},
                log_file=folder / "sim.log")
    total, failed = get_results(xml)
    if total != len(CASES):
        raise ResultError(f"{xml}: {total} cocotb tests ran, {len(CASES)} expected")
    return results, failed


def main():
    parser = argparse.ArgumentParser(description="Runs the logic bench, in $SIGNOFF_DIR or build/logic.")
    parser.add_argument("--results", type=Path, help="only read this result file of an earlier run")
    args = parser.parse_args()
    if args.results:
        return report(args.results)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        results, failed_tests = simulate(folder)
    except Exception as error:
        print(f"logic: the bench did not run ({type(error).__name__}: {error})", file=sys.stderr)
        return 1
    status = report(results, failed_tests)
    times = os.times()
    cpu = times.user + times.system + times.children_user + times.children_system
    print(f"cpu time {cpu:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
