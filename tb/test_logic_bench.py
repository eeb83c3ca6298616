# ----------------------------------------------------------------------------
# test_logic_bench.py   doura_ctrl closed around the model plant
# ----------------------------------------------------------------------------

import math

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

import duty_plant as dp
import logic_support as bench
from closed_loop import ClosedLoop
from logic_results import ResultFile, CaseRecord
from logic_support import (BAND, BIAS, BBTRIM, CAL_FAIL, CAL_FAIL_BIT, CALIBRATE, CENTRE, COLD_ORDER,
                           COUNT, ENTRY, G, G_ONE, G_RESET, ICP, KVCO, LOCKED, LOCKED_BIT,
                           LOL_BIT, MODE, PATTERN_BIT, SEARCH, SEARCH_FAIL, SEARCH_FAIL_BIT,
                           SETTLE, START, STATUS, TARGET, WAIT, WINDOW, WINDOW_RESET, bit, read,
                           status_state, write)

# ----------------------------------------------------------------------------
# Pass rules
# ----------------------------------------------------------------------------

RATIOS = {                          # as written, reduced on commit
    "20.0":   (20, 0, 1),
    "23.5":   (23, 1, 2),
    "25.001": (25, 1, 1000),
    "20.001": (20, 1, 1000),
    "25.6":   (25, 3, 5),
}
WRITTEN_25_6 = {"tt": (25, 3, 5), "ss": (25, 6, 10), "ff": (25, 15, 25)}

REF_PERIOD      = 3.2e-9
LOCK_LIMIT      = 8000      # cycles from START to LOCKED
AFTER_LOCK      = 300       # cycles run on after LOCKED before judging
JUDGED          = 64        # last reference cycles judged
PHASE_BAND      = 2e-12     # |t_fb - t_ref - mean| over the judged cycles
EARLY_SHARE     = (0.25, 0.75)  # share of early decisions over the judged cycles
G_TOLERANCE     = 0.02      # |G - T_vco / t_lsb| / (T_vco / t_lsb)
LOCK_LIMIT_US   = 12        # the specification's cold-start limit
FAR_START       = 37        # codes from the target G to G0 in the far pattern case
PLATEAU_TOP     = 123       # highest gain target with the bandwidth extremes of the reset value

SAMPLER_OFFSET  = 3e-12     # sampler threshold moved at every trim code
DTC_SHORT       = 0.5       # DTC step factor, leaving less than one VCO period of range
FAIL_LIMIT      = 12000     # cycles to a failure state
CENTRE_LIMIT    = 2048      # cycles the sequencer gives centring
REACH_FACTOR    = 0.15      # swing of each band about vmid, shrunk to leave gaps
REFUSED = [
    (25, 5, 5),             # K = M
    (24, 7, 5),             # K > M
    (24, 1, 0),             # M = 0
    (25, 4, 5),             # 25.8
    (19, 1, 2),             # 19.5
    (26, 0, 1),             # 26.0
]
JUMP_FACTOR     = 0.94      # VCO frequency step in lock, past the band's reach
LOL_LIMIT       = 1024      # cycles from the jump to lol
LOL_HELD        = 512       # cycles lol must stay latched after the relock
RESET_AT        = 64        # cycles into calibration when reset is asserted
RESET_CYCLES    = 8
WALK_RATE       = 1e-5      # lock point walk, 10 ps a microsecond
WALK_END        = 30e-12    # walk, past the trim's reach at either end
WALK_LIMIT      = 2000      # cycles from LOCKED to the firing
HOLD_WINDOWS    = 8         # lock windows a final state must hold
BOUNDARY_OFFSET = 60e-3     # vctrl from vmid at the band boundary, either band
BOUNDARY_LIMIT  = 20000     # cycles for three acquisitions
RAIL_ALLOWED    = 2 * WINDOW_RESET + 16     # cycles centred on a rail before a firing
LMS_STOP        = 8         # cycles for the LMS to stop through its synchroniser
BIAS_LENGTH     = 65        # cycles in BIAS before a restart's search, hand-off included

REF_PERIOD_PS   = 3200
DIV_PERIOD_PS   = 81920     # 25.6 reference periods, only for the handshakes
DCC_SLOT        = 32        # reference cycles a decision
DCC_DECISIONS   = 11        # 5 auto-zero, 6 trim
DCC_LATENCY     = 8         # cycles from settling to dcc_az
DCC_DONE_LIMIT  = DCC_DECISIONS * DCC_SLOT + 4 * DCC_LATENCY
DCC_TRACK       = 16        # tracking decisions judged after a search
DUTY_ERROR      = 0.06      # duty error before correction
CMP_OFFSET      = 0.020     # comparator offset of design review R7
NARROW_OS_STEP  = 1.3e-3    # a smaller dcc_os step, so +20 mV is past the trim span
DRIFT           = 1000.0    # duty a second, 0.1 % a microsecond
DRIFT_DECISIONS = 200       # 20.5 us, 2 % of drift
DRIFT_LAG       = 2         # codes the tracking may trail the balance
NOISE           = 2.0e-3    # comparator noise rms, about one trim step at avg
NOISE_DECISIONS = 200
NOISE_WALK      = 2         # codes from the balance
NOISE_RMS       = 1.0       # codes from the balance, rms
NOISE_STEPS     = 0.5       # trim steps a decision, the most that pairs allow
DCC_SEED        = 1

results = ResultFile()


# ----------------------------------------------------------------------------
# Case frame
# ----------------------------------------------------------------------------

def case(name):
    """Run a case body with its record, and write the record whatever happens."""
    def wrap(body):
        async def run(dut):
            record = CaseRecord(name)
            try:
                await body(dut, record)
                record.finished = True
            except Exception as error:
                record.error = "%s: %s" % (type(error).__name__, error)
                raise
            finally:
                results.add(record)
                for item in record.failed():
                    dut._log.error("%s: %s failed, %s against %s", name, item["check"],
                                   item["value"], item["rule"])
            assert not record.failed(), "%d checks failed" % len(record.failed())
        run.__name__ = run.__qualname__ = name.replace(".", "_")
        return cocotb.test(timeout_time=400, timeout_unit="us")(run)
    return wrap


def corner_check(record, corner, own):
    record.check("corner file", own, int(own), f"model/corners/{corner}.json present")


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------

async def cold_start(dut, record, params, written, g0=G_RESET):
    """Reset, commit, START and follow the sequencer to LOCKED."""
    plant = bench.new_plant(params)
    harness = await bench.power_up(dut, plant)
    return await start_and_lock(dut, record, plant, harness, written, g0)


async def start_and_lock(dut, record, plant, harness, written, g0, target=None):
    refused = await bench.commit(dut, *written)
    record.check("ratio accepted", refused == 0, refused, "== 0")
    n_int, k, m = bench.reduced(*written)
    ratio = await bench.running_ratio(dut)
    record.check("ratio reduced", ratio == (n_int, k, m), "%d + %d/%d" % ratio, "%d + %d/%d" % (n_int, k, m))
    await write(dut, G, g0)
    record.figure("G0", g0 / G_ONE)

    monitor = bench.start_monitor(dut)
    await write(dut, MODE, START)
    if target is not None:
        # after START, so that the counts keep their phase to the plant
        await write(dut, TARGET, target)
        record.figure("target", target)
    await monitor.until(lambda watch: watch.state() in (LOCKED, SEARCH_FAIL, CAL_FAIL), LOCK_LIMIT)
    return plant, harness, monitor


