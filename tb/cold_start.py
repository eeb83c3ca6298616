# ----------------------------------------------------------------------------
# cold_start.py   doura_ctrl cold start around the model plant
# ----------------------------------------------------------------------------

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, Event, ReadOnly, RisingEdge

import logic_support as bench
from closed_loop import ClosedLoop
from model.params import CornerParams
from model.plant import Noise, Plant

RESET_CYCLES   = 4          # ref_clk cycles with rst_n low, plant running
LOCK_LIMIT     = 12000      # ref_clk cycles after the release of rst_n
RUN_ON         = 300        # cycles run on once LOCKED or a failure state is reached
SPUR_SETTLE    = 600        # noiseless cycles before the spur record
SPUR_CYCLES    = 2000       # cycles in the spur record, a multiple of every M run
PHASE_SAMPLES  = 8          # output phase samples a reference period
CONFIG_ENV     = "COLD_START_CONFIG"

# logic signals followed every ref_clk cycle, -1 where unknown
FOLLOWED = ("state", "locked", "lol", "cal_fail", "search_fail", "band", "icp", "bbtrim",
            "hold", "div_g", "pattern_active")
ENDS = (bench.LOCKED, bench.SEARCH_FAIL, bench.CAL_FAIL)


# ----------------------------------------------------------------------------
# Trace of the logic
# ----------------------------------------------------------------------------

class Trace:
    """Logic state at every ref_clk rising edge from the release of rst_n.

    time is plant time, the same clock as the plant's record.
    """

    def __init__(self):
        self.release = None
        self.time = []
        self.values = {name: [] for name in FOLLOWED}

    def __len__(self):
        return len(self.time)

    def last(self, name):
        return self.values[name][-1] if self.time else None

    def arrays(self):
        found = {name: np.array(values, dtype=np.int64) for name, values in self.values.items()}
        found["time"] = np.array(self.time, dtype=float)
        return found


def sample(handle):
    value = handle.value
    return bench.number(value) if value.is_resolvable else -1


async def follow(dut, harness, trace, limit, stop, done):
    """Add a trace row every ref_clk cycle until stop(trace) holds or limit rows are taken."""
    handles = {name: getattr(dut, name) for name in FOLLOWED}
    while len(trace) < limit:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        trace.time.append((get_sim_time("ps") - harness.origin_ps) * 1e-12)
        for name, handle in handles.items():
            trace.values[name].append(sample(handle))
        if stop is not None and stop(trace):
            break
    done.set()


def stop_after_end(run_on=RUN_ON):
    """Stop rule: run_on cycles after the sequencer first reaches LOCKED or a failure state."""
    def rule(trace):
        states = trace.values["state"]
        for index, state in enumerate(states):
            if state in ENDS:
                return len(states) - index > run_on
        return False
    return rule


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------

async def cold_start(dut, plant, written, limit=LOCK_LIMIT, stop=None):
    """Reset with the plant running, release, commit the ratio and write START.

    G keeps its reset value (G0 = 76 codes) and every other register its
    reset value, as in a cold start. The trace starts at the release of
    rst_n and ends when stop(trace) holds or after limit cycles. Returns the
    harness, still running, and the trace.
    """
    bench.idle_inputs(dut)
    harness = ClosedLoop(dut, plant)
    cocotb.start_soon(harness.run())
    await ClockCycles(dut.ref_clk, RESET_CYCLES)

    dut.rst_n.value = 1
    trace = Trace()
    trace.release = (get_sim_time("ps") - harness.origin_ps) * 1e-12
    done = Event()
    cocotb.start_soon(follow(dut, harness, trace, limit, stop, done))

    # writes in the first two cycles after the release are lost
    await ClockCycles(dut.ref_clk, RESET_CYCLES)
    refused = await bench.commit(dut, *written)
    running = await bench.running_ratio(dut)
    if refused or running != bench.reduced(*written):
        raise AssertionError("ratio %d + %d/%d written, %d + %d/%d running" % (*written, *running))
    await bench.write(dut, bench.MODE, bench.START)
    await done.wait()
    return harness, trace


# ----------------------------------------------------------------------------
# Cases asked for by the model bench
# ----------------------------------------------------------------------------

def read_config():
    """The bench's run settings, or None when the module is imported for its routine."""
    path = os.environ.get(CONFIG_ENV)
    if not path:
        return None
    return json.loads(Path(path).read_text())


async def model_case(dut, config, case):
    """One cold start, and for a spur case a noiseless record once LOCKED is reached.

    The record holds the trace, the plant's reference-edge record and its
    output phase samples. Nothing is judged here.
    """
    params = CornerParams.load(config["params"])
    noise = Noise(**case["noise"])
    samples = PHASE_SAMPLES if case["spur"] else 0
    plant = Plant(params, band=32, vctrl=params.vmid, first_ref=1e-9, phase_samples=samples,
                  noise=noise, seed=config["seed"])
    harness, trace = await cold_start(dut, plant, case["ratio"], stop=stop_after_end())

    spur = {}
    if case["spur"]:
        # the sign-sign loops keep acting; noise off so their lines stand clear of the floor
        plant.noise = Noise()
        await ClockCycles(dut.ref_clk, SPUR_SETTLE)
        await ReadOnly()
        spur["start"] = plant.time
        spur["g_word"] = sample(dut.div_g)
        await ClockCycles(dut.ref_clk, SPUR_CYCLES)
        await ReadOnly()
        spur["end"] = plant.time
        spur["state"] = sample(dut.state)
    harness.stop()

    record = plant.record()
    folder = Path(config["out"])
    arrays = {f"trace_{name}": values for name, values in trace.arrays().items()}
    arrays.update(ref=record.ref, vctrl=record.vctrl, error=record.error, n=record.n,
                  code=record.code, phase_times=record.phase_times, phase=record.phase)
    np.savez(folder / f"{case['name']}.npz", **arrays)
    summary = {"name": case["name"], "ratio": list(case["ratio"]), "release": trace.release,
               "cycles": len(trace), "limit": LOCK_LIMIT, "seed": config["seed"],
               "noise": case["noise"], "phase_samples": samples, "spur": spur}
    (folder / f"{case['name']}.json").write_text(json.dumps(summary, indent=1) + "\n")


def case_test(config, case):
    async def run(dut):
        await model_case(dut, config, case)
    run.__name__ = run.__qualname__ = "cold_start_" + case["name"]
    return cocotb.test(timeout_time=400, timeout_unit="us")(run)


_config = read_config()
if _config is not None:
    for _case in _config["cases"]:
        globals()["cold_start_" + _case["name"]] = case_test(_config, _case)
