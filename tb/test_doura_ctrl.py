# ----------------------------------------------------------------------------
# test_doura_ctrl.py   cocotb unit tests of doura_ctrl on Icarus
# ----------------------------------------------------------------------------

import math
import re
from fractions import Fraction
from math import gcd
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from registers import read, write

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

NINT, K, M, COMMIT = 0x0, 0x1, 0x2, 0x3
BAND, ICP, G, BBTRIM = 0x4, 0x5, 0x6, 0x7
WINDOW, HOLD, MODE, STATUS = 0x8, 0x9, 0xA, 0xB
TARGET, KVCO, COUNT, MEASURE = 0xC, 0xD, 0xE, 0xF

ENTRY, START, KEEP_SLOW, DCC_OFF = 0x1, 0x2, 0x4, 0x8
MODE_BITS = 0xF

WAIT, BIAS, SEARCH, KVCO_COUNT, SETTLE = 0, 1, 2, 3, 4
CENTRE, CALIBRATE, LOCKED, SEARCH_FAIL, CAL_FAIL = 5, 6, 7, 8, 9

LOCKED_BIT, LOL_BIT, CAL_FAIL_BIT, SEARCH_FAIL_BIT = 1 << 2, 1 << 3, 1 << 4, 1 << 5

REF_PERIOD_PS = 3200
DCC_SLOT = 32
G_76 = 76 * 256
STEP_COARSE, STEP_MEDIUM, STEP_FINE = 64, 16, 4

# Reset value of every output, and of the register reads that depend on it.
# MODE reads trim 32 and dcc_os 16 in its DCC fields.
RESET_OUTPUTS = {
    "band": 32, "p": 6, "s": 2, "code": 0, "icp": 3, "bbtrim": 32, "trim": 32,
    "dcc_os": 16, "hold": 2, "slow_hold": 1, "dcc_az": 0, "dcc_clk": 0,
    "locked": 0, "lol": 0, "cal_fail": 0, "search_fail": 0,
}
RESET_READS = {NINT: 20, K: 0, M: 1, COMMIT: 0, BAND: 32, ICP: 3, G: G_76, BBTRIM: 32,
               WINDOW: 256, HOLD: 0b110, MODE: 0x4200, STATUS: 0, TARGET: 119, KVCO: 0,
               COUNT: 0, MEASURE: 0}

# round(76 a / 5) from a cleared accumulator at 25 + 3/5, as (P, S, code);
# a / 5 is held in 0.16 fixed point, which moves none of these codes
SEQUENCE_25_6 = [(8, 1, 0), (8, 2, 46), (8, 1, 15), (8, 2, 61), (8, 2, 30)]


def output_ports():
    """Output names of doura_ctrl, read from its port list."""
    text = (ROOT / "rtl" / "doura_ctrl.sv").read_text()
    header = text[text.index("module doura_ctrl"):text.index(");")]
    names = re.findall(r"output\s+logic\s*(?:\[\d+:\d+\])?\s*(\w+)", header)
    if not names:
        raise AssertionError("no output found in the doura_ctrl port list")
    return names


# ----------------------------------------------------------------------------
# Stand-in for the analog loop
# ----------------------------------------------------------------------------