async def judge_lock(dut, record, params, plant, harness, monitor, written, target=bench.GAIN_TARGET):
    """Checks of a cold start that has reached LOCKED."""
    n_int, k, m = bench.reduced(*written)
    ratio = bench.ratio_value(n_int, k, m)
    states = [state for state, _ in monitor.visits if state != WAIT]
    started = monitor.first(BIAS)
    lock_cycle = monitor.first(LOCKED)
    if started is None or lock_cycle is None:
        record.check("LOCKED reached", False, "states %s" % states, "LOCKED within %d cycles" % LOCK_LIMIT)
        record.figure("G", (await read(dut, G)) / G_ONE)
        record.figure("band", bench.number(dut.band.value))
        harness.stop()
        return None
    lock_cycles = lock_cycle - started
    limit = round(LOCK_LIMIT_US * 1e-6 / REF_PERIOD)
    record.figure("lock_us", lock_cycles * REF_PERIOD * 1e6)
    record.figure("state_cycles", [b[1] - a[1] for a, b in zip(monitor.visits, monitor.visits[1:])
                                   if a[0] != WAIT])
    if monitor.locked_at is not None:
        record.figure("locked_flag_us", (monitor.locked_at - started) * REF_PERIOD * 1e6)
    record.check("sequence", states == COLD_ORDER, states, COLD_ORDER)
    record.check("lock time", lock_cycles <= limit, "%d cycles" % lock_cycles,
                 "<= %d cycles (%d us)" % (limit, LOCK_LIMIT_US))

    # run on in lock, G and trim tracking
    await ClockCycles(dut.ref_clk, AFTER_LOCK)
    status = await read(dut, STATUS)
    band = dut.band.value.to_unsigned()
    icp = dut.icp.value.to_unsigned()
    difference = await read(dut, KVCO)
    difference -= (difference >> 15) << 16
    count = await read(dut, COUNT)
    g_word = await read(dut, G)
    harness.stop()
    record.figure("band", band)
    record.figure("D", difference)
    record.figure("icp", icp)
    record.figure("G", g_word / G_ONE)

    # status
    record.check("locked", dut.locked.value == 1 and bit(status, LOCKED_BIT), "0x%04x" % status,
                 "locked output and STATUS bit 2 set")
    failed = bit(status, CAL_FAIL_BIT) or bit(status, SEARCH_FAIL_BIT) or bit(status, LOL_BIT)
    record.check("no failure", not failed, "0x%04x" % status, "lol, cal_fail and search_fail clear")
    record.check("state", status_state(status) == LOCKED, status_state(status), "== %d" % LOCKED)

    # band and pump code by their rules
    allowed = bench.bands_allowed(params, ratio)
    record.check("band", band in allowed, band, "in %s" % allowed)
    kvco_band = monitor.kvco_band if monitor.kvco_band is not None else band
    possible = bench.count_differences(params, kvco_band, ratio)
    record.check("D", difference in possible, difference, "in %s" % possible)
    rule = bench.pump_rule(difference, target) if difference > 0 else None
    record.check("pump code", icp == rule, icp, "rule gives %s" % rule)

    # counts and phase over the last cycles
    record.check("window count", count == WINDOW_RESET, count, "== %d" % WINDOW_RESET)
    trace = plant.record()
    errors = bench.count_errors(trace.n[-JUDGED:], n_int, k, m)
    record.check("counts", errors == 0, errors, "0 misses over the last %d cycles" % JUDGED)
    judge_phase(record, trace.error[-JUDGED:], bench.number(dut.bbtrim.value), monitor.early[-JUDGED:])

    # DTC gain
    target = bench.gain_target(params, ratio)
    record.figure("G_target", target)
    if k == 0:
        codes = set(int(code) for code in trace.code[-JUDGED:])
        record.check("code at K = 0", codes == {0}, sorted(codes), "{0}")
        record.check("G held at K = 0", g_word == G_RESET, g_word, "== %d (LMS off)" % G_RESET)
    else:
        error = abs(g_word / G_ONE - target) / target
        record.figure("G_error_pct", error * 100)
        record.check("G", error <= G_TOLERANCE, "%.3f %%" % (error * 100),
                     "<= %.1f %% of %.2f codes" % (G_TOLERANCE * 100, target))

    # near-integer pattern
    if bench.near_integer(k, m):
        wanted = bench.pattern_counts(n_int, k, m)
        record.check("pattern counts", monitor.pattern_counts == wanted,
                     sorted(monitor.pattern_counts), sorted(wanted))
        record.check("pattern ended", not bit(status, PATTERN_BIT), bit(status, PATTERN_BIT), "== 0")
        frozen = monitor.g_at_locked
        record.check("G frozen", g_word == frozen and bench.number(dut.div_g.value) == frozen,
                     (g_word, bench.number(dut.div_g.value)), "register and div_g == %s at LOCKED" % frozen)
    return lock_cycles


def judge_phase(record, error, trim, early):
    """Spread of the phase error about its mean, and the sampler centred on it."""
    mean = float(np.mean(error))
    spread = float(np.max(np.abs(error - mean)))
    share = float(np.mean(early))
    record.figure("error_ps", float(np.max(np.abs(error))) * 1e12)
    record.figure("error_mean_ps", mean * 1e12)
    record.figure("spread_ps", spread * 1e12)
    record.figure("trim", trim)
    record.figure("early_share", share)
    record.check("phase", spread <= PHASE_BAND, "%.2f ps" % (spread * 1e12),
                 "<= %.1f ps about the mean over the last %d cycles" % (PHASE_BAND * 1e12, len(error)))
    record.check("sampler centred", EARLY_SHARE[0] <= share <= EARLY_SHARE[1], "%.2f" % share,
                 "early share %.2f to %.2f over the last %d cycles" % (*EARLY_SHARE, len(early)))


def judge_restart_bias(record, monitor, after):
    """The first restart after cycle after runs one bias phase before its search."""
    entry = monitor.first(BIAS, after)
    search = monitor.first(SEARCH, after)
    length = None if entry is None or search is None else search - entry
    record.figure("bias_cycles", length)
    record.check("bias phase", length == BIAS_LENGTH, length,
                 "BIAS for %d cycles before the search" % BIAS_LENGTH)


def cold_start_test(corner, ratio_name):
    name = f"cold_{corner}_{ratio_name}"

    @case(name)
    async def body(dut, record):
        params, own = bench.load_corner(corner)
        corner_check(record, corner, own)
        written = WRITTEN_25_6[corner] if ratio_name == "25.6" else RATIOS[ratio_name]
        plant, harness, monitor = await cold_start(dut, record, params, written)
        await judge_lock(dut, record, params, plant, harness, monitor, written)
        monitor.running = False

    return body


# ----------------------------------------------------------------------------
# Reset with no unknown output
# ----------------------------------------------------------------------------

