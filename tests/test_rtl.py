# ----------------------------------------------------------------------------
# test_rtl.py   doura_ctrl cocotb run, synthesis and d_cosim check
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
SOURCES = [ROOT / "rtl" / "doura_ctrl.sv", ROOT / "rtl" / "doura_dcc.sv"]

# test module, its build folder and the number of tests it holds
UNIT_TESTS   = ("test_doura_ctrl", "cocotb", 30)
MODEL_LOOP   = ("test_closed_loop", "closed_loop", 3)
CONTROL_LOOP = ("test_ctrl_loop", "ctrl_loop", 2)
DCC_UNIT     = ("test_doura_dcc", "dcc", 9)

# (N, code) pairs at 25 + 3/5 and G = 76, in accumulator order
PAIRS_25_6 = [(25, 0), (26, 46), (25, 15), (26, 61), (26, 30)]


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE)}


# ----------------------------------------------------------------------------
# cocotb on Icarus
# ----------------------------------------------------------------------------

def run_cocotb(module, folder, expected, top="doura_ctrl", sources=SOURCES):
    from cocotb_tools.runner import get_results, get_runner

    build = BUILD / folder
    results_file = build / "results.xml"
    results_file.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=top, build_dir=build,
                 timescale=("1ps", "1ps"), always=True)
    results = runner.test(hdl_toplevel=top, test_module=module,
                          test_dir=ROOT / "tb", build_dir=build, results_xml=str(results_file))
    total, failed = get_results(results)
    assert total == expected, "%s ran %d of %d cocotb tests" % (module, total, expected)
    assert failed == 0, "%d of the %s tests failed" % (failed, module)


def test_cocotb_benches():
    run_cocotb(*UNIT_TESTS)


def test_closed_loop_harness():
    run_cocotb(*MODEL_LOOP)


def test_closed_loop_cold_starts():
    run_cocotb(*CONTROL_LOOP)


def test_dcc_alone():
    run_cocotb(*DCC_UNIT, top="doura_dcc", sources=[ROOT / "rtl" / "doura_dcc.sv"])


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def test_synthesis():
    result = subprocess.run(
        ["yosys", "-p", "read_slang rtl/doura_ctrl.sv rtl/doura_dcc.sv; synth -top doura_ctrl; check -assert"],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


# ----------------------------------------------------------------------------
# d_cosim in ngspice
# ----------------------------------------------------------------------------

def test_cosim_check_deck():
    assert shutil.which("ngspice"), "ngspice not found"
    result = subprocess.run(["ngspice", "-b", "benches/cosim_check.sp"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text[-3000:]
    assert "loop_ctrl: preset entry at" in text, text[-3000:]
    values = figures(text)

    assert values.get("end_ns") == pytest.approx(320), "run did not reach 320 ns"
    pairs = []
    for edge in range(15):
        n, p, s, code = (values["%s_%d" % (name, edge)] for name in ("n", "p", "s", "code"))
        assert n == 3 * p + s
        pairs.append((int(n), int(code)))
    shift = PAIRS_25_6.index(pairs[0])
    assert pairs == [PAIRS_25_6[(i + shift) % 5] for i in range(15)]

    assert values["band"] == 37
    assert values["hold"] == 0
    assert values["locked"] == 1
    assert values["lol"] == 0
    assert values["slow_hold"] == 1
