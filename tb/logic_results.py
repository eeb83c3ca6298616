# ----------------------------------------------------------------------------
# logic_results.py   Case list and result file of the logic bench
# ----------------------------------------------------------------------------

import json
import math
import os
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
RATIO_NAMES = ("20.0", "23.5", "25.001", "20.001", "25.6")

# Every case the bench must report, in the order it runs them
CASES = (
    ("reset_no_unknown",)
    + tuple(f"cold_{corner}_{ratio}" for corner in CORNERS for ratio in RATIO_NAMES)
    + ("cold_tt_23.5_target_123", "pattern_ss_25.001_far", "sampler_offset_high", "sampler_offset_low", "cal_fail_dtc_short",
       "cal_fail_sampler_stuck", "band_reach_search_fail", "refused_writes", "lol_recovery",
       "reset_mid_calibration", "trim_walk_relock", "trim_walk_gives_up", "trim_rail_ss_boundary")
    + ("dcc_duty_low", "dcc_duty_zero", "dcc_duty_high", "dcc_offset_high", "dcc_offset_low",
       "dcc_offset_high_narrow", "dcc_offset_low_narrow", "dcc_drift_up", "dcc_drift_down", "dcc_noise",
       "dcc_timing_in_loop", "dcc_reset_mid_search")
)

RESULTS_ENV = "LOGIC_RESULTS"


def _plain(value):
    if isinstance(value, bool):
        return int(value)
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    if hasattr(value, "item"):
        return _plain(value.item())
    return value


class CaseRecord:
    """Checks and figures of one case, written after every case."""

    def __init__(self, name):
        if name not in CASES:
            raise ValueError(f"case {name!r} is not in the case list")
        self.name = name
        self.checks = []
        self.figures = {}
        self.finished = False
        self.error = None

    def check(self, name, passed, value, rule):
        self.checks.append({"check": name, "passed": bool(passed),
                            "value": _plain(value), "rule": rule})
        return bool(passed)

    def figure(self, name, value):
        self.figures[name] = _plain(value)

    def failed(self):
        return [item for item in self.checks if not item["passed"]]

    def as_dict(self):
        return {"name": self.name, "finished": self.finished, "error": self.error,
                "figures": self.figures, "checks": self.checks}


class ResultFile:
    def __init__(self, path=None):
        self.path = Path(path or os.environ.get(RESULTS_ENV, "logic_cases.json"))
        self.records = []

    def add(self, record):
        self.records = [item for item in self.records if item.name != record.name] + [record]
        text = json.dumps({"bench": "logic", "cases": [item.as_dict() for item in self.records]},
                          indent=1, allow_nan=False)
        partial = self.path.with_name(self.path.name + ".part")
        partial.write_text(text + "\n")
        partial.replace(self.path)