@case("reset_no_unknown")
async def reset_no_unknown(dut, record):
    outputs = bench.output_ports()
    record.figure("outputs", len(outputs))
    record.check("port list", set(outputs) == set(bench.RESET_OUTPUTS) | {"reg_rdata"},
                 sorted(outputs), "reset table and reg_rdata")

    # asserted before any clock
    bench.idle_inputs(dut)
    for name in ("early", "dcc_q", "vwin_low", "vwin_high", "ref_clk", "div_clk"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    unknown = bench.unknown_bits(dut, outputs)
    record.check("no X or Z before clocks", not unknown, unknown, "none")
    wrong = bench.wrong_reset_values(dut)
    record.check("reset values before clocks", not wrong, wrong, "none")

    # clocks from the plant, reset held, then released
    params, _ = bench.load_corner("tt")
    plant = bench.new_plant(params)
    harness = ClosedLoop(dut, plant)
    cocotb.start_soon(harness.run())
    unknown = []
    for _ in range(4):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        unknown += bench.unknown_bits(dut, outputs)
    record.check("no X or Z in reset", not unknown, unknown, "none")
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for _ in range(64):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        unknown += bench.unknown_bits(dut, outputs)
    record.check("no X or Z after release", not unknown, sorted(set(unknown)), "none over 64 cycles")
    wrong = bench.wrong_reset_values(dut)
    record.check("reset values after release", not wrong, wrong, "none")

    # every address read back
    unknown = []
    for addr in range(16):
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = addr
        await Timer(1, unit="ps")
        unknown += ["addr %d: %s" % (addr, item) for item in bench.unknown_bits(dut, outputs)]
    dut.reg_addr.value = bench.PARK_ADDRESS
    record.check("no X or Z on any read", not unknown, unknown, "none")
    harness.stop()


# ----------------------------------------------------------------------------
# Cold starts
# ----------------------------------------------------------------------------

for _corner in ("tt", "ss", "ff"):
    for _ratio in RATIOS:
        globals()["cold_%s_%s" % (_corner, _ratio.replace(".", "_"))] = cold_start_test(_corner, _ratio)


# ----------------------------------------------------------------------------
# Gain target at the top of the bandwidth plateau
# ----------------------------------------------------------------------------

@case("cold_tt_23.5_target_123")
async def cold_tt_target_top(dut, record):
    params, own = bench.load_corner("tt")
    corner_check(record, "tt", own)
    written = RATIOS["23.5"]
    plant = bench.new_plant(params)
    harness = await bench.power_up(dut, plant)
    plant, harness, monitor = await start_and_lock(dut, record, plant, harness, written, G_RESET, PLATEAU_TOP)
    await judge_lock(dut, record, params, plant, harness, monitor, written, PLATEAU_TOP)
    monitor.running = False

    # At M = 2 the code is 0 or G / 2, and code 4 is the setting that once left
    # G 2.3 % low; the reset target takes code 3 here.
    icp = record.figures.get("icp")
    record.check("premise", icp == 4, icp, "pump code 4 at the target %d" % PLATEAU_TOP)


# ----------------------------------------------------------------------------
# Pattern calibration from far above the target
# ----------------------------------------------------------------------------

@case("pattern_ss_25.001_far")
async def pattern_ss_far(dut, record):
    params, own = bench.load_corner("ss")
    corner_check(record, "ss", own)
    written = RATIOS["25.001"]
    target = bench.gain_target(params, bench.ratio_value(*written))
    g0 = round((target + FAR_START) * G_ONE)
    plant, harness, monitor = await cold_start(dut, record, params, written, g0)
    await judge_lock(dut, record, params, plant, harness, monitor, written)
    monitor.running = False


# ----------------------------------------------------------------------------
# Sampler offset taken up by centring
# ----------------------------------------------------------------------------

def sampler_offset_test(name, offset):
    @case(name)
    async def body(dut, record):
        params, own = bench.load_corner("tt")
        corner_check(record, "tt", own)
        shifted = bench.sampler_shifted(params, offset)
        written = RATIOS["25.6"]
        plant, harness, monitor = await cold_start(dut, record, shifted, written)
        await judge_lock(dut, record, shifted, plant, harness, monitor, written)
        monitor.running = False
        if "error_mean_ps" not in record.figures:
            record.check("phase judged", False, "no phase figures", "a lock whose phase error was judged")
            return

        # The loop's own static offset sets where centring lands without the
        # shift, so the direction is judged against the code whose unshifted
        # threshold lies nearest the run's mean phase error.
        mean = record.figures["error_mean_ps"] * 1e-12
        unshifted = min(range(len(params.sampler_trim)), key=lambda code: abs(params.sampler_trim[code] - mean))
        record.figure("unshifted_code", unshifted)
        trim = bench.number(dut.bbtrim.value)
        record.check("trim moved", (trim - unshifted) * offset < 0, trim,
                     "below %d for a later threshold, above for an earlier" % unshifted)

    return body


sampler_offset_high = sampler_offset_test("sampler_offset_high", SAMPLER_OFFSET)
sampler_offset_low = sampler_offset_test("sampler_offset_low", -SAMPLER_OFFSET)


# ----------------------------------------------------------------------------
# Calibration that cannot succeed
# ----------------------------------------------------------------------------

@case("cal_fail_dtc_short")
async def cal_fail_dtc_short(dut, record):
    params, own = bench.load_corner("tt")
    corner_check(record, "tt", own)
    short = bench.dtc_scaled(params, DTC_SHORT)
    written = RATIOS["25.6"]
    target = bench.gain_target(short, bench.ratio_value(*written))
    record.figure("G_target", target)
    record.check("premise", target > 128, "%.1f codes" % target, "> 128, past the G range")

    plant = bench.new_plant(short)
    harness = await bench.power_up(dut, plant)
    plant, harness, monitor = await start_and_lock(dut, record, plant, harness, written, G_RESET)
    await monitor.until(lambda watch: watch.state() in (CAL_FAIL, SEARCH_FAIL), FAIL_LIMIT)
    await judge_cal_fail(dut, record, monitor, CALIBRATE)
    g_word = await read(dut, G)
    record.figure("G", g_word / G_ONE)
    record.check("G railed", g_word == 0x7FFF, g_word, "== 0x7FFF")
    harness.stop()


@case("cal_fail_sampler_stuck")
async def cal_fail_sampler_stuck(dut, record):
    params, own = bench.load_corner("tt")
    corner_check(record, "tt", own)
    written = RATIOS["25.6"]
    plant = bench.new_plant(params)
    plant.stuck_early = 1
    harness = await bench.power_up(dut, plant)
    band, icp, g_word = bench.presets(params, bench.ratio_value(*written))
    await preset_entry(dut, record, written, band, icp, g_word)

    monitor = bench.start_monitor(dut)
    await write(dut, MODE, ENTRY)
    await monitor.until(lambda watch: watch.state() in (CAL_FAIL, SEARCH_FAIL), FAIL_LIMIT)
    await judge_cal_fail(dut, record, monitor, CENTRE)
    centre = monitor.first(CENTRE)
    failed = monitor.first(CAL_FAIL)
    if centre is not None and failed is not None:
        record.figure("centre_cycles", failed - centre)
        record.check("centring time-out", CENTRE_LIMIT <= failed - centre <= CENTRE_LIMIT + 16,
                     failed - centre, "%d to %d cycles" % (CENTRE_LIMIT, CENTRE_LIMIT + 16))
    trim = await read(dut, BBTRIM)
    record.check("trim railed low", trim == 0, trim, "== 0")
    harness.stop()


async def preset_entry(dut, record, written, band, icp, g_word):
    refused = await bench.commit(dut, *written)
    record.check("ratio accepted", refused == 0, refused, "== 0")
    for addr, value in ((BAND, band), (ICP, icp), (G, g_word), (BBTRIM, 32)):
        await write(dut, addr, value)


async def judge_cal_fail(dut, record, monitor, from_state):
    states = monitor.states()
    record.figure("states", states)
    fail_cycle = monitor.first(CAL_FAIL)
    record.check("CAL_FAIL reached", fail_cycle is not None, states, "CAL_FAIL within %d cycles" % FAIL_LIMIT)
    record.check("failed in its state", states[-2:] == [from_state, CAL_FAIL], states[-2:],
                 [from_state, CAL_FAIL])
    if fail_cycle is not None:
        record.figure("fail_us", fail_cycle * REF_PERIOD * 1e6)
    await ClockCycles(dut.ref_clk, 16)
    status = await read(dut, STATUS)
    record.figure("status", status)
    record.check("cal_fail output", dut.cal_fail.value == 1, int(dut.cal_fail.value), "== 1")
    record.check("cal_fail in STATUS", bit(status, CAL_FAIL_BIT) == 1, "0x%04x" % status, "bit 4 set")
    record.check("state in STATUS", status_state(status) == CAL_FAIL, status_state(status), "== %d" % CAL_FAIL)
    record.check("no search_fail", bit(status, SEARCH_FAIL_BIT) == 0, "0x%04x" % status, "bit 5 clear")


# ----------------------------------------------------------------------------
# Target past the band's reach
# ----------------------------------------------------------------------------

def unreachable_ratio(params):
    """A ratio midway between two bands near 8 GHz that neither reaches.

    The gap is the first whose middle lies at or below 7.95 GHz, so that the
    ratio stays inside 20.0 to 25.6 and is not refused.
    """
    for band in range(64):
        high = params.frequency(band, params.vmid)
        low = params.frequency(band + 1, params.vmid)
        middle = (high * low) ** 0.5
        if middle <= 7.95e9:
            break
    thousandths = round(1000 * middle / params.f_ref)
    n_int, k = divmod(thousandths, 1000)
    return band, (n_int, k, 1000)


@case("band_reach_search_fail")
async def band_reach_search_fail(dut, record):
    params, own = bench.load_corner("tt")
    corner_check(record, "tt", own)
    narrow = bench.reach_scaled(params, REACH_FACTOR)
    band, written = unreachable_ratio(narrow)
    target = bench.ratio_value(*written) * narrow.f_ref
    reach = [(narrow.frequency(b, narrow.vwin_low), narrow.frequency(b, narrow.vwin_high))
             for b in range(max(band - 3, 0), min(band + 4, 64))]
    record.figure("ratio", bench.ratio_value(*written))
    record.check("premise", all(not low <= target <= high for low, high in reach),
                 "%.4f GHz" % (target / 1e9), "outside every band's window range near band %d" % band)

    plant, harness, monitor = await cold_start(dut, record, narrow, written)
    await monitor.until(lambda watch: watch.state() == SEARCH_FAIL, FAIL_LIMIT)
    states = monitor.states()
    record.figure("states", states)
    record.figure("settle_bands", monitor.settle_bands)
    steps = sum(1 for a, b in zip(monitor.settle_bands, monitor.settle_bands[1:]) if abs(a - b) == 1)
    record.figure("band_steps", steps)
    record.check("band stepped in settling", steps >= 1, steps, ">= 1")
    record.check("two searches", states.count(SEARCH) == 2, states.count(SEARCH), "== 2")
    record.check("never locked", LOCKED not in states and monitor.locked_at is None, states,
                 "no LOCKED, no locked flag")
    await ClockCycles(dut.ref_clk, 16)
    status = await read(dut, STATUS)
    record.check("search_fail output", dut.search_fail.value == 1, int(dut.search_fail.value), "== 1")
    record.check("search_fail in STATUS", bit(status, SEARCH_FAIL_BIT) == 1, "0x%04x" % status, "bit 5 set")
    record.check("state in STATUS", status_state(status) == SEARCH_FAIL, status_state(status),
                 "== %d" % SEARCH_FAIL)
    record.check("held at vmid", dut.hold.value.to_unsigned() == 2 and dut.slow_hold.value == 1,
                 (dut.hold.value.to_unsigned(), int(dut.slow_hold.value)), "hold 2, slow_hold 1")
    harness.stop()


# ----------------------------------------------------------------------------
# Refused writes in lock
# ----------------------------------------------------------------------------

async def entry_lock(dut, record, params, written):
    plant = bench.new_plant(params)
    harness = await bench.power_up(dut, plant)
    band, icp, g_word = bench.presets(params, bench.ratio_value(*written))
    await preset_entry(dut, record, written, band, icp, g_word)
    monitor = bench.start_monitor(dut)
    await write(dut, MODE, ENTRY)
    await monitor.until(lambda watch: watch.state() == LOCKED, LOCK_LIMIT)
    record.check("entry locks", monitor.state() == LOCKED, monitor.states(),
                 "LOCKED within %d cycles" % LOCK_LIMIT)
    await ClockCycles(dut.ref_clk, AFTER_LOCK)
    return plant, harness, monitor


@case("refused_writes")
async def refused_writes(dut, record):
    params, own = bench.load_corner("tt")
    corner_check(record, "tt", own)
    written = RATIOS["25.6"]
    plant, harness, monitor = await entry_lock(dut, record, params, written)
    first = len(plant.record().ref)

    for n_int, k, m in REFUSED:
        label = "%d + %d/%d" % (n_int, k, m)
        error = await bench.commit(dut, n_int, k, m)
        record.check("refused " + label, error == 1, error, "error bit 1")
        ratio = await bench.running_ratio(dut)
        record.check("kept after " + label, ratio == (25, 3, 5), "%d + %d/%d" % ratio, "25 + 3/5")

    await ClockCycles(dut.ref_clk, AFTER_LOCK)
    status = await read(dut, STATUS)
    count = await read(dut, COUNT)
    trace = plant.record()
    counts = trace.n[first:]
    errors = bench.count_errors(counts, 25, 3, 5)
    record.figure("cycles_judged", len(counts))
    record.check("counts kept", errors == 0, errors, "0 misses over %d cycles" % len(counts))
    record.check("window count", count == WINDOW_RESET, count, "== %d" % WINDOW_RESET)
    record.check("still locked", bit(status, LOCKED_BIT) and not bit(status, LOL_BIT),
                 "0x%04x" % status, "locked set, lol clear")
    record.check("still in LOCKED", monitor.states()[-1] == LOCKED, monitor.states(), "ends in LOCKED")

    # a good write in another form clears the error and reduces
    error = await bench.commit(dut, 25, 6, 10)
    ratio = await bench.running_ratio(dut)
    record.check("accepted 25 + 6/10", error == 0 and ratio == (25, 3, 5), (error, ratio), "error 0, 25 + 3/5")
    harness.stop()


# ----------------------------------------------------------------------------
# Loss of lock and recovery
# ----------------------------------------------------------------------------

@case("lol_recovery")
async def lol_recovery(dut, record):
    params, own = bench.load_corner("tt")
    corner_check(record, "tt", own)
    written = RATIOS["25.6"]
    plant, harness, monitor = await entry_lock(dut, record, params, written)
    band_before = dut.band.value.to_unsigned()
    record.check("lol clear before", dut.lol.value == 0, int(dut.lol.value), "== 0")

    # the ring drops past its band's reach
    jumped = bench.vco_scaled(params, JUMP_FACTOR)

    def jump(plant):
        plant.params = jumped
        plant._curve_band = None

    await harness.after("div_fall", jump).wait()
    jump_cycle = monitor.cycle
    await monitor.until(lambda watch: watch.dut.lol.value == 1, LOL_LIMIT)
    lol_cycle = monitor.cycle if dut.lol.value == 1 else None
    record.check("lol raised", lol_cycle is not None, monitor.states(), "within %d cycles" % LOL_LIMIT)
    if lol_cycle is None:
        harness.stop()
        return
    record.figure("lol_after_us", (lol_cycle - jump_cycle) * REF_PERIOD * 1e6)

    # relock by a new search, lol still latched
    def relocked(watch):
        return watch.state() == LOCKED and watch.first(SEARCH, lol_cycle) is not None

    await monitor.until(relocked, LOCK_LIMIT)
    relock = monitor.first(LOCKED, lol_cycle)
    record.check("relocked", relock is not None, monitor.states(), "LOCKED within %d cycles" % LOCK_LIMIT)
    if relock is not None:
        record.figure("relock_us", (relock - lol_cycle) * REF_PERIOD * 1e6)
    judge_restart_bias(record, monitor, lol_cycle)
    await ClockCycles(dut.ref_clk, LOL_HELD)
    record.check("lol latched", dut.lol.value == 1 and dut.locked.value == 1,
                 (int(dut.lol.value), int(dut.locked.value)), "lol and locked both 1")
    band_after = dut.band.value.to_unsigned()
    record.figure("bands", (band_before, band_after))
    allowed = bench.bands_allowed(jumped, bench.ratio_value(*written))
    record.check("new band", band_after in allowed, band_after, "in %s" % allowed)

    # a STATUS read shows lol once and clears it
    first = await read(dut, STATUS)
    await ClockCycles(dut.ref_clk, 2)
    after = int(dut.lol.value)
    second = await read(dut, STATUS)
    record.check("lol in STATUS", bit(first, LOL_BIT) == 1, "0x%04x" % first, "bit 3 set")
    record.check("lol cleared by the read", after == 0 and bit(second, LOL_BIT) == 0,
                 (after, "0x%04x" % second), "output 0, bit 3 clear")
    record.check("locked after", bit(second, LOCKED_BIT) == 1, "0x%04x" % second, "bit 2 set")

    g_word = await read(dut, G)
    target = bench.gain_target(jumped, bench.ratio_value(*written))
    error = abs(g_word / G_ONE - target) / target
    record.figure("G_error_pct", error * 100)
    record.check("G", error <= G_TOLERANCE, "%.3f %%" % (error * 100),
                 "<= %.1f %% of %.2f codes" % (G_TOLERANCE * 100, target))
    judge_phase(record, plant.record().error[-JUDGED:], bench.number(dut.bbtrim.value),
                monitor.early[-JUDGED:])
    harness.stop()


# ----------------------------------------------------------------------------
# Reset in calibration
# ----------------------------------------------------------------------------

async def reset_checked(dut, record):
    """Holds rst_n low for RESET_CYCLES and checks every output on each cycle."""
    outputs = bench.output_ports()
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    unknown = []
    wrong = []
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        unknown += bench.unknown_bits(dut, outputs)
        wrong += bench.wrong_reset_values(dut)
    record.check("no X or Z in reset", not unknown, sorted(set(unknown)), "none")
    record.check("reset values", not wrong, sorted(set(wrong)), "none")


@case("reset_mid_calibration")
async def reset_mid_calibration(dut, record):
    params, own = bench.load_corner("tt")
    corner_check(record, "tt", own)
    written = RATIOS["23.5"]
    plant = bench.new_plant(params)
    harness = await bench.power_up(dut, plant)
    refused = await bench.commit(dut, *written)
    record.check("ratio accepted", refused == 0, refused, "== 0")
    monitor = bench.start_monitor(dut)
    await write(dut, MODE, START)
    await monitor.until(lambda watch: watch.state() in (CALIBRATE, LOCKED, CAL_FAIL, SEARCH_FAIL),
                        LOCK_LIMIT)
    record.check("calibration reached", monitor.state() == CALIBRATE, monitor.states(), "CALIBRATE")
    await ClockCycles(dut.ref_clk, RESET_AT)
    record.check("still calibrating", monitor.state() == CALIBRATE, monitor.state(), "== %d" % CALIBRATE)

    # asserted
    await reset_checked(dut, record)

    # released, then a clean start
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 8)
    g_word = await read(dut, G)
    status = await read(dut, STATUS)
    record.check("waiting after reset", status_state(status) == WAIT and status == 0, "0x%04x" % status,
                 "0x0000")
    record.check("G at reset", g_word == G_RESET, g_word, "== %d" % G_RESET)
    monitor.running = False

    plant, harness, monitor = await start_and_lock(dut, record, plant, harness, written, G_RESET)
    await judge_lock(dut, record, params, plant, harness, monitor, written)
    monitor.running = False


