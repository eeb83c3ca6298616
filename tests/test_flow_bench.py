# ----------------------------------------------------------------------------
# test_flow_bench.py   Readers of the flow bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def timing_text(setup, hold, setup_violators=0, hold_violators=0):
    return (f"flow_setup_paths\n...\nflow_hold_paths\n...\n"
            f"flow_setup_slack {setup}\nflow_hold_slack {hold}\n"
            f"flow_setup_violators {setup_violators}\nflow_hold_violators {hold_violators}\n")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_timing_reads_both_slacks():
    figures = flow_bench.timing_figures(timing_text(12.5, -3.25, 0, 4))
    assert figures == {"setup": 12.5, "hold": -3.25, "setup_violators": 0, "hold_violators": 4}


def test_timing_from_a_corner_log():
    figures = flow_bench.timing_figures((CASES / "sta_slow.log").read_text())
    assert figures["setup"] == pytest.approx(31.87)
    assert figures["hold"] == pytest.approx(14.02)


@pytest.mark.parametrize("text", [
    "",
    timing_text(12.5, 3).replace("flow_hold_paths\n", ""),
    timing_text(12.5, 3).replace("flow_hold_slack 3\n", ""),
    timing_text("INF", 3),
    timing_text(12.5, 3) + "flow_setup_slack 20\n",
    timing_text(12.5, 3) + "Warning: There are 4 unconstrained endpoints.\n",
    timing_text(12.5, 3) + "Warning: There is 1 input port missing set_input_delay.\n".replace(
        "missing set_input_delay", "not constrained"),
    timing_text(12.5, 3) + "[ERROR STA-0001] cannot read file\n",
])
def test_timing_refuses_garbled_runs(text):
    with pytest.raises(FlowError):
        flow_bench.timing_figures(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_either_order(order):
    values = {"slow": {"setup": -2.0, "hold": 8.0}, "fast": {"setup": 40.0, "hold": 3.0}}
    figures = {name: values[name] for name in order}
    assert flow_bench.worst(figures, "setup") == ("slow", -2.0)
    assert flow_bench.worst(figures, "hold") == ("fast", 3.0)


def test_worst_needs_a_corner():
    with pytest.raises(FlowError):
        flow_bench.worst({}, "setup")


# ----------------------------------------------------------------------------
# Routing, power and area
# ----------------------------------------------------------------------------

def test_drc_count_from_a_report():
    assert flow_bench.drc_count((CASES / "drc_two.rpt").read_text()) == 2


def test_drc_count_empty_report():
    assert flow_bench.drc_count("") == 0


def test_drc_count_refuses_unknown_lines():
    with pytest.raises(FlowError):
        flow_bench.drc_count("violation count 3\n")


def test_antenna_count_takes_the_last_check():
    text = ("[INFO ANT-0002] Found 3 net violations.\n"
            "[INFO ANT-0002] Found 0 net violations.\n")
    assert flow_bench.antenna_count(text) == 0
    assert flow_bench.antenna_count(text.replace("Found 0", "Found 7")) == 7


def test_antenna_count_needs_the_check():
    with pytest.raises(FlowError):
        flow_bench.antenna_count("[INFO DRT-0198] Complete detail routing.\n")


def test_power_total_in_milliwatts():
    assert flow_bench.power_mw((CASES / "power_tt.log").read_text()) == pytest.approx(0.2184, rel=1e-3)


def test_power_refuses_a_missing_total():
    with pytest.raises(FlowError):
        flow_bench.power_mw("Group Internal Switching Leakage Total\nSequential 1e-5 2e-6 3e-9 1.2e-5 5%\n")
    with pytest.raises(FlowError):
        flow_bench.power_mw("Total 1e-5 2e-6 3e-9 nan-ish 100%\n")


def test_design_area():
    assert flow_bench.design_area("Design area 1451 um^2 54% utilization.\n") == (1451.0, 54.0)
    with pytest.raises(FlowError):
        flow_bench.design_area("Design area unknown\n")


def test_number_needs_exactly_one_line():
    assert flow_bench.number("flow_cells 12034\n", "flow_cells") == 12034
    with pytest.raises(FlowError):
        flow_bench.number("flow_cells 1\nflow_cells 2\n", "flow_cells")
    with pytest.raises(FlowError):
        flow_bench.number("", "flow_cells")


def test_router_count_takes_the_last_iteration():
    text = ("[INFO DRT-0199]   Number of violations = 2234.\n"
            "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow_bench.router_count(text) == 0
    assert flow_bench.router_count(text[:46]) == 2234
    with pytest.raises(FlowError):
        flow_bench.router_count("[INFO DRT-0198] Complete detail routing.\n")


def test_printed_lists_of_the_flow():
    text = ("make: Entering directory '/opt/orfs/flow'\n"
            "SLOW_LIB_FILES: /a/ss_1.lib /a/ss_2.lib.gz\n"
            "FAST_LIB_FILES: /a/ff_1.lib\n"
            "make: Leaving directory '/opt/orfs/flow'\n")
    lists = flow_bench.printed_lists(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert lists == {"SLOW_LIB_FILES": ["/a/ss_1.lib", "/a/ss_2.lib.gz"], "FAST_LIB_FILES": ["/a/ff_1.lib"]}
    with pytest.raises(FlowError):
        flow_bench.printed_lists(text, ["TC_NLDM_LIB_FILES"])
    with pytest.raises(FlowError):
        flow_bench.printed_lists("FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])
