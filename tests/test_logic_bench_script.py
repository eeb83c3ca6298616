# ----------------------------------------------------------------------------
# test_logic_bench_script.py   Result reading of the logic bench script
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from logic_results import CASES  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

SCRIPT = ROOT / "benches" / "logic.py"
GARBLED = ROOT / "tests" / "cases" / "logic_results_garbled.json"


def run_script(path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--results", str(path)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def failures_line(text):
    lines = [line for line in text.splitlines() if line.startswith("failures = ")]
    return int(lines[-1].split("=")[1]) if lines else None


def case(name, failed=0, passed=2, finished=True):
    checks = [{"check": f"good {i}", "passed": True, "value": 1, "rule": "== 1"} for i in range(passed)]
    checks += [{"check": f"bad {i}", "passed": False, "value": 0, "rule": "== 1"} for i in range(failed)]
    return {"name": name, "finished": finished, "error": None, "figures": {"band": 17}, "checks": checks}


def write(path, cases):
    path.write_text(json.dumps({"bench": "logic", "cases": cases}))
    return path


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_garbled_file_fails():
    code, out, err = run_script(GARBLED)
    assert code != 0
    assert failures_line(out) is None
    assert "unreadable" in err


def test_missing_file_fails(tmp_path):
    code, out, err = run_script(tmp_path / "cases.json")
    assert code != 0
    assert failures_line(out) is None
    assert "no result file" in err


def test_malformed_check_fails(tmp_path):
    cases = [case(name) for name in CASES]
    del cases[3]["checks"][0]["passed"]
    code, out, _ = run_script(write(tmp_path / "cases.json", cases))
    assert code != 0
    assert failures_line(out) is None


def test_unknown_case_fails(tmp_path):
    cases = [case(name) for name in CASES] + [case("cold_xx_25.6")]
    code, out, _ = run_script(write(tmp_path / "cases.json", cases))
    assert code != 0
    assert failures_line(out) is None


# ----------------------------------------------------------------------------
# Known counts
# ----------------------------------------------------------------------------

def test_all_passed_gives_zero(tmp_path):
    code, out, _ = run_script(write(tmp_path / "cases.json", [case(name) for name in CASES]))
    assert code == 0
    assert failures_line(out) == 0
    named = [line.split()[0] for line in out.splitlines() if line.split()]
    assert [name for name in named if name in CASES] == list(CASES)


def test_failed_checks_are_counted(tmp_path):
    cases = [case(name) for name in CASES]
    cases[1] = case(CASES[1], failed=1)
    cases[-1] = case(CASES[-1], failed=2)
    code, out, _ = run_script(write(tmp_path / "cases.json", cases))
    assert code == 0
    assert failures_line(out) == 3


def test_case_without_checks_fails(tmp_path):
    cases = [case(name) for name in CASES]
    cases[5] = case(CASES[5], passed=0)
    code, out, _ = run_script(write(tmp_path / "cases.json", cases))
    assert failures_line(out) == 1


def test_missing_case_counts_and_exits_non_zero(tmp_path):
    cases = [case(name) for name in CASES[:-2]]
    code, out, _ = run_script(write(tmp_path / "cases.json", cases))
    assert code != 0
    assert failures_line(out) == 2


def test_unfinished_case_counts_and_exits_non_zero(tmp_path):
    cases = [case(name) for name in CASES]
    cases[0] = case(CASES[0], finished=False)
    code, out, _ = run_script(write(tmp_path / "cases.json", cases))
    assert code != 0
    assert failures_line(out) == 1


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def records_of(cases):
    return {item["name"]: item for item in cases}


def test_listed_miss_is_printed_and_not_counted():
    cases = [case(name) for name in CASES]
    cases[2] = case(CASES[2], failed=3)
    cases[4] = case(CASES[4], failed=1)
    lines, failures, complete = logic.judge(records_of(cases), listed={CASES[2]: "known cause"})
    assert failures == 1
    assert complete
    assert "listed_misses = 1" in lines
    assert any("listed miss: known cause" in line for line in lines)
    # the other way round: the other case listed
    lines, failures, _ = logic.judge(records_of(cases), listed={CASES[4]: "known cause"})
    assert failures == 3


def test_listed_case_that_does_not_finish_is_counted():
    cases = [case(name) for name in CASES]
    cases[2] = case(CASES[2], finished=False)
    lines, failures, complete = logic.judge(records_of(cases), listed={CASES[2]: "known cause"})
    assert failures == 1
    assert not complete
    assert "listed_misses = 0" in lines


def test_listed_case_that_passes_is_said_so():
    cases = [case(name) for name in CASES]
    lines, failures, _ = logic.judge(records_of(cases), listed={CASES[2]: "known cause"})
    assert failures == 0
    assert any("listed miss, passed this run" in line for line in lines)


def test_listed_misses_name_real_cases():
    assert set(logic.LISTED_MISSES) <= set(CASES)