# ----------------------------------------------------------------------------
# Lock point past the centring trim's reach
# ----------------------------------------------------------------------------

def trim_reach(params):
    """Lock points that the trim's end codes can still centre on."""
    return params.sampler_trim[0], params.sampler_trim[63]


async def walk_lock_point(dut, plant, monitor, direction, repeat):
    """Walk the lock point at WALK_RATE from each LOCKED entry, up to WALK_END.

    A restart brings it back at its bias phase, as a restart re-holds vfix at
    ss. With repeat False the lock point walks off once and stays home after
    the restart.
    """
    step = direction * WALK_RATE * REF_PERIOD
    walked = False
    while monitor.running:
        await RisingEdge(dut.ref_clk)
        now = monitor.state()
        if now == BIAS and plant.lock_shift:
            plant.shift_lock_point(0.0)
            walked = True
        elif now == LOCKED and (repeat or not walked) and abs(plant.lock_shift) < WALK_END:
            plant.shift_lock_point(plant.lock_shift + step)


async def hold_checked(dut, monitor, cycles):
    """Run on and return the states seen and the set of div_g words."""
    states, words = set(), set()
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        states.add(monitor.state())
        words.add(bench.number(dut.div_g.value))
    return states, words


async def judge_gave_up(dut, record, monitor, rail):
    """Checks of the final state after a second firing with no write between."""
    await ClockCycles(dut.ref_clk, LMS_STOP)
    states, words = await hold_checked(dut, monitor, HOLD_WINDOWS * WINDOW_RESET)
    record.check("stays given up", states == {CAL_FAIL}, sorted(states),
                 "CAL_FAIL over %d windows" % HOLD_WINDOWS)
    record.check("G frozen", len(words) == 1, len(words), "one div_g word over %d windows" % HOLD_WINDOWS)
    pins = (int(dut.cal_fail.value), int(dut.search_fail.value), int(dut.lol.value), int(dut.locked.value))
    record.check("pins", pins == (1, 1, 1, 0), pins, "cal_fail, search_fail, lol 1, locked 0")
    closed = (dut.hold.value.to_unsigned(), int(dut.slow_hold.value))
    record.check("loop closed", closed == (0, 0), closed, "hold 0, slow_hold 0")
    if rail is not None:
        trim = bench.number(dut.bbtrim.value)
        record.check("trim on its rail", trim == rail, trim, "== %d" % rail)
    count = await read(dut, COUNT)
    record.check("window count", count == WINDOW_RESET, count, "== %d" % WINDOW_RESET)
    status = await read(dut, STATUS)
    record.figure("status", "0x%04x" % status)
    wanted = (1 << LOL_BIT) | (1 << CAL_FAIL_BIT) | (1 << SEARCH_FAIL_BIT) | (CAL_FAIL << 9)
    record.check("STATUS", status & 0x3E3C == wanted, "0x%04x" % status,
                 "lol, cal_fail, search_fail set, locked and centred clear, state %d" % CAL_FAIL)


