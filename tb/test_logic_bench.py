# ----------------------------------------------------------------------------
# test_logic_bench.py   doura_ctrl closed around the model plant
# ----------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

import logic_support as bench
from closed_loop import ClosedLoop
from logic_results import ResultFile, CaseRecord
from logic_support import (BAND, BIAS, BBTRIM, CAL_FAIL, CAL_FAIL_BIT, CALIBRATE, CENTRE, COLD_ORDER,
                           COUNT, ENTRY, G, G_ONE, G_RESET, ICP, KVCO, LOCKED, LOCKED_BIT,
                           LOL_BIT, MODE, PATTERN_BIT, SEARCH, SEARCH_FAIL, SEARCH_FAIL_BIT,
                           START, STATUS, WAIT, WINDOW_RESET, bit, read, status_state,
                           write)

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


async def start_and_lock(dut, record, plant, harness, written, g0):
    refused = await bench.commit(dut, *written)
    record.check("ratio accepted", refused == 0, refused, "== 0")
    n_int, k, m = bench.reduced(*written)
    ratio = await bench.running_ratio(dut)
    record.check("ratio reduced", ratio == (n_int, k, m), "%d + %d/%d" % ratio, "%d + %d/%d" % (n_int, k, m))
    await write(dut, G, g0)
    record.figure("G0", g0 / G_ONE)

    monitor = bench.start_monitor(dut)
    await write(dut, MODE, START)
    await monitor.until(lambda watch: watch.state() in (LOCKED, SEARCH_FAIL, CAL_FAIL), LOCK_LIMIT)
    return plant, harness, monitor


async def judge_lock(dut, record, params, plant, harness, monitor, written):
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
    rule = bench.pump_rule(difference) if difference > 0 else None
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
        record.check("trim moved", (bench.number(dut.bbtrim.value) - 32) * offset < 0,
                     bench.number(dut.bbtrim.value), "below 32 for a later threshold, above for an earlier")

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
    """A ratio midway between two bands near 8 GHz that neither reaches."""
    for band in range(64):
        high = params.frequency(band, params.vmid)
        low = params.frequency(band + 1, params.vmid)
        if low < 7.9e9:
            break
    middle = (high * low) ** 0.5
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