class StandIn:
    """div_clk, early and vwin for the logic, from simple rules.

    While vctrl is held the divided rate is 1.03^(centre - band) times the
    reference, and at vml and vmh it gives counts over 512 cycles that differ
    by exactly `difference`. Released, div_clk runs at the reference rate.
    Edges are placed on an exact rational grid, so a window holds the
    expected count. early follows early_rule(code of the edge, edge index),
    vwin follows vwin_rule(band, hold).
    """

    def __init__(self, dut, centre=Fraction(204, 10), difference=14, offset_ps=1000):
        self.dut = dut
        self.centre = centre
        self.difference = difference
        self.offset_ps = offset_ps
        self.early_rule = alternate
        self.vwin_rule = None
        self.drop = 0
        self.extra = 0
        self.edges = 0
        self.running = True

    def rate(self, band, hold):
        if hold == 0:
            return Fraction(1)
        base = 1.03 ** float(self.centre - band)
        if hold == 2:
            return Fraction(base).limit_denominator(10 ** 6)
        low = round(512 * base) - self.difference // 2
        return Fraction(low + (self.difference if hold == 3 else 0), 512)

    async def run(self):
        dut = self.dut
        dut.div_clk.value = 0
        dut.early.value = 0
        await Timer(self.offset_ps, unit="ps")
        setting = None
        origin = get_sim_time("ps")
        index = 0
        period = Fraction(REF_PERIOD_PS)
        while self.running:
            band, hold = dut.band.value.to_unsigned(), dut.hold.value.to_unsigned()
            if (band, hold) != setting:
                setting = (band, hold)
                origin = get_sim_time("ps")
                index = 0
                period = Fraction(REF_PERIOD_PS) / self.rate(band, hold)
            index += 1
            await Timer(origin + round(index * period) - get_sim_time("ps"), unit="ps")
            if self.drop > 0:
                self.drop -= 1
                continue

            high = int(period / 2)
            dut.div_clk.value = 1
            self.edges += 1
            if self.vwin_rule is not None:
                low, above = self.vwin_rule(band, hold)
                dut.vwin_low.value = int(low)
                dut.vwin_high.value = int(above)
            await Timer(100, unit="ps")
            dut.early.value = int(self.early_rule(dut.code.value.to_unsigned(), self.edges))
            await Timer(high - 100, unit="ps")
            dut.div_clk.value = 0
            if self.extra > 0:
                self.extra -= 1
                await Timer(high // 4, unit="ps")
                dut.div_clk.value = 1
                await Timer(high // 4, unit="ps")
                dut.div_clk.value = 0


def alternate(code, edge):
    return edge % 2


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

async def start(dut):
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    for name in ["early", "dcc_q", "vwin_low", "vwin_high"]:
        getattr(dut, name).value = 0
    Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start()
    loop = StandIn(dut)
    cocotb.start_soon(loop.run())
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    return loop


async def wait_idle(dut, limit=200):
    for _ in range(limit):
        status = await read(dut, COMMIT)
        if not status & 2:
            return status & 1
    raise AssertionError("commit still busy after %d cycles" % limit)


async def commit(dut, n_int, k, m):
    """Write and commit a ratio, return the error bit."""
    await write(dut, NINT, n_int)
    await write(dut, K, k)
    await write(dut, M, m)
    await write(dut, COMMIT, 1)
    return await wait_idle(dut)


async def running(dut):
    return (await read(dut, NINT), await read(dut, K), await read(dut, M))


def state(dut):
    return dut.state.value.to_unsigned()


async def wait_state(dut, wanted, limit):
    for cycle in range(limit):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if state(dut) == wanted:
            return cycle
    raise AssertionError("state %d not reached in %d cycles, at %d" % (wanted, limit, state(dut)))


async def sample(dut):
    await ReadOnly()
    return (dut.p.value.to_unsigned(), dut.s.value.to_unsigned(),
            dut.code.value.to_unsigned())


async def sequence_after_load(dut, action, count):
    """Run action, then return (P, S, code) on every div_clk fall after the load."""
    seen = dut.request_seen.value

    async def watch():
        for _ in range(400):
            await FallingEdge(dut.div_clk)
            await ReadOnly()
            if dut.request_seen.value != seen:
                break
        else:
            raise AssertionError("the div_clk side never loaded the new set")
        return await sequence_now(dut, count)

    watcher = cocotb.start_soon(watch())
    await action()
    return await watcher


async def sequence_now(dut, count):
    sequence = []
    for _ in range(count):
        await FallingEdge(dut.div_clk)
        sequence.append(await sample(dut))
    return sequence


def rotated(sequence, cycle):
    """cycle repeated from the point where sequence starts, or None if it never does."""
    for shift in range(len(cycle)):
        if sequence == [cycle[(shift + i) % len(cycle)] for i in range(len(sequence))]:
            return shift
    return None


def reference_sequence(n_int, k, m, g_raw, count):
    divisor = gcd(k, m)
    k, m = k // divisor, m // divisor
    residue = 0
    sequence = []
    for _ in range(count):
        code = min(127, (g_raw * ((residue << 16) // m) + (1 << 23)) >> 24)
        n = n_int + (residue + k >= m)
        sequence.append((n // 3, n % 3, code))
        residue = (residue + k) % m
    return sequence


def is_rotation(sequence, period):
    return any(all(sequence[i] == period[(i + shift) % len(period)]
                   for i in range(len(sequence)))
               for shift in range(len(period)))


def pump_rule(difference, target):
    """Code whose D (4 + k) is nearest T on a log scale, the lower on a tie."""
    distances = [abs(math.log(difference * (4 + k) / target)) for k in range(16)]
    return min(range(16), key=lambda k: (round(distances[k], 12), k))


def number(handle):
    value = handle.value
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def unknown_bits(dut, names):
    found = []
    for name in names:
        text = str(getattr(dut, name).value)
        if any(bit not in "01" for bit in text):
            found.append("%s=%s" % (name, text))
    return found


async def cold_start(dut, n_int=25, k=3, m=5):
    assert await commit(dut, n_int, k, m) == 0
    await write(dut, MODE, START)


async def trace_div(dut, count):
    """(count written, code written, G after the edge) at every div_clk fall."""
    trace = []
    for _ in range(count):
        await RisingEdge(dut.div_clk)
        await ReadOnly()
        trace.append((3 * dut.p.value.to_unsigned() + dut.s.value.to_unsigned(),
                      dut.code.value.to_unsigned(), dut.div_g.value.to_unsigned()))
    return trace


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    outputs = output_ports()
    assert set(outputs) == set(RESET_OUTPUTS) | {"reg_rdata"}, outputs

    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    for name in ["early", "dcc_q", "vwin_low", "vwin_high"]:
        getattr(dut, name).value = 0
    dut.div_clk.value = 0
    await Timer(1, unit="ns")

    # asserted, no clock yet
    assert not unknown_bits(dut, outputs), unknown_bits(dut, outputs)

    Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start()
    loop = StandIn(dut)
    cocotb.start_soon(loop.run())
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 8)

    # released, every address read back
    for addr in range(16):
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = addr
        await Timer(1, unit="ps")
        assert not unknown_bits(dut, outputs), "addr %d: %s" % (addr, unknown_bits(dut, outputs))
        assert dut.reg_rdata.value.to_unsigned() == RESET_READS[addr], "addr %d" % addr
    for name, value in RESET_OUTPUTS.items():
        assert number(getattr(dut, name)) == value, name
    assert state(dut) == WAIT

    # reset in the middle of a band search returns to waiting
    await write(dut, BAND, 9)
    await cold_start(dut)
    await wait_state(dut, SEARCH, 200)
    await ClockCycles(dut.ref_clk, 150)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert not unknown_bits(dut, outputs), unknown_bits(dut, outputs)
    for name, value in RESET_OUTPUTS.items():
        assert number(getattr(dut, name)) == value, "%s in reset" % name
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 40)
    assert not unknown_bits(dut, outputs), unknown_bits(dut, outputs)
    assert state(dut) == WAIT
    for name, value in RESET_OUTPUTS.items():
        assert number(getattr(dut, name)) == value, "%s after reset" % name
    loop.running = False


# ----------------------------------------------------------------------------
# Ratio commit and code pipeline
# ----------------------------------------------------------------------------

@cocotb.test()
async def sequence_at_25_6(dut):
    loop = await start(dut)
    sequence = await sequence_after_load(dut, lambda: commit(dut, 25, 3, 5), 15)
    assert sequence == SEQUENCE_25_6 * 3
    assert sequence == reference_sequence(25, 3, 5, G_76, 15)
    assert sum(3 * p + s for p, s, _ in sequence) == 128 * 3
    loop.running = False


@cocotb.test()
async def same_sequence_for_3_5_and_6_10(dut):
    loop = await start(dut)
    first = await sequence_after_load(dut, lambda: commit(dut, 25, 3, 5), 10)
    assert (await running(dut)) == (25, 3, 5)
    second = await sequence_after_load(dut, lambda: commit(dut, 25, 6, 10), 10)
    assert (await running(dut)) == (25, 3, 5)
    assert first == SEQUENCE_25_6 * 2

    # the same reduced ratio leaves the accumulator running
    assert rotated(second, SEQUENCE_25_6) is not None
    loop.running = False


@cocotb.test()
async def zero_numerator_gives_code_zero(dut):
    loop = await start(dut)
    sequence = await sequence_after_load(dut, lambda: commit(dut, 22, 0, 7), 8)
    assert (await running(dut)) == (22, 0, 1)
    assert sequence == [(7, 1, 0)] * 8
    loop.running = False


@cocotb.test()
async def refused_writes_leave_running_ratio(dut):
    loop = await start(dut)
    assert await commit(dut, 25, 3, 5) == 0
    refused = [
        (25, 3, 0),      # M = 0
        (24, 5, 5),      # K = M
        (24, 7, 5),      # K > M
        (25, 4, 5),      # 25.8
        (25, 601, 1000), # 25.601
        (19, 1, 2),      # 19.5
        (26, 0, 1),      # 26.0
        (24, 1, 1024),   # M above 1023
    ]
    for n_int, k, m in refused:
        assert await commit(dut, n_int, k, m) == 1, "%d + %d/%d accepted" % (n_int, k, m)
        assert (await running(dut)) == (25, 3, 5), "%d + %d/%d moved the ratio" % (n_int, k, m)
        assert is_rotation(await sequence_now(dut, 5), SEQUENCE_25_6)
        assert (await read(dut, STATUS)) & 1

    # edges of the range are accepted and clear the error
    for n_int, k, m, reduced in [(25, 6, 10, (25, 3, 5)), (20, 0, 9, (20, 0, 1)),
                                 (24, 1022, 1023, (24, 1022, 1023))]:
        assert await commit(dut, n_int, k, m) == 0
        assert (await running(dut)) == reduced
        assert not (await read(dut, STATUS)) & 1

    # a refused write in lock leaves the loop and its settings alone
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, WINDOW, 32)
    await write(dut, MODE, ENTRY)
    await wait_state(dut, LOCKED, 400)
    band, g_word = await read(dut, BAND), await read(dut, G)
    assert await commit(dut, 25, 4, 5) == 1
    await ClockCycles(dut.ref_clk, 100)
    assert state(dut) == LOCKED and dut.locked.value == 1
    assert (await running(dut)) == (25, 3, 5)
    assert (await read(dut, BAND), await read(dut, G)) == (band, g_word)
    assert is_rotation(await sequence_now(dut, 5), SEQUENCE_25_6)
    loop.running = False


@cocotb.test()
async def review_cases_reach_target(dut):
    loop = await start(dut)

    # 3/5, then 0/1, then back to 3/5
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, K, 0)
    await write(dut, COMMIT, 1)
    assert await wait_idle(dut) == 0
    assert (await running(dut)) == (25, 0, 1)
    sequence = await sequence_after_load(dut, lambda: commit(dut, 25, 3, 5), 10)
    assert (await running(dut)) == (25, 3, 5)
    assert sequence == SEQUENCE_25_6 * 2

    # 3/10, then 5/9
    assert await commit(dut, 24, 3, 10) == 0
    assert (await running(dut)) == (24, 3, 10)
    sequence = await sequence_after_load(dut, lambda: commit(dut, 24, 5, 9), 18)
    assert (await running(dut)) == (24, 5, 9)
    assert sequence == reference_sequence(24, 5, 9, G_76, 18)
    loop.running = False


@cocotb.test()
async def gcd_reduction(dut):
    loop = await start(dut)
    cases = [(6, 10), (512, 1022), (3, 6), (341, 1023), (37, 74), (999, 1000),
             (96, 128), (1, 1023), (510, 1020)]
    for k, m in cases:
        assert await commit(dut, 24, k, m) == 0
        divisor = gcd(k, m)
        assert (await running(dut)) == (24, k // divisor, m // divisor), "%d/%d" % (k, m)
    loop.running = False


@cocotb.test()
async def codes_follow_model(dut):
    loop = await start(dut)
    await write(dut, G, 81 * 256 + 128)
    sequence = await sequence_after_load(dut, lambda: commit(dut, 23, 17, 64), 70)
    assert sequence == reference_sequence(23, 17, 64, 81 * 256 + 128, 70)

    # largest G saturates at 127
    await write(dut, G, 0x7FFF)
    sequence = await sequence_after_load(dut, lambda: commit(dut, 24, 1022, 1023), 4)
    assert sequence == reference_sequence(24, 1022, 1023, 0x7FFF, 4)
    assert max(code for _, _, code in sequence) == 127
    loop.running = False


# ----------------------------------------------------------------------------
# Preset entry and lock
# ----------------------------------------------------------------------------

@cocotb.test()
async def preset_entry(dut):
    loop = await start(dut)
    assert dut.hold.value.to_unsigned() == 2 and dut.slow_hold.value == 1
    assert await commit(dut, 25, 3, 5) == 0

    # waiting: outputs follow the presets
    await write(dut, BAND, 41)
    await write(dut, ICP, 0xFFF5)
    await ClockCycles(dut.ref_clk, 2)
    assert await read(dut, ICP) == 5
    await write(dut, ICP, 13)
    await write(dut, BBTRIM, 17)
    await write(dut, G, 100 * 256)
    await write(dut, HOLD, 3)
    await ClockCycles(dut.ref_clk, 4)
    assert (dut.band.value.to_unsigned(), dut.icp.value.to_unsigned(),
            dut.bbtrim.value.to_unsigned(), dut.hold.value.to_unsigned()) == (41, 13, 17, 3)
    assert await read(dut, ICP) == 13
    assert await read(dut, HOLD) == 0b111

    # entry with the slow path kept held
    sequence = await sequence_after_load(dut, lambda: write(dut, MODE, ENTRY | KEEP_SLOW), 5)
    assert state(dut) == SETTLE
    assert dut.hold.value.to_unsigned() == 0 and dut.slow_hold.value == 1
    assert (dut.band.value.to_unsigned(), dut.icp.value.to_unsigned()) == (41, 13)
    assert await read(dut, MODE) & MODE_BITS == KEEP_SLOW
    assert await read(dut, G) == 100 * 256
    # the ratio is unchanged, so the accumulator keeps running with the new G
    assert rotated(sequence, reference_sequence(25, 3, 5, 100 * 256, 5)) is not None
    assert sorted(code for _, _, code in sequence) == [0, 20, 40, 60, 80]

    # G stays at the preset through lock, the LMS is off after an entry
    await write(dut, WINDOW, 32)
    await wait_state(dut, LOCKED, 600)
    await ClockCycles(dut.ref_clk, 200)
    assert dut.locked.value == 1 and dut.div_g.value.to_unsigned() == 100 * 256
    assert dut.slow_hold.value == 1

    # without the mode bit the slow path is released at settling
    await write(dut, MODE, ENTRY)
    await ClockCycles(dut.ref_clk, 2)
    assert state(dut) == SETTLE and dut.slow_hold.value == 0 and dut.hold.value == 0
    assert await read(dut, MODE) & MODE_BITS == 0
    loop.running = False


@cocotb.test()
async def lock_detect(dut):
    loop = await start(dut)
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, WINDOW, 32)
    assert not dut.locked.value
    await write(dut, MODE, ENTRY)

    await wait_state(dut, LOCKED, 300)
    await ClockCycles(dut.ref_clk, 70)
    assert dut.locked.value == 1 and dut.lol.value == 0
    assert await read(dut, COUNT) == 32
    status = await read(dut, STATUS)
    assert status & (LOCKED_BIT | LOL_BIT) == LOCKED_BIT and (status >> 9) & 0xF == LOCKED
    assert (status >> 13) & 1, "centring flag clear in lock"

    # one swallowed edge is inside the tolerance
    loop.drop = 1
    counts = set()
    for _ in range(70):
        await RisingEdge(dut.ref_clk)
        counts.add(dut.window_count.value.to_unsigned())
        assert dut.lol.value == 0 and dut.locked.value == 1
    assert 31 in counts
    loop.running = False


@cocotb.test()
async def lock_needs_centring(dut):
    loop = await start(dut)
    loop.early_rule = lambda code, edge: 1
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, WINDOW, 32)
    await write(dut, MODE, ENTRY)
    await wait_state(dut, CENTRE, 300)

    # early stuck high walks the trim to 0 and never reverses
    await ClockCycles(dut.ref_clk, 300)
    assert dut.locked.value == 0 and dut.bbtrim.value.to_unsigned() == 0
    assert await read(dut, COUNT) == 32
    await wait_state(dut, CAL_FAIL, 2100)
    assert dut.cal_fail.value == 1 and dut.locked.value == 0
    assert (await read(dut, STATUS)) & CAL_FAIL_BIT
    loop.running = False


@cocotb.test()
async def lol_latched_until_read(dut):
    loop = await start(dut)
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, WINDOW, 32)
    await write(dut, MODE, ENTRY)
    await wait_state(dut, LOCKED, 300)
    await ClockCycles(dut.ref_clk, 40)
    assert dut.locked.value == 1 and dut.lol.value == 0

    # two swallowed edges in one window
    loop.drop = 2
    await wait_state(dut, BIAS, 100)
    assert dut.lol.value == 1 and dut.locked.value == 0
    assert dut.hold.value.to_unsigned() == 2 and dut.slow_hold.value == 1
    assert await read(dut, COUNT) == 30

    # latched through the new search, until STATUS is read
    await ClockCycles(dut.ref_clk, 300)
    assert dut.lol.value == 1
    status = await read(dut, STATUS)
    assert status & LOL_BIT and not status & LOCKED_BIT
    assert dut.lol.value == 0
    assert not (await read(dut, STATUS)) & LOL_BIT
    loop.running = False


@cocotb.test()
async def extra_edges_and_stopped_clock_lose_lock(dut):
    loop = await start(dut)
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, WINDOW, 32)
    await write(dut, MODE, ENTRY)
    await wait_state(dut, LOCKED, 300)
    await ClockCycles(dut.ref_clk, 40)

    loop.extra = 2
    await wait_state(dut, BIAS, 100)
    assert dut.lol.value == 1 and await read(dut, COUNT) == 34

    await write(dut, MODE, ENTRY)
    await wait_state(dut, LOCKED, 300)
    await ClockCycles(dut.ref_clk, 40)
    assert dut.locked.value == 1
    assert (await read(dut, STATUS)) & LOL_BIT
    assert dut.lol.value == 0
    loop.running = False
    await wait_state(dut, BIAS, 100)
    assert dut.lol.value == 1 and dut.locked.value == 0