@case("trim_walk_relock")
async def trim_walk_relock(dut, record):
    params, own = bench.load_corner("tt")
    corner_check(record, "tt", own)
    written = RATIOS["25.6"]
    low, high = trim_reach(params)
    record.figure("reach_ps", (low * 1e12, high * 1e12))
    record.check("premise", -WALK_END < low, "%.1f ps" % (-WALK_END * 1e12),
                 "walk past the trim's low end %.1f ps" % (low * 1e12))

    plant, harness, monitor = await cold_start(dut, record, params, written)
    record.check("LOCKED reached", monitor.state() == LOCKED, monitor.states(), "LOCKED")
    if monitor.state() != LOCKED:
        harness.stop()
        return
    first_lock = monitor.cycle
    cocotb.start_soon(walk_lock_point(dut, plant, monitor, -1, repeat=False))

    # first firing: lol, the bias phase and a new search
    await monitor.until(lambda watch: watch.first(SEARCH, first_lock) is not None, WALK_LIMIT)
    restart = monitor.first(BIAS, first_lock)
    record.check("restarted", restart is not None and len(monitor.fired) == 1,
                 (restart, monitor.fired), "one firing, then BIAS and SEARCH")
    if restart is None:
        harness.stop()
        return
    record.figure("fired_after_lock_us", (monitor.fired[0] - first_lock) * REF_PERIOD * 1e6)
    judge_restart_bias(record, monitor, first_lock)
    record.check("lol at the restart", dut.lol.value == 1 and dut.cal_fail.value == 0,
                 (int(dut.lol.value), int(dut.cal_fail.value)), "lol 1, cal_fail 0")

    # the lock point is home again, so the part relocks and stays locked
    await monitor.until(lambda watch: watch.first(LOCKED, restart) is not None, LOCK_LIMIT)
    relock = monitor.first(LOCKED, restart)
    record.check("relocked", relock is not None, monitor.states(), "LOCKED within %d cycles" % LOCK_LIMIT)
    if relock is None:
        harness.stop()
        return
    record.figure("relock_us", (relock - restart) * REF_PERIOD * 1e6)
    states, _ = await hold_checked(dut, monitor, HOLD_WINDOWS * WINDOW_RESET)
    record.check("stays locked", states == {LOCKED} and len(monitor.fired) == 1, (sorted(states), monitor.fired),
                 "LOCKED over %d windows, no second firing" % HOLD_WINDOWS)
    pins = (int(dut.locked.value), int(dut.lol.value), int(dut.cal_fail.value), int(dut.search_fail.value))
    record.check("pins", pins == (1, 1, 0, 0), pins, "locked 1, lol latched, cal_fail and search_fail 0")
    g_word = await read(dut, G)
    target = bench.gain_target(params, bench.ratio_value(*written))
    error = abs(g_word / G_ONE - target) / target
    record.figure("G_error_pct", error * 100)
    record.check("G", error <= G_TOLERANCE, "%.3f %%" % (error * 100),
                 "<= %.1f %% of %.2f codes" % (G_TOLERANCE * 100, target))
    judge_phase(record, plant.record().error[-JUDGED:], bench.number(dut.bbtrim.value), monitor.early[-JUDGED:])
    monitor.running = False
    harness.stop()


