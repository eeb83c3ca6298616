# ----------------------------------------------------------------------------
# test_ctrl_loop.py   doura_ctrl cold starts around the model plant
# ----------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

from closed_loop import ROOT, ClosedLoop
from measure import lock
from model import analysis
from model.accumulator import gain_word
from model.params import CornerParams
from model.plant import Plant
from registers import read, write

NINT, K, M, COMMIT = 0x0, 0x1, 0x2, 0x3
G, MODE, KVCO = 0x6, 0xA, 0xD
START = 0x2

BIAS, SEARCH, KVCO_COUNT, SETTLE = 1, 2, 3, 4
CENTRE, CALIBRATE, LOCKED = 5, 6, 7
ORDER = [BIAS, SEARCH, KVCO_COUNT, SETTLE, CENTRE, CALIBRATE, LOCKED]

CORNER = ROOT / "tests" / "cases" / "corner_synthetic.json"
CYCLE_LIMIT = 8000
HALF_CODE = 128           # G LSBs


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

async def cold_start(dut, params, ratio, g_word):
    """Reset, commit the ratio, write G0 and start. Returns the harness."""
    plant = Plant(params, band=32, vctrl=params.vmid, first_ref=1e-9)
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    harness = ClosedLoop(dut, plant)
    cocotb.start_soon(harness.run())
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)

    for addr, value in zip((NINT, K, M, COMMIT), (*ratio, 1)):
        await write(dut, addr, value)
    for _ in range(200):
        status = await read(dut, COMMIT)
        if not status & 2:
            assert not status & 1, "ratio %s refused" % (ratio,)
            break
    else:
        raise AssertionError("commit still busy")
    await write(dut, G, g_word)
    await write(dut, MODE, START)
    return harness, plant


async def run_to_lock(dut, watch=None):
    """Follow the sequencer to its locked state, return the states and their first cycles."""
    visits = []
    for cycle in range(CYCLE_LIMIT):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        now = dut.state.value.to_unsigned()
        if not visits or visits[-1][0] != now:
            visits.append((now, cycle))
        if watch is not None:
            watch(dut)
        if now == LOCKED:
            return visits
        assert now in ORDER, "state %d, visits %s" % (now, visits)
    raise AssertionError("no lock in %d cycles, visits %s" % (CYCLE_LIMIT, visits))


def nearest_band(params, target):
    return min(range(64), key=lambda band: abs(params.frequency(band, params.vmid) - target))


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def cold_start_at_25_6(dut):
    params = CornerParams.load(CORNER)
    ratio = (25, 3, 5)
    target = 25.6 * params.f_ref
    g_target = gain_word(params, target)

    # G0 ten codes below the target, so the LMS has to work
    harness, plant = await cold_start(dut, params, ratio, g_target - 10 * 256)
    visits = await run_to_lock(dut)
    dut._log.info("states and first cycles: %s", visits)
    assert [state for state, _ in visits] == ORDER

    band = dut.band.value.to_unsigned()
    difference = await read(dut, KVCO)
    assert band == nearest_band(params, target)
    assert difference in analysis.count_differences(params, band, 25.6)
    assert dut.icp.value.to_unsigned() == analysis.pump_code(difference)

    await ClockCycles(dut.ref_clk, 300)
    harness.stop()
    g_word = dut.div_g.value.to_unsigned()
    record = plant.record()
    error = record.error[-64:]
    trim = dut.bbtrim.value.to_unsigned()
    dut._log.info("band %d, D %d, icp %d, G %.3f codes (target %.3f), trim %d, error %.2f to %.2f ps",
                  band, difference, dut.icp.value.to_unsigned(), g_word / 256, g_target / 256,
                  trim, error.min() * 1e12, error.max() * 1e12)

    assert abs(g_word - g_target) < HALF_CODE
    assert abs(params.sampler_trim[trim] - np.mean(error)) < 3 * 0.28e-12
    assert np.max(np.abs(error)) < 2e-12
    assert lock.count_misses(record.n[-64:], *ratio) == 0
    assert dut.locked.value == 1 and dut.lol.value == 0
    assert dut.cal_fail.value == 0 and dut.search_fail.value == 0
    assert dut.slow_hold.value == 0 and dut.hold.value.to_unsigned() == 0


@cocotb.test()
async def near_integer_cold_start_at_20_001(dut):
    # twice the DTC step puts the target G near 47 codes, far from G0 = 76
    params = CornerParams.load(CORNER)
    params.dtc_delay = [2 * delay for delay in params.dtc_delay]
    ratio = (20, 1, 1000)
    target = 20.001 * params.f_ref
    g_target = gain_word(params, target)
    counts = set()

    def watch(dut):
        if dut.pattern_active.value == 1:
            counts.add(3 * dut.p.value.to_unsigned() + dut.s.value.to_unsigned())

    harness, plant = await cold_start(dut, params, ratio, 76 * 256)
    visits = await run_to_lock(dut, watch)
    dut._log.info("states and first cycles: %s", visits)
    assert [state for state, _ in visits] == ORDER
    assert counts == {19, 21}
    g_word = dut.div_g.value.to_unsigned()
    assert abs(g_word - g_target) < HALF_CODE, "G %.3f, target %.3f" % (g_word / 256, g_target / 256)

    # a whole turn of the residue with G frozen
    locked_at = len(plant.record().ref)
    await ClockCycles(dut.ref_clk, 1100)
    harness.stop()
    assert dut.div_g.value.to_unsigned() == g_word
    record = plant.record()
    error = record.error[locked_at + 50:]
    dut._log.info("G %.3f codes (target %.3f), error %.2f to %.2f ps over %d cycles",
                  g_word / 256, g_target / 256, error.min() * 1e12, error.max() * 1e12, error.size)
    assert error.size >= 1000
    assert np.max(np.abs(error)) < 4e-12
    assert lock.count_misses(record.n[locked_at:], *ratio) == 0
    assert dut.locked.value == 1 and dut.cal_fail.value == 0 and dut.search_fail.value == 0