# ----------------------------------------------------------------------------
# Centring trim at a rail
# ----------------------------------------------------------------------------

RAIL_WINDOW = 32
RAIL_LATENCY = 8    # cycles of synchronisers and hand-off allowed past 2 W


def step_follows(dut):
    """Whether centring steps on the decision that early gives now.

    That decision moves the trim at the second falling edge from here, which
    steps when the LFSR's next word has bit 0 set once G has settled, and
    otherwise when its low three bits are not all 0.
    """
    word = dut.step_sequence.value.to_unsigned()
    feedback = (word >> 12 ^ word >> 3 ^ word >> 2 ^ word) & 1
    following = word << 1 | feedback
    if dut.lms_settled.value == 1:
        return following & 1 == 1
    return following & 0x7 != 0


class RailRule:
    """early for the stand-in that parks the trim on a rail.

    With rail None the decisions alternate. Otherwise early walks the trim to
    the rail and holds it there; after sit edges on the rail it takes away
    steps away and comes back. sit None holds it for good.
    """

    def __init__(self, dut):
        self.dut = dut
        self.rail = None
        self.sit = None
        self.away = 1
        self.resting = 0
        self.leaving = 0

    def hold(self, rail, sit=None, away=1):
        self.rail, self.sit, self.away = rail, sit, away
        self.resting = self.leaving = 0

    def __call__(self, code, edge):
        if self.rail is None:
            return edge % 2
        toward = int(self.rail == 0)
        if not self.leaving and self.dut.bbtrim.value.to_unsigned() == self.rail:
            self.resting += 1
            if self.sit is not None and self.resting >= self.sit:
                self.resting = 0
                self.leaving = self.away

        # centring skips some edges, so a skipped step away is asked again
        if self.leaving:
            self.leaving -= step_follows(self.dut)
            return 1 - toward
        return toward