@case("trim_walk_gives_up")
async def trim_walk_gives_up(dut, record):
    params, own = bench.load_corner("tt")
    corner_check(record, "tt", own)
    written = RATIOS["25.6"]
    low, high = trim_reach(params)
    record.figure("reach_ps", (low * 1e12, high * 1e12))
    record.check("premise", WALK_END > high, "%.1f ps" % (WALK_END * 1e12),
                 "walk past the trim's high end %.1f ps" % (high * 1e12))

    plant, harness, monitor = await cold_start(dut, record, params, written)
    record.check("LOCKED reached", monitor.state() == LOCKED, monitor.states(), "LOCKED")
    if monitor.state() != LOCKED:
        harness.stop()
        return
    first_lock = monitor.cycle
    cocotb.start_soon(walk_lock_point(dut, plant, monitor, 1, repeat=True))

    # every lock walks off again; no write is made, so the second firing gives up
    await monitor.until(lambda watch: watch.first(CAL_FAIL, first_lock) is not None,
                        2 * WALK_LIMIT + LOCK_LIMIT)
    states = [state for state, cycle in monitor.visits if cycle > first_lock]
    record.figure("states", states)
    record.figure("fired_us", [(cycle - first_lock) * REF_PERIOD * 1e6 for cycle in monitor.fired])
    record.check("two firings", len(monitor.fired) == 2, len(monitor.fired), "== 2")
    record.check("one restart", states.count(SEARCH) == 1 and states[-1:] == [CAL_FAIL], states,
                 "one SEARCH, ending in CAL_FAIL")
    if states[-1:] != [CAL_FAIL]:
        harness.stop()
        return
    await judge_gave_up(dut, record, monitor, 63)
    trace = plant.record()
    errors = bench.count_errors(trace.n[-JUDGED:], *bench.reduced(*written))
    record.check("counts", errors == 0, errors, "0 misses over the last %d cycles" % JUDGED)
    monitor.running = False
    harness.stop()


@case("trim_rail_ss_boundary")
async def trim_rail_ss_boundary(dut, record):
    params, own = bench.load_corner("ss")
    corner_check(record, "ss", own)
    band, written = bench.boundary_ratio(params)
    ratio = bench.ratio_value(*written)
    target = ratio * params.f_ref
    offsets = [bench.vctrl_for(params, b, target) - params.vmid for b in (band, band + 1)]
    record.figure("ratio", ratio)
    record.figure("vctrl_needed_mV", [round(offset * 1e3, 1) for offset in offsets])
    record.check("premise", min(abs(offset) for offset in offsets) >= BOUNDARY_OFFSET,
                 "%.0f mV" % (min(abs(offset) for offset in offsets) * 1e3),
                 ">= %.0f mV from vmid in both bands %d and %d" % (BOUNDARY_OFFSET * 1e3, band, band + 1))

    plant = bench.new_plant(params)
    harness = await bench.power_up(dut, plant)
    refused = await bench.commit(dut, *written)
    record.check("ratio accepted", refused == 0, refused, "== 0")
    monitor = bench.start_monitor(dut)
    settled = []

    async def note_vctrl():
        previous = None
        while monitor.running:
            await RisingEdge(dut.ref_clk)
            now = monitor.state()
            if now == CENTRE and previous != CENTRE:
                settled.append(plant.vctrl)
            previous = now

    cocotb.start_soon(note_vctrl())
    await write(dut, MODE, START)

    # run until a failure state or LOCKED has held for the hold windows
    def ended(watch):
        now = watch.state()
        since = watch.visits[-1][1]
        return (now in (CAL_FAIL, SEARCH_FAIL) or
                (now == LOCKED and watch.cycle - since >= HOLD_WINDOWS * WINDOW_RESET))

    await monitor.until(ended, BOUNDARY_LIMIT)
    record.figure("states", monitor.states())
    record.figure("vctrl_after_settling_mV", [round((v - params.vmid) * 1e3, 1) for v in settled])
    record.figure("fired", len(monitor.fired))
    record.figure("rail_in_lock_cycles", monitor.rail_longest)
    record.figure("trim", bench.number(dut.bbtrim.value))
    record.check("not locked on a rail", monitor.rail_longest <= RAIL_ALLOWED, monitor.rail_longest,
                 "<= %d cycles centred with the trim on a rail" % RAIL_ALLOWED)
    record.check("restarts bounded", len(monitor.fired) <= 2, len(monitor.fired), "<= 2 firings")
    now = monitor.state()
    states = monitor.states()
    if len(monitor.fired) == 2:
        record.figure("outcome", "gave up")
        record.check("ends given up", now == CAL_FAIL, states, "CAL_FAIL after the second firing")
        if now == CAL_FAIL:
            await judge_gave_up(dut, record, monitor, None)
    elif now == CAL_FAIL and states[-2:] == [CENTRE, CAL_FAIL]:
        record.figure("outcome", "centring time-out")
        after, _ = await hold_checked(dut, monitor, HOLD_WINDOWS * WINDOW_RESET)
        pins = (int(dut.cal_fail.value), int(dut.search_fail.value), int(dut.locked.value))
        record.check("stays failed", after == {CAL_FAIL} and pins == (1, 0, 0), (sorted(after), pins),
                     "CAL_FAIL over %d windows, cal_fail 1, search_fail 0, locked 0" % HOLD_WINDOWS)
    else:
        record.figure("outcome", "locked")
        record.check("ends locked", now == LOCKED and dut.locked.value == 1 and dut.cal_fail.value == 0,
                     (states, int(dut.locked.value), int(dut.cal_fail.value)), "LOCKED, locked 1, cal_fail 0")
        g_word = await read(dut, G)
        gain = bench.gain_target(params, ratio)
        error = abs(g_word / G_ONE - gain) / gain
        record.figure("G_error_pct", error * 100)
        record.check("G", error <= G_TOLERANCE, "%.3f %%" % (error * 100),
                     "<= %.1f %% of %.2f codes" % (G_TOLERANCE * 100, gain))
        judge_phase(record, plant.record().error[-JUDGED:], bench.number(dut.bbtrim.value),
                    monitor.early[-JUDGED:])
    monitor.running = False
    harness.stop()


