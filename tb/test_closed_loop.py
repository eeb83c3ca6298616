# ----------------------------------------------------------------------------
# test_closed_loop.py   cocotb tests of the closed-loop harness
# ----------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles
from scipy.optimize import brentq

from closed_loop import ROOT, ClosedLoop
from measure import lock
from model import analysis
from model.accumulator import gain_word
from model.params import CornerParams
from model.plant import Plant
from registers import read, write

NINT, K, M, COMMIT = 0x0, 0x1, 0x2, 0x3
BAND, ICP, G, BBTRIM = 0x4, 0x5, 0x6, 0x7
WINDOW, HOLD, MODE, STATUS = 0x8, 0x9, 0xA, 0xB

CORNER = ROOT / "tests" / "cases" / "corner_synthetic.json"
RATIO = (25, 3, 5)
STEP = 15e-12
SETTLE_CYCLES = 400
JUDGED = 32
PHASE_BAND = 1e-12
PATTERN_LIMIT = 2e-12     # a wrong code index leaves tens of ps


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

async def commit(dut, n_int, k, m):
    for addr, value in ((NINT, n_int), (K, k), (M, m), (COMMIT, 1)):
        await write(dut, addr, value)
    for _ in range(200):
        status = await read(dut, COMMIT)
        if not status & 2:
            assert not status & 1, "ratio %d + %d/%d refused" % (n_int, k, m)
            return
    raise AssertionError("commit still busy")


async def start(dut, plant):
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    harness = ClosedLoop(dut, plant)
    cocotb.start_soon(harness.run())
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    return harness


def presets(params):
    """Band, vctrl, pump code and G for the target, as the loop bench picks them."""
    n_int, k, m = RATIO
    ratio = n_int + k / m
    target = ratio * params.f_ref
    band = min(range(64), key=lambda b: abs(params.frequency(b, params.vmid) - target))
    vctrl = brentq(lambda v: params.frequency(band, v) - target, params.vwin_low, params.vwin_high)
    difference = round(512 * (params.frequency(band, params.vmh) - params.frequency(band, params.vml))
                       / (ratio * params.f_ref))
    return band, vctrl, analysis.pump_code(difference), gain_word(params, target)


async def settle_after_step(dut, lead):
    params = CornerParams.load(CORNER)
    band, vctrl, icp, g_word = presets(params)
    plant = Plant(params, band=32, vctrl=vctrl, first_ref=1e-9)
    plant.forced = vctrl
    harness = await start(dut, plant)

    await commit(dut, *RATIO)
    for addr, value in ((BAND, band), (ICP, icp), (G, g_word), (BBTRIM, 32), (WINDOW, JUDGED),
                        (HOLD, 0), (MODE, 1)):
        await write(dut, addr, value)
    await ClockCycles(dut.ref_clk, 20)
    assert plant.band == band and plant.icp == icp and plant.hold == 0

    # step: release vctrl and place the reference against the next fb edge
    moved = {}

    def release(plant):
        moved["ref"] = plant.align_reference(lead)
        plant.forced = None
        plant.zero = plant.vctrl

    await harness.after("div_fall", release).wait()
    await harness.until(moved["ref"] + SETTLE_CYCLES * params.t_ref)
    harness.stop()

    record = plant.record()
    after = record.ref >= moved["ref"] - params.t_ref / 4
    error, counts = record.error[after], record.n[after]
    dut._log.info("phase error at the step %.2f ps, last %d cycles within %.3f ps, mean %.3f ps",
                  error[0] * 1e12, JUDGED, np.max(np.abs(error[-JUDGED:])) * 1e12,
                  np.mean(error[-JUDGED:]) * 1e12)

    assert abs(error[0] + lead) < 0.05e-12, "step of %.3f ps, %.1f ps asked" % (-error[0] * 1e12, lead * 1e12)
    assert len(error) >= SETTLE_CYCLES - 1
    assert np.max(np.abs(error[-JUDGED:])) <= PHASE_BAND
    assert lock.count_misses(counts[-JUDGED:], *RATIO) == 0
    pattern = analysis.fold_pattern(error[-5 * JUDGED:], RATIO[2])
    assert np.ptp(pattern) < PATTERN_LIMIT, "sawtooth of %.2f ps" % (np.ptp(pattern) * 1e12)
    assert dut.locked.value == 1 and dut.lol.value == 0


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def settles_from_fb_leading(dut):
    await settle_after_step(dut, STEP)


@cocotb.test()
async def settles_from_fb_lagging(dut):
    await settle_after_step(dut, -STEP)


@cocotb.test()
async def hold_band_and_window_reach_the_plant(dut):
    params = CornerParams.load(CORNER)
    plant = Plant(params, band=0, vctrl=0.2, first_ref=1e-9)
    harness = await start(dut, plant)

    # reset holds vmid and runs band 32 at N = 20
    await ClockCycles(dut.ref_clk, 8)
    assert plant.hold == 2 and plant.vctrl == params.vmid
    assert plant.band == 32 and 3 * plant.p + plant.s == 20
    fb = plant.record().fb_all
    np.testing.assert_allclose(np.diff(fb[-4:]), 20 / params.frequency(32, params.vmid), rtol=1e-12)

    for word in (1, 3):
        await write(dut, HOLD, word)
        await ClockCycles(dut.ref_clk, 2)
        assert plant.vctrl == params.hold_levels[word]
    await write(dut, BAND, 21)
    await ClockCycles(dut.ref_clk, 2)
    assert plant.band == 21

    # window comparators, read back through STATUS
    for level, bits in ((0.10, 0b01), (0.60, 0b10), (params.vmid, 0b00)):
        plant.forced = level
        await ClockCycles(dut.ref_clk, 4)
        assert ((await read(dut, STATUS)) >> 7) & 0b11 == bits, "vctrl %.2f V" % level
    harness.stop()