class RailWatch:
    """State, trim and firings at every ref_clk cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.cycle = 0
        self.fired = []
        self.delays = []
        self.after = []
        self.off_rail = None
        self.rail = None
        self.states = []
        self.running = True

    async def run(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            now = state(dut)
            if not self.states or self.states[-1] != now:
                self.states.append(now)
            if self.fired and self.cycle - self.fired[-1] <= 3:
                self.after[-1].append((now, int(dut.lol.value), int(dut.locked.value)))
            if dut.trim_lost.value == 1:
                self.fired.append(self.cycle)
                self.after.append([(now, int(dut.lol.value), int(dut.locked.value))])
                self.delays.append(self.cycle - self.off_rail if self.off_rail else None)
            if self.rail is not None and dut.bbtrim.value.to_unsigned() != self.rail:
                self.off_rail = self.cycle


def start_watch(dut):
    watch = RailWatch(dut)
    cocotb.start_soon(watch.run())
    return watch


async def rail_lock(dut, command=START):
    """Lock at 25.6 on the stand-in with a 32-cycle window."""
    loop = await start(dut)
    rule = RailRule(dut)
    loop.early_rule = rule
    watch = start_watch(dut)
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, WINDOW, RAIL_WINDOW)
    await write(dut, MODE, command)
    await wait_state(dut, LOCKED, 4000)
    await ClockCycles(dut.ref_clk, 2 * RAIL_WINDOW)
    assert dut.locked.value == 1 and dut.lol.value == 0
    return loop, rule, watch


async def park_on_rail(dut, rule, watch, rail, wanted, limit=200 + 2 * RAIL_WINDOW):
    """Hold the trim on a rail until the sequencer reaches wanted.

    Returns the cycles from the trim's last cycle off the rail to the firing.
    """
    watch.rail = rail
    rule.hold(rail)
    await wait_state(dut, wanted, limit)
    assert watch.fired, "state %d reached without a firing" % wanted
    delay = watch.delays[-1]
    await ClockCycles(dut.ref_clk, 4)
    dut._log.info("firing %d cycles after the trim settled on %d", delay, rail)
    assert RAIL_WINDOW <= delay <= 2 * RAIL_WINDOW + RAIL_LATENCY, delay
    watch.rail = None
    return delay


async def relock(dut, rule):
    rule.hold(None)
    await wait_state(dut, LOCKED, 4000)
    await ClockCycles(dut.ref_clk, 2 * RAIL_WINDOW)
    assert dut.locked.value == 1 and dut.cal_fail.value == 0 and dut.search_fail.value == 0


async def g_words(dut, cycles):
    words = set()
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        words.add(dut.div_g.value.to_unsigned())
    return words


async def gives_up_with_loop_closed(dut, loop, rule, watch, rail):
    """Second firing with no write since the first: the final state."""
    watch.rail = rail
    rule.hold(rail)

    # the LMS keeps tracking in LOCKED, so G moves while early is held
    moving = set()
    while state(dut) == LOCKED:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        moving.add(dut.div_g.value.to_unsigned())
    assert state(dut) == CAL_FAIL, state(dut)
    assert len(moving) > 1
    delay = watch.delays[-1]
    assert RAIL_WINDOW <= delay <= 2 * RAIL_WINDOW + RAIL_LATENCY, delay

    # flags, pins and state word
    await ClockCycles(dut.ref_clk, 8)
    assert (int(dut.cal_fail.value), int(dut.search_fail.value), int(dut.lol.value),
            int(dut.locked.value)) == (1, 1, 1, 0)
    assert dut.hold.value.to_unsigned() == 0 and dut.slow_hold.value == 0
    status = await read(dut, STATUS)
    assert status & (LOL_BIT | CAL_FAIL_BIT | SEARCH_FAIL_BIT) == LOL_BIT | CAL_FAIL_BIT | SEARCH_FAIL_BIT
    assert not status & LOCKED_BIT and not status & (1 << 13)
    assert (status >> 9) & 0xF == CAL_FAIL

    # sticky: G frozen, loop closed and counting, no restart over 20 windows
    frozen = await g_words(dut, 20 * RAIL_WINDOW)
    assert len(frozen) == 1, sorted(frozen)
    assert watch.states[-1] == CAL_FAIL and SEARCH not in watch.states[watch.states.index(CAL_FAIL):]
    assert await read(dut, COUNT) == RAIL_WINDOW
    assert (int(dut.cal_fail.value), int(dut.search_fail.value), int(dut.locked.value)) == (1, 1, 0)
    assert dut.bbtrim.value.to_unsigned() == rail

    # only a command leaves it
    await write(dut, MODE, START)
    await ClockCycles(dut.ref_clk, 2)
    assert state(dut) == BIAS and dut.cal_fail.value == 0 and dut.search_fail.value == 0
    loop.running = False
    watch.running = False


def rail_twice_test(rail):
    async def run(dut):
        loop, rule, watch = await rail_lock(dut)

        # first firing: lol latched and a new search, flags clear
        await park_on_rail(dut, rule, watch, rail, BIAS)
        assert (int(dut.lol.value), int(dut.locked.value), int(dut.cal_fail.value),
                int(dut.search_fail.value)) == (1, 0, 0, 0)
        assert dut.hold.value.to_unsigned() == 2 and dut.slow_hold.value == 1
        assert len(watch.fired) == 1

        # lol one cycle after the window's end, locked low and BIAS one later
        assert watch.after[0][:3] == [(LOCKED, 0, 1), (LOCKED, 1, 1), (BIAS, 1, 0)], watch.after[0]

        # a STATUS read clears lol and does not rearm the rule
        assert (await read(dut, STATUS)) & LOL_BIT
        assert dut.lol.value == 0 and dut.trim_fired.value == 1

        await relock(dut, rule)
        await gives_up_with_loop_closed(dut, loop, rule, watch, rail)
        assert len(watch.fired) == 2
        assert watch.after[1][:3] == [(LOCKED, 0, 1), (CAL_FAIL, 1, 1), (CAL_FAIL, 1, 0)], watch.after[1]

    run.__name__ = run.__qualname__ = "trim_rail_%d_restarts_then_gives_up" % rail
    return cocotb.test()(run)


trim_rail_0_restarts_then_gives_up = rail_twice_test(0)
trim_rail_63_restarts_then_gives_up = rail_twice_test(63)


@cocotb.test()
async def trim_rail_rearmed_by_a_write(dut):
    loop, rule, watch = await rail_lock(dut)
    await park_on_rail(dut, rule, watch, 0, BIAS)
    await relock(dut, rule)

    # any write between firings rearms, here HOLD, which acts only while waiting
    assert dut.trim_fired.value == 1
    await write(dut, HOLD, 2)
    await ClockCycles(dut.ref_clk, 1)
    assert dut.trim_fired.value == 0
    await park_on_rail(dut, rule, watch, 63, BIAS)
    assert dut.cal_fail.value == 0 and dut.search_fail.value == 0 and dut.lol.value == 1

    # no write since: the next firing gives up
    await relock(dut, rule)
    await gives_up_with_loop_closed(dut, loop, rule, watch, 0)
    assert len(watch.fired) == 3


@cocotb.test()
async def trim_touching_rail_stays_locked(dut):
    loop, rule, watch = await rail_lock(dut, ENTRY)
    windows = 16

    async def stays_locked(rail, sit, away):
        watch.rail = rail
        rule.hold(rail, sit, away)
        for _ in range(windows * RAIL_WINDOW):
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            assert state(dut) == LOCKED and dut.locked.value == 1 and dut.lol.value == 0
        assert not watch.fired and watch.off_rail is not None

    # on a rail for less than a window at a time, both rails
    await stays_locked(0, RAIL_WINDOW - 8, 8)
    await stays_locked(63, RAIL_WINDOW - 8, 8)

    # one edge off the rail in every window is seen, both rails
    await stays_locked(0, RAIL_WINDOW - 12, 1)
    await stays_locked(63, RAIL_WINDOW - 12, 1)

    # held for good from there, it fires
    await park_on_rail(dut, rule, watch, 63, BIAS)
    assert dut.lol.value == 1 and dut.cal_fail.value == 0
    loop.running = False
    watch.running = False


# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

@cocotb.test()
async def sequencer_order(dut):
    loop = await start(dut)
    visits = []
    holds = {}
    slow = {}

    async def watch():
        previous = None
        for cycle in range(6000):
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            now = state(dut)
            if now != previous:
                visits.append((now, cycle))
                previous = now
            holds.setdefault(now, set()).add(dut.hold.value.to_unsigned())
            slow.setdefault(now, set()).add(int(dut.slow_hold.value))
            if now == LOCKED:
                return

    watcher = cocotb.start_soon(watch())
    await cold_start(dut)
    await watcher

    order = [item[0] for item in visits]
    assert order == [WAIT, BIAS, SEARCH, KVCO_COUNT, SETTLE, CENTRE, CALIBRATE, LOCKED], order
    lengths = {now: visits[i + 1][1] - cycle for i, (now, cycle) in enumerate(visits[:-1])}
    dut._log.info("cycles in each state: %s", lengths)
    # seven counts of 8 + 128 cycles with two of hand-off, two of 16 + 512
    # with four, then 27 for the pump code
    assert lengths[BIAS] == 65
    assert lengths[SEARCH] == 7 * 138
    assert lengths[KVCO_COUNT] == 2 * 532 + 27
    assert 256 <= lengths[SETTLE] <= 2 * 256 + 4
    assert lengths[CALIBRATE] >= (384 + 128) * 5 // 4

    assert holds[BIAS] == {2} and holds[SEARCH] == {2} and holds[KVCO_COUNT] == {1, 3}
    assert holds[SETTLE] == holds[CENTRE] == holds[CALIBRATE] == {0}
    assert slow[BIAS] == slow[SEARCH] == slow[KVCO_COUNT] == {1}
    assert slow[SETTLE] == slow[CALIBRATE] == slow[LOCKED] == {0}

    assert dut.band.value.to_unsigned() == 20
    assert await read(dut, KVCO) == 14
    assert dut.icp.value.to_unsigned() == 5 == pump_rule(14, 119)
    await ClockCycles(dut.ref_clk, 300)
    assert dut.locked.value == 1 and dut.cal_fail.value == 0 and dut.search_fail.value == 0
    loop.running = False


@cocotb.test()
async def band_search_rule(dut):
    loop = await start(dut)
    assert await commit(dut, 25, 3, 5) == 0
    # centre of the stand-in's tuning, band chosen
    cases = [(Fraction(204, 10), 20), (Fraction(208, 10), 21), (Fraction(453, 10), 45),
             (Fraction(-5), 0), (Fraction(70), 63)]
    for centre, expected in cases:
        loop.centre = centre
        await write(dut, MODE, START)
        await wait_state(dut, KVCO_COUNT, 1200)
        assert dut.band.value.to_unsigned() == expected, "centre %s" % centre
    loop.running = False


@cocotb.test()
async def pump_code_rule(dut):
    loop = await start(dut)
    assert await commit(dut, 25, 3, 5) == 0
    # T around D (4 + k) D (5 + k) on both sides of three code steps, and the rails
    cases = [(14, 90, 2), (14, 91, 3), (14, 104, 3), (14, 105, 4), (6, 98, 12), (6, 99, 13),
             (3, 100, 15), (60, 100, 0), (4, 4095, 15)]
    for difference, target, expected in cases:
        assert pump_rule(difference, target) == expected
        loop.difference = difference
        await write(dut, TARGET, target)
        await write(dut, MODE, START)
        await wait_state(dut, SETTLE, 2400)
        assert await read(dut, KVCO) == difference
        assert dut.icp.value.to_unsigned() == expected, "D %d, T %d" % (difference, target)

    # near D = 1000 and T = 4095 a product of 28 bits wraps to below T^2 at one
    # step; the stand-in counts a little under the D asked there
    loop.difference = 1023
    await write(dut, TARGET, 4095)
    await write(dut, MODE, START)
    await wait_state(dut, SETTLE, 2400)
    measured = await read(dut, KVCO)
    assert any(0 < measured ** 2 * (4 + j) * (5 + j) - 2 ** 28 < 4095 ** 2 for j in range(15)), measured
    assert dut.icp.value.to_unsigned() == pump_rule(measured, 4095) == 0
    loop.running = False


@cocotb.test()
async def flat_tuning_fails_search(dut):
    loop = await start(dut)
    watch = start_hold_watch(dut)
    loop.difference = 0
    await cold_start(dut)
    await wait_state(dut, SEARCH, 100)
    await wait_state(dut, KVCO_COUNT, 1200)
    await wait_state(dut, SEARCH, 1200)
    assert dut.search_fail.value == 0
    await wait_state(dut, SEARCH_FAIL, 2400)
    assert dut.search_fail.value == 1 and dut.hold.value.to_unsigned() == 2
    assert dut.slow_hold.value == 1
    status = await read(dut, STATUS)
    assert status & SEARCH_FAIL_BIT and (status >> 9) & 0xF == SEARCH_FAIL
    assert await read(dut, KVCO) == 0

    # the slow path stays held from START on, so the restarts skip the bias phase
    assert watch.states() == [WAIT, BIAS, SEARCH, KVCO_COUNT, SEARCH, KVCO_COUNT, SEARCH_FAIL], \
        watch.states()
    loop.running = False
    watch.running = False


@cocotb.test()
async def window_steps_band_then_restarts_search(dut):
    loop = await start(dut)
    steps = []

    # vctrl above its window while released: the ring is too slow
    loop.vwin_rule = lambda band, hold: (False, hold == 0 and band > 18)
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, BAND, 20)
    await write(dut, MODE, ENTRY)
    for expected in (19, 18):
        for wanted in (0, 2):
            for _ in range(200):
                await RisingEdge(dut.ref_clk)
                await ReadOnly()
                if state(dut) == SETTLE and dut.hold.value.to_unsigned() == wanted:
                    break
            else:
                raise AssertionError("hold word %d not seen in settling" % wanted)
        steps.append(dut.band.value.to_unsigned())
        assert steps[-1] == expected
    # the step can land anywhere in a window, so settling may take two
    await wait_state(dut, CENTRE, 600)
    assert dut.band.value.to_unsigned() == 18

    # always flagged: two steps, then a new search, and after two searches search_fail
    loop.vwin_rule = lambda band, hold: (False, hold == 0)
    await write(dut, MODE, ENTRY)
    await wait_state(dut, SEARCH, 600)
    await wait_state(dut, SETTLE, 2400)
    await wait_state(dut, SEARCH, 600)
    await wait_state(dut, SEARCH_FAIL, 3000)
    assert dut.search_fail.value == 1
    loop.running = False


# ----------------------------------------------------------------------------
# Bias phase before every search
# ----------------------------------------------------------------------------

BIAS_LENGTH = 65    # cycles in BIAS, hand-off to SEARCH included
FIRST_COUNT = 74    # cycles from entering BIAS to the first search count


class HoldWatch:
    """State, hold, slow_hold and the search count at every ref_clk cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []
        self.running = True

    async def run(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            counting = dut.measure_busy.value == 1 and dut.measure_counting.value == 1
            self.rows.append((state(dut), dut.hold.value.to_unsigned(), int(dut.slow_hold.value),
                              int(counting)))

    def states(self, after=0):
        seen = []
        for row in self.rows[after:]:
            if not seen or seen[-1] != row[0]:
                seen.append(row[0])
        return seen

    def bias_phases(self, after=0):
        """(entry, length, cycles to the first search count, held) of every BIAS visit."""
        phases = []
        rows = self.rows
        index = after
        while index < len(rows):
            if rows[index][0] != BIAS or (index > 0 and rows[index - 1][0] == BIAS):
                index += 1
                continue
            end = index
            while end < len(rows) and rows[end][0] == BIAS:
                end += 1
            held = all(row[1] == 2 and row[2] == 1 for row in rows[index:end])
            first = next((j - index for j in range(end, len(rows))
                          if rows[j][0] == SEARCH and rows[j][3] == 1), None)
            phases.append((index, end - index, first, held))
            index = end
        return phases


def start_hold_watch(dut):
    watch = HoldWatch(dut)
    cocotb.start_soon(watch.run())
    return watch


def check_restart_bias(watch, after, before):
    """One bias phase after row after, entered from state before with the slow path released."""
    phases = watch.bias_phases(after)
    assert len(phases) == 1, phases
    entry, length, first, held = phases[0]
    previous = watch.rows[entry - 1]
    assert previous[0] == before and previous[2] == 0, previous
    assert held, watch.rows[entry:entry + length]
    assert length == BIAS_LENGTH, length
    assert first == FIRST_COUNT, first
    assert watch.states(entry)[:2] == [BIAS, SEARCH], watch.states(entry)


@cocotb.test()
async def bias_after_loss_of_lock(dut):
    loop = await start(dut)
    watch = start_hold_watch(dut)
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, WINDOW, 32)
    await write(dut, MODE, ENTRY)
    await wait_state(dut, LOCKED, 300)
    await ClockCycles(dut.ref_clk, 40)
    assert dut.locked.value == 1 and dut.slow_hold.value == 0

    mark = len(watch.rows)
    loop.drop = 2
    await wait_state(dut, SEARCH, 200)
    await ClockCycles(dut.ref_clk, 2 * FIRST_COUNT)
    assert dut.lol.value == 1
    check_restart_bias(watch, mark, LOCKED)
    loop.running = False
    watch.running = False