# ----------------------------------------------------------------------------
# Duty-cycle corrector
# ----------------------------------------------------------------------------

def mode_fields(word):
    """(done, dcc_os, trim, DCC_OFF) from a MODE read."""
    return word >> 15, (word >> 10) & 0x1F, (word >> 4) & 0x3F, (word >> 3) & 1


async def dcc_frame(dut, plant):
    """Clocks without the loop model, and an entry with the lock window at 0,
    so the sequencer waits in settling and the DCC runs from its start."""
    bench.idle_inputs(dut)
    for name in ("early", "dcc_q", "vwin_low", "vwin_high"):
        getattr(dut, name).value = 0
    Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start()
    Clock(dut.div_clk, DIV_PERIOD_PS, unit="ps").start(start_high=False)
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    cocotb.start_soon(plant.run())
    refused = await bench.commit(dut, *RATIOS["25.6"])
    if refused:
        raise AssertionError("25.6 refused")
    await write(dut, WINDOW, 0)
    written = plant.cycle
    await write(dut, MODE, ENTRY)
    return written


async def until_dcc_done(dut, limit):
    for cycle in range(limit):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if dut.dcc.done.value == 1:
            return cycle
    return None


def judge_search(record, plant, started=None):
    """Checks of the five auto-zero and six search decisions."""
    decisions = plant.decisions
    zero = [item for item in decisions[:DCC_DECISIONS] if item[1] == 1]
    search = [item for item in decisions[:DCC_DECISIONS] if item[1] == 0]
    record.check("decision count", len(zero) == 5 and len(search) == 6,
                 (len(zero), len(search)), "5 with az high, then 6")
    gaps = sorted({b[0] - a[0] for a, b in zip(decisions, decisions[1:])})
    record.check("decision interval", gaps == [DCC_SLOT], gaps, "every %d cycles" % DCC_SLOT)
    if decisions and started is not None:
        record.figure("first_decision_cycles", decisions[0][0] - started)
        record.check("first decision", decisions[0][0] - started <= DCC_SLOT + DCC_LATENCY,
                     decisions[0][0] - started, "<= %d cycles after the entry" % (DCC_SLOT + DCC_LATENCY))


async def dcc_search_case(dut, record, before, offset=0.0, os_step=dp.OS_STEP, track=DCC_TRACK):
    plant = dp.DutyPlant(dut, before_error=before, offset=offset, os_step=os_step)
    record.figure("duty_before_pct", 100 * (0.5 + before))
    record.figure("offset_mV", 1000 * offset)
    started = await dcc_frame(dut, plant)
    waited = await until_dcc_done(dut, DCC_DONE_LIMIT)
    record.check("done", waited is not None, waited, "within %d cycles" % DCC_DONE_LIMIT)
    if waited is None:
        plant.stop()
        return
    now = plant.cycle
    trim, os_code = bench.number(dut.trim.value), bench.number(dut.dcc_os.value)
    error = plant.duty_error(trim, 0.0)
    record.figure("done_cycles", now - started)
    record.figure("dcc_os", os_code)
    record.figure("trim", trim)
    record.figure("duty_after_pct", 100 * (0.5 + error))
    judge_search(record, plant, started)

    wanted = dp.expected_codes(before, offset, os_step=os_step)
    record.check("codes", (os_code, trim) == wanted, (os_code, trim), "== %s" % (wanted,))
    record.check("duty after search", abs(error) <= dp.TRIM_STEP, "%.3f %%" % (100 * error),
                 "within one trim step (%.2f %%)" % (100 * dp.TRIM_STEP))
    fields = mode_fields(await read(dut, MODE))
    record.check("MODE read", fields == (1, os_code, trim, 0), fields, (1, os_code, trim, 0))

    # tracking on a settled duty dithers across the balance, one code either side
    # at most (both codes next to it, or three when it falls on a code)
    first = len(plant.decisions)
    await ClockCycles(dut.ref_clk, track * DCC_SLOT)
    trims = sorted({item[2] for item in plant.decisions[first:]})
    balance = dp.balance_code(before, offset, os_code, os_step=os_step)
    worst = max((abs(code - balance) for code in trims), default=math.inf)
    record.figure("tracking_trims", trims)
    record.figure("balance_code", balance)
    record.check("tracking", worst <= 1 + 1e-9, trims, "within one code of %.2f" % balance)
    record.check("codes held", bench.number(dut.dcc_os.value) == os_code and dut.dcc_az.value == 0,
                 (bench.number(dut.dcc_os.value), int(dut.dcc_az.value)), "dcc_os %d, az 0" % os_code)
    plant.stop()


def dcc_search_test(name, before, offset=0.0, os_step=dp.OS_STEP):
    @case(name)
    async def body(dut, record):
        await dcc_search_case(dut, record, before, offset, os_step)
    return body


dcc_duty_low = dcc_search_test("dcc_duty_low", -DUTY_ERROR)
dcc_duty_zero = dcc_search_test("dcc_duty_zero", 0.0)
dcc_duty_high = dcc_search_test("dcc_duty_high", DUTY_ERROR)
dcc_offset_high = dcc_search_test("dcc_offset_high", 0.0, CMP_OFFSET)
dcc_offset_low = dcc_search_test("dcc_offset_low", 0.0, -CMP_OFFSET)
dcc_offset_high_narrow = dcc_search_test("dcc_offset_high_narrow", 0.0, CMP_OFFSET, NARROW_OS_STEP)
dcc_offset_low_narrow = dcc_search_test("dcc_offset_low_narrow", 0.0, -CMP_OFFSET, NARROW_OS_STEP)


# ----------------------------------------------------------------------------
# Tracking under drift and noise
# ----------------------------------------------------------------------------

async def dcc_tracking_case(dut, record, drift, noise, decisions):
    plant = dp.DutyPlant(dut, noise=noise, seed=DCC_SEED)
    record.figure("drift_pct_per_us", 100 * drift * 1e-6)
    record.figure("noise_mV", 1000 * noise)
    await dcc_frame(dut, plant)
    waited = await until_dcc_done(dut, DCC_DONE_LIMIT)
    record.check("done", waited is not None, waited, "within %d cycles" % DCC_DONE_LIMIT)
    if waited is None:
        plant.stop()
        return None
    trim_done = bench.number(dut.trim.value)
    os_code = bench.number(dut.dcc_os.value)
    plant.drift = drift
    plant.drift_from = get_sim_time("ps") * 1e-12
    first = len(plant.decisions)
    await ClockCycles(dut.ref_clk, decisions * DCC_SLOT)
    plant.stop()

    # distance of each tracking decision's trim from the balance at its time
    offsets = []
    for _, _, trim, _, _, _, now in plant.decisions[first:]:
        balance = dp.balance_code(plant.error_now(now), 0.0, os_code)
        offsets.append(trim - balance)
    worst = max(offsets, key=abs)
    record.figure("dcc_os", os_code)
    record.figure("trim_done", trim_done)
    record.figure("trim_end", bench.number(dut.trim.value))
    record.figure("worst_codes", worst)
    record.figure("steps", sum(1 for a, b in zip(plant.decisions[first:], plant.decisions[first + 1:])
                               if a[2] != b[2]))
    record.figure("decisions", len(offsets))
    return plant, offsets, worst, trim_done


