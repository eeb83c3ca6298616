# ----------------------------------------------------------------------------
# flow_bench.py   Routed logic: slack at both corners, DRC, power
# ----------------------------------------------------------------------------
import argparse
import gzip
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "flow.sh"
SDC = ROOT / "flow" / "doura_ctrl.sdc"
STA_SCRIPT = ROOT / "benches" / "flow_sta.tcl"
RESULTS = Path("results") / "asap7" / "doura_ctrl" / "base"
REPORTS = Path("reports") / "asap7" / "doura_ctrl" / "base"

# Liberty of each corner, as the flow's configuration lists it for repair
CORNER_LISTS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}
TIMED_CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def number(text, label):
    """The one number after a label line that the timing script prints."""
    found = re.findall(rf"^{label} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{label}: {len(found)} lines instead of one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{label}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{label}: {found[0]} (no path was timed)")
    return value


def timing_figures(text):
    """Slack (ps) and violating endpoints of one corner's timing run."""
    if "flow_setup_paths" not in text or "flow_hold_paths" not in text:
        raise FlowError("the timing run stopped before its path reports")
    unconstrained = re.search(r"unconstrained endpoints|has no clock|not constrained|"
                              r"combinational loop|no clocks? (found|defined)", text, re.IGNORECASE)
    if unconstrained:
        raise FlowError(f"check_setup: {unconstrained.group(0)}")
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise FlowError("the timing run printed an error")
    return {
        "setup": number(text, "flow_setup_slack"),
        "hold": number(text, "flow_hold_slack"),
        "setup_violators": number(text, "flow_setup_violators"),
        "hold_violators": number(text, "flow_hold_violators"),
    }


def worst(figures, key):
    """The corner with the least value of key, and that value."""
    if not figures:
        raise FlowError("no corner was timed")
    corner = min(figures, key=lambda name: figures[name][key])
    return corner, figures[corner][key]


def drc_count(text):
    """Violations in the detailed router's DRC report (empty: none)."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    lines = [line for line in text.splitlines() if line.strip()]
    if count == 0 and lines:
        raise FlowError("the DRC report has lines but no violation the reader knows")
    return count


def router_count(text):
    """Violations that the detailed router reports at its end."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text)
    if not found:
        raise FlowError("the route log has no violation count")
    return int(found[-1])


def antenna_count(text):
    """Nets that break the antenna rule, from the router's log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not found:
        raise FlowError("the route log has no antenna check result")
    return int(found[-1])


def power_mw(text):
    """Total power of the power run, in mW."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise FlowError("the power report has no Total line")
    try:
        total = float(match.group(4))
    except ValueError:
        raise FlowError(f"power total {match.group(4)!r} is not a number") from None
    if not math.isfinite(total) or total <= 0:
        raise FlowError(f"power total {match.group(4)} is not a power")
    return total * 1e3


def design_area(text):
    """Cell area (um2) and utilisation from the flow's final report."""
    match = re.search(r"^Design area (\S+) um\^2 (\S+)% utilization", text, re.MULTILINE)
    if not match:
        raise FlowError("the final report has no design area line")
    return float(match.group(1)), float(match.group(2))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def printed_lists(text, names):
    """Each variable's files from the flow's print-NAME lines."""
    lists = {}
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].split():
            raise FlowError(f"the flow printed no single list for {name}")
        lists[name] = found[0].split()
    return lists


def corner_libraries(work):
    """Liberty files of each corner, asked of the flow with its configuration."""
    names = list(CORNER_LISTS.values())
    result = subprocess.run([str(FLOW_SCRIPT), str(work / "run")] + [f"print-{name}" for name in names],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise FlowError(f"the flow could not print its Liberty lists: {result.stderr[-500:]}")
    lists = printed_lists(result.stdout, names)
    corners = {}
    for corner, name in CORNER_LISTS.items():
        missing = [path for path in lists[name] if not Path(path).exists()]
        if missing:
            raise FlowError("Liberty not found: " + ", ".join(missing))
        corners[corner] = " ".join(lists[name])
    return corners


def openroad(results, libraries, mode, log):
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC),
                       FLOW_LIBS=libraries, FLOW_MODE=mode)
    result = subprocess.run(["openroad", "-no_init", "-exit", str(STA_SCRIPT)], env=environment,
                            capture_output=True, text=True, timeout=1800)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise FlowError(f"openroad {mode} exited {result.returncode}; see {log}")
    return text


def run_flow(work):
    if not shutil.which("openroad") or not shutil.which("yosys"):
        raise FlowError("openroad or yosys not found")
    log = work / "flow.log"
    with log.open("w") as handle:
        result = subprocess.run([str(FLOW_SCRIPT), str(work / "run")], stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3600)
    if result.returncode != 0:
        raise FlowError(f"the flow exited {result.returncode}; see {log}")


def read(path):
    if not path.exists():
        raise FlowError(f"{path} not found")
    if path.suffix == ".gz":
        return gzip.decompress(path.read_bytes()).decode()
    return path.read_text()


def main():
    parser = argparse.ArgumentParser(description="Runs the logic's flow in $SIGNOFF_DIR or build/flow.")
    parser.add_argument("--reuse", action="store_true", help="time an earlier flow run in the same folder")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # The flow's own make does not see a change of config.mk, so a run starts empty
    if not args.reuse:
        shutil.rmtree(work / "run", ignore_errors=True)
        run_flow(work)
    results, reports = work / "run" / RESULTS, work / "run" / REPORTS
    logs = work / "run" / "logs" / "asap7" / "doura_ctrl" / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            raise FlowError(f"the flow left no {name}")

    # Timing, one corner loaded at a time
    libraries = corner_libraries(work)
    figures = {}
    for corner in TIMED_CORNERS:
        text = openroad(results, libraries[corner], "timing", work / f"sta_{corner}.log")
        figures[corner] = timing_figures(text)
        for key in ("setup", "hold"):
            print(f"{key}_slack_{corner}_ps = {figures[corner][key]:.2f}")
        for key in ("setup_violators", "hold_violators"):
            print(f"{key}_{corner} = {figures[corner][key]:.0f}")

    # Routing
    route_log = read(logs / "5_2_route.log")
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    if router_count(route_log) != drc:
        raise FlowError(f"the router's log ends with {router_count(route_log)} violations, "
                        f"its report lists {drc}")
    antenna = antenna_count(route_log)
    print(f"route_drc = {drc}")
    print(f"route_antenna_nets = {antenna}")

    # Power at tt in lock, area and cells
    power_text = openroad(results, libraries["typical"], "power", work / "power_tt.log")
    cells = number(power_text, "flow_cells")
    area, utilisation = design_area(read(logs / "6_report.log"))
    print(f"power_tt_mw = {power_mw(power_text):.4f}")
    print(f"cells = {cells:.0f}")
    print(f"flops = {number(power_text, 'flow_flops'):.0f}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation:.1f}")

    setup_corner, setup = worst(figures, "setup")
    hold_corner, hold = worst(figures, "hold")
    print(f"setup_slack_corner = {setup_corner}")
    print(f"hold_slack_corner = {hold_corner}")
    print(f"setup_slack_ps = {setup:.2f}")
    print(f"hold_slack_ps = {hold:.2f}")
    print(f"violations = {drc + antenna}")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_bench_cpu_s = {end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.TimeoutExpired, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