@cocotb.test()
async def bias_after_trim_rail_restart(dut):
    loop, rule, watch = await rail_lock(dut)
    holds = start_hold_watch(dut)
    await ClockCycles(dut.ref_clk, 2)
    assert dut.slow_hold.value == 0

    await park_on_rail(dut, rule, watch, 63, BIAS)
    rule.hold(None)
    await wait_state(dut, SEARCH, 100)
    await ClockCycles(dut.ref_clk, 2 * FIRST_COUNT)
    assert dut.lol.value == 1 and len(watch.fired) == 1
    check_restart_bias(holds, 0, LOCKED)
    loop.running = False
    watch.running = False
    holds.running = False


@cocotb.test()
async def bias_after_settling_restart(dut):
    loop = await start(dut)
    watch = start_hold_watch(dut)

    # vctrl always above its window once released: two band steps, then a new search
    loop.vwin_rule = lambda band, hold: (False, hold == 0)
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, BAND, 20)
    await write(dut, MODE, ENTRY)
    await wait_state(dut, SEARCH, 800)
    await ClockCycles(dut.ref_clk, 2 * FIRST_COUNT)
    check_restart_bias(watch, 0, SETTLE)

    # the second search fails the same way; the third request gives up at once,
    # with no bias phase, since SEARCH_FAIL holds vctrl and the slow path itself
    await wait_state(dut, SEARCH_FAIL, 8000)
    await ClockCycles(dut.ref_clk, 2)
    assert watch.states()[-2:] == [SETTLE, SEARCH_FAIL], watch.states()
    assert len(watch.bias_phases()) == 2
    assert all(length == BIAS_LENGTH and first == FIRST_COUNT and held
               for _, length, first, held in watch.bias_phases())
    assert dut.search_fail.value == 1
    loop.running = False
    watch.running = False