@case("dcc_drift_up")
async def dcc_drift_up(dut, record):
    found = await dcc_tracking_case(dut, record, DRIFT, 0.0, DRIFT_DECISIONS)
    if found is not None:
        judge_drift(record, dut, *found, -1)


@case("dcc_drift_down")
async def dcc_drift_down(dut, record):
    found = await dcc_tracking_case(dut, record, -DRIFT, 0.0, DRIFT_DECISIONS)
    if found is not None:
        judge_drift(record, dut, *found, 1)


def judge_drift(record, dut, plant, offsets, worst, trim_done, sign):
    moved = bench.number(dut.trim.value) - trim_done
    span = DRIFT * DRIFT_DECISIONS * DCC_SLOT * REF_PERIOD / dp.TRIM_STEP
    record.check("followed", sign * moved >= span - DRIFT_LAG, moved,
                 "%+.1f codes or more, the drift being %.1f codes" % (sign * (span - DRIFT_LAG), sign * span))
    record.check("lag", abs(worst) <= DRIFT_LAG, "%.2f codes" % worst, "within %d codes" % DRIFT_LAG)


@case("dcc_noise")
async def dcc_noise(dut, record):
    found = await dcc_tracking_case(dut, record, 0.0, NOISE, NOISE_DECISIONS)
    if found is None:
        return
    plant, offsets, worst, trim_done = found
    spread = math.sqrt(sum(value * value for value in offsets) / len(offsets))
    record.figure("rms_codes", spread)
    record.check("walk", abs(worst) <= NOISE_WALK, "%.2f codes" % worst, "within %d codes" % NOISE_WALK)
    record.check("rms", spread <= NOISE_RMS, "%.2f codes" % spread, "<= %.1f code" % NOISE_RMS)
    steps = sum(1 for a, b in zip(plant.decisions[-len(offsets):], plant.decisions[1 - len(offsets):])
                if a[2] != b[2])
    record.check("steps", steps <= NOISE_STEPS * len(offsets), steps,
                 "<= %d in %d decisions" % (NOISE_STEPS * len(offsets), len(offsets)))


# ----------------------------------------------------------------------------
# DCC timing in the closed loop, and reset
# ----------------------------------------------------------------------------

@case("dcc_timing_in_loop")
async def dcc_timing_in_loop(dut, record):
    params, own = bench.load_corner("tt")
    corner_check(record, "tt", own)
    written = RATIOS["25.6"]
    before = -DUTY_ERROR / 2
    plant = bench.new_plant(params)
    bench.idle_inputs(dut)
    dut.dcc_q.value = 0
    harness = ClosedLoop(dut, plant, duty_centre=None)
    cocotb.start_soon(harness.run())
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    band, icp, g_word = bench.presets(params, bench.ratio_value(*written))
    await preset_entry(dut, record, written, band, icp, g_word)

    duty = dp.DutyPlant(dut, before_error=before)
    monitor = bench.start_monitor(dut)
    cocotb.start_soon(duty.run())
    await write(dut, MODE, ENTRY)
    waited = await until_dcc_done(dut, DCC_DONE_LIMIT + DCC_SLOT)
    record.check("done", waited is not None, waited, "within %d cycles" % (DCC_DONE_LIMIT + DCC_SLOT))
    await monitor.until(lambda watch: watch.state() == LOCKED, LOCK_LIMIT)
    record.check("loop locks", monitor.state() == LOCKED, monitor.states(), "LOCKED within %d cycles" % LOCK_LIMIT)
    await ClockCycles(dut.ref_clk, 2 * DCC_SLOT)
    harness.stop()
    duty.stop()

    # az from settling, five decisions with az, six without, one slot apart
    settle = monitor.first(SETTLE)
    rises = [cycle for cycle, az in duty.az_changes if az == 1]
    falls = [cycle for cycle, az in duty.az_changes if az == 0]
    decisions = duty.decisions
    record.figure("states", monitor.states())
    if settle is None or not rises or not falls or len(decisions) < DCC_DECISIONS:
        record.check("sequence seen", False, (settle, duty.az_changes, len(decisions)),
                     "settling, az high then low, %d decisions" % DCC_DECISIONS)
        return
    record.figure("az_after_settle", rises[0] - settle)
    record.figure("az_cycles", falls[0] - rises[0])
    record.check("az start", 1 <= rises[0] - settle <= DCC_LATENCY, rises[0] - settle,
                 "1 to %d cycles after settling" % DCC_LATENCY)
    record.check("az length", falls[0] - rises[0] == 5 * DCC_SLOT, falls[0] - rises[0], "== %d" % (5 * DCC_SLOT))
    record.check("one az period", len(rises) == 1, duty.az_changes, "az raised once")
    record.check("first decision", decisions[0][0] - rises[0] == DCC_SLOT - 4, decisions[0][0] - rises[0],
                 "%d cycles after az" % (DCC_SLOT - 4))
    judge_search(record, duty)

    trim, os_code = bench.number(dut.trim.value), bench.number(dut.dcc_os.value)
    wanted = dp.expected_codes(before, 0.0)
    search_trim = decisions[DCC_DECISIONS][2] if len(decisions) > DCC_DECISIONS else trim
    record.figure("trim_after_search", search_trim)
    record.figure("dcc_os", os_code)
    record.check("codes", (os_code, search_trim) == wanted, (os_code, search_trim), "== %s" % (wanted,))
    error = duty.duty_error(search_trim, 0.0)
    record.figure("duty_after_pct", 100 * (0.5 + error))
    record.check("duty after search", abs(error) <= dp.TRIM_STEP, "%.3f %%" % (100 * error),
                 "within one trim step")


@case("dcc_reset_mid_search")
async def dcc_reset_mid_search(dut, record):
    plant = dp.DutyPlant(dut, before_error=DUTY_ERROR / 2)
    await dcc_frame(dut, plant)
    for _ in range(DCC_DECISIONS * DCC_SLOT):
        await RisingEdge(dut.ref_clk)
        if len(plant.decisions) >= 8:
            break
    record.check("in the trim search", len(plant.decisions) == 8 and dut.dcc_az.value == 0,
                 len(plant.decisions), "8 decisions, az low")

    await reset_checked(dut, record)

    # released, the DCC waits for the loop
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 8)
    mode = await read(dut, MODE)
    record.check("MODE after reset", mode == 0x4200, "0x%04x" % mode, "0x4200 (trim 32, dcc_os 16)")
    count = len(plant.decisions)
    await ClockCycles(dut.ref_clk, 2 * DCC_SLOT)
    record.check("idle until settling", len(plant.decisions) == count and dut.dcc_az.value == 0,
                 len(plant.decisions) - count, "no decision, az low")

    # a new entry runs the whole sequence
    refused = await bench.commit(dut, *RATIOS["25.6"])
    record.check("ratio accepted", refused == 0, refused, "== 0")
    await write(dut, WINDOW, 0)
    await write(dut, MODE, ENTRY)
    waited = await until_dcc_done(dut, DCC_DONE_LIMIT)
    record.check("done after reset", waited is not None, waited, "within %d cycles" % DCC_DONE_LIMIT)
    codes = (bench.number(dut.dcc_os.value), bench.number(dut.trim.value))
    wanted = dp.expected_codes(DUTY_ERROR / 2, 0.0)
    record.check("codes", codes == wanted, codes, "== %s" % (wanted,))
    record.check("decisions after reset", len(plant.decisions) - count == DCC_DECISIONS,
                 len(plant.decisions) - count, "== %d" % DCC_DECISIONS)
    plant.stop()