@cocotb.test()
async def start_runs_one_bias_phase(dut):
    loop = await start(dut)
    watch = start_hold_watch(dut)
    await cold_start(dut)
    await wait_state(dut, LOCKED, 6000)

    # from waiting: exactly one bias phase, and the slow path was already held
    phases = watch.bias_phases()
    assert [(length, first, held) for _, length, first, held in phases] == \
        [(BIAS_LENGTH, FIRST_COUNT, True)], phases
    entry = phases[0][0]
    assert watch.rows[entry - 1][0] == WAIT and watch.rows[entry - 1][2] == 1
    assert watch.states(entry - 1)[:4] == [WAIT, BIAS, SEARCH, KVCO_COUNT]

    # from lock: the command's own bias phase, not a second one after it
    await ClockCycles(dut.ref_clk, 100)
    assert dut.slow_hold.value == 0
    mark = len(watch.rows)
    await write(dut, MODE, START)
    await wait_state(dut, KVCO_COUNT, 1200)
    phases = watch.bias_phases(mark)
    assert [(length, first, held) for _, length, first, held in phases] == \
        [(BIAS_LENGTH, FIRST_COUNT, True)], phases
    assert watch.states(mark)[:4] == [LOCKED, BIAS, SEARCH, KVCO_COUNT], watch.states(mark)
    loop.running = False
    watch.running = False


# ----------------------------------------------------------------------------
# LMS
# ----------------------------------------------------------------------------

async def reach_calibration(dut, loop, rule, n_int=25, k=3, m=5):
    loop.early_rule = rule
    await cold_start(dut, n_int, k, m)
    await wait_state(dut, CALIBRATE, 4000)


@cocotb.test()
async def lms_regressor_sign_at_25_6(dut):
    loop = await start(dut)

    # large residues early, small ones late: every update raises G
    def gain_low(code, edge):
        return code > dut.div_g.value.to_unsigned() / 512

    await reach_calibration(dut, loop, gain_low)
    trace = await trace_div(dut, 60)
    steps = [after - before for (_, _, before), (_, _, after) in zip(trace, trace[1:])]
    assert set(steps) == {0, STEP_COARSE}, steps
    assert steps.count(STEP_COARSE) >= 44
    assert all(steps[i:i + 5].count(0) == 1 for i in range(5, 50, 5)), steps

    # the other way round lowers G through every gear to the rail. Near the
    # rail the code no longer tells the residue, so the edge's own regressor
    # is read instead.
    def gain_high(code, edge):
        return dut.code_up.value == 0

    await write(dut, MODE, START)
    loop.early_rule = gain_high
    await wait_state(dut, CALIBRATE, 4000)
    assert dut.div_g.value.to_unsigned() == G_76
    trace = await trace_div(dut, 1000)
    steps = [before - after for (_, _, before), (_, _, after) in zip(trace, trace[1:])]
    nonzero = [step for step in steps if step]
    assert nonzero[:256] == [STEP_COARSE] * 256
    assert nonzero[256:384] == [STEP_MEDIUM] * 128
    assert set(nonzero[384:]) == {STEP_FINE}

    # 76 codes less 64 and 8 leaves 4, which the fine step takes in 256 updates
    assert len(nonzero) == 384 + 256
    await wait_state(dut, CAL_FAIL, 200)
    assert dut.div_g.value.to_unsigned() == 0 and dut.cal_fail.value == 1
    loop.running = False


@cocotb.test()
async def zero_numerator_keeps_lms_off(dut):
    loop = await start(dut)

    # early that would drive G hard if the LMS ran
    loop.early_rule = lambda code, edge: edge % 2
    await write(dut, G, 70 * 256 + 77)
    await cold_start(dut, 22, 0, 1)
    await wait_state(dut, LOCKED, 4000)
    assert dut.lms_on.value == 0
    trace = await trace_div(dut, 300)
    assert {g_word for _, _, g_word in trace} == {70 * 256 + 77}
    assert {code for _, code, _ in trace} == {0}
    assert {count for count, _, _ in trace} == {22}
    await ClockCycles(dut.ref_clk, 300)
    assert state(dut) == LOCKED and dut.locked.value == 1 and dut.cal_fail.value == 0
    loop.running = False


@cocotb.test()
async def near_integer_pattern_at_20_001(dut):
    loop = await start(dut)
    g_word = 47 * 256 + 160

    # trim converges on alternating decisions, then early stays high
    def rule(code, edge):
        return 1 if state(dut) == CALIBRATE else edge % 2

    await write(dut, G, g_word)
    await reach_calibration(dut, loop, rule, 20, 1, 1000)

    # A held early parks the trim on rail 0, which would restart acquisition
    # after a lock window, so the window is stretched past the trace.
    await write(dut, WINDOW, 0xFFFF)
    trace = await trace_div(dut, 1400)
    counts = [count for count, _, _ in trace]
    first = counts.index(19)
    assert counts[first - 1] == 21 and set(counts[first - 200:first - 1]) == {20}

    # released after a 21 once the LMS has settled, G then frozen
    end = first + counts[first:].index(20)
    assert end - first >= 384 + 2 * 64 and counts[end - 1] == 21
    assert set(counts[end:end + 500]) == {20}
    assert len({g_word for _, _, g_word in trace[end + 2:]}) == 1
    await wait_state(dut, LOCKED, 100)
    trace = trace[:end]
    pattern = trace[first:]

    # counts 19 and 21 alternate, the code after 19 carries the dithered G
    assert {count for count, _, _ in pattern} == {19, 21}
    assert all(a[0] != b[0] for a, b in zip(pattern, pattern[1:]))
    dither = 0
    high = 0
    for (count, code, _), (_, _, g_before) in zip(trace[first:], trace[first - 1:]):
        if count == 21:
            dither += g_before % 256
            expected = g_before // 256 + (dither >= 256)
            high += dither >= 256
            dither %= 256
            assert code == expected
        else:
            assert code == 0
    assert high > 0

    # early = 1: up after a G edge, down after a zero edge, two edges later,
    # with the gear counted in updates, until the LMS stops at settling
    changes = [trace[i][2] - trace[i - 1][2] for i in range(first + 2, len(trace))]
    updates = changes.index(0)
    assert updates >= 384 + 2 * 64 and not any(changes[updates:])
    for update in range(updates):
        step = STEP_COARSE if update < 256 else STEP_MEDIUM if update < 384 else STEP_FINE
        carried_g = trace[first + update][0] == 21
        assert changes[update] == (step if carried_g else -step), (update, changes[update])
    loop.running = False


# ----------------------------------------------------------------------------
# Duty-cycle corrector
# ----------------------------------------------------------------------------

def mode_fields(word):
    """(done, dcc_os, trim, DCC_OFF) from a MODE read."""
    return word >> 15, (word >> 10) & 0x1F, (word >> 4) & 0x3F, (word >> 3) & 1


@cocotb.test()
async def dcc_runs_while_the_loop_is_closed(dut):
    loop = await start(dut)
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, WINDOW, 0)
    await ClockCycles(dut.ref_clk, 64)
    assert dut.dcc_az.value == 0 and dut.dcc_clk.value == 0

    # entry starts the DCC, q = 0 raises both codes to the top
    await write(dut, MODE, ENTRY)
    await wait_state(dut, SETTLE, 8)
    for cycle in range(8):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if dut.dcc_az.value == 1:
            break
    else:
        raise AssertionError("dcc_az not raised within 8 cycles of settling")
    await ClockCycles(dut.ref_clk, 11 * DCC_SLOT + 8)
    assert state(dut) == SETTLE
    assert (number(dut.trim), number(dut.dcc_os), int(dut.dcc_az.value)) == (63, 31, 0)
    assert mode_fields(await read(dut, MODE)) == (1, 31, 63, 0)

    # DCC_OFF holds both codes whatever the comparator says
    dut.dcc_q.value = 1
    await write(dut, MODE, ENTRY | DCC_OFF)
    await ClockCycles(dut.ref_clk, 4 * 64)
    assert state(dut) == SETTLE
    assert (number(dut.trim), number(dut.dcc_os), int(dut.dcc_az.value), int(dut.dcc_clk.value)) == \
        (63, 31, 0, 0)
    assert mode_fields(await read(dut, MODE)) == (0, 31, 63, 1)

    # released, the whole sequence runs again, now down to 0
    await write(dut, MODE, ENTRY)
    await ClockCycles(dut.ref_clk, 8)
    assert dut.dcc_az.value == 1 and number(dut.dcc_os) == 16 and number(dut.trim) == 63
    await ClockCycles(dut.ref_clk, 11 * DCC_SLOT)
    assert mode_fields(await read(dut, MODE)) == (1, 0, 0, 0)

    # a START stops it with the codes held
    dut.dcc_q.value = 0
    await write(dut, MODE, START)
    await ClockCycles(dut.ref_clk, 4 * 64)
    assert state(dut) in (BIAS, SEARCH)
    assert (number(dut.trim), number(dut.dcc_os), int(dut.dcc_az.value), int(dut.dcc_clk.value)) == \
        (0, 0, 0, 0)
    assert mode_fields(await read(dut, MODE)) == (0, 0, 0, 0)
    loop.running = False

