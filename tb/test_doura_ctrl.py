# ----------------------------------------------------------------------------
# test_doura_ctrl.py   cocotb tests of doura_ctrl on Icarus
# ----------------------------------------------------------------------------

from math import gcd

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

NINT, K, M, COMMIT = 0x0, 0x1, 0x2, 0x3
BAND, ICP, G, BBTRIM = 0x4, 0x5, 0x6, 0x7
WINDOW, HOLD, MODE, STATUS = 0x8, 0x9, 0xA, 0xB
RUN_NINT, RUN_K, RUN_M, COUNT = 0xC, 0xD, 0xE, 0xF

REF_PERIOD_PS = 3200
G_76 = 76 * 256

OUTPUTS = ["reg_rdata", "band", "p", "s", "code", "icp", "bbtrim", "trim",
           "dcc_os", "hold", "dcc_az", "dcc_clk", "locked", "lol",
           "cal_fail", "search_fail"]

# round(76 a / 5) from a cleared accumulator at 25 + 3/5, as (P, S, code)
SEQUENCE_25_6 = [(8, 1, 0), (8, 2, 46), (8, 1, 15), (8, 2, 61), (8, 2, 30)]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

class DivClock:
    """div_clk at the reference rate, able to swallow or add edges."""

    def __init__(self, dut, offset_ps=1000):
        self.dut = dut
        self.offset_ps = offset_ps
        self.drop = 0
        self.extra = 0
        self.running = True

    async def run(self):
        self.dut.div_clk.value = 0
        await Timer(self.offset_ps, unit="ps")
        while self.running:
            if self.drop > 0:
                self.drop -= 1
                await Timer(REF_PERIOD_PS, unit="ps")
                continue
            self.dut.div_clk.value = 1
            await Timer(REF_PERIOD_PS // 2, unit="ps")
            self.dut.div_clk.value = 0
            if self.extra > 0:
                self.extra -= 1
                await Timer(REF_PERIOD_PS // 8, unit="ps")
                self.dut.div_clk.value = 1
                await Timer(REF_PERIOD_PS // 8, unit="ps")
                self.dut.div_clk.value = 0
                await Timer(REF_PERIOD_PS // 4, unit="ps")
            else:
                await Timer(REF_PERIOD_PS // 2, unit="ps")


def reference_sequence(n_int, k, m, g_raw, count):
    divisor = gcd(k, m)
    k, m = k // divisor, m // divisor
    residue = 0
    sequence = []
    for _ in range(count):
        code = min(127, (g_raw * residue + 128 * m) // (256 * m))
        n = n_int + (residue + k >= m)
        sequence.append((n // 3, n % 3, code))
        residue = (residue + k) % m
    return sequence


async def start(dut):
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    for name in ["early", "dcc_q", "vwin_low", "vwin_high"]:
        getattr(dut, name).value = 0
    Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start()
    div = DivClock(dut)
    cocotb.start_soon(div.run())
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    return div


async def write(dut, addr, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = addr
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0


async def read(dut, addr):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = addr
    await Timer(1, unit="ps")
    return dut.reg_rdata.value.to_unsigned()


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
    return (await read(dut, RUN_NINT), await read(dut, RUN_K), await read(dut, RUN_M))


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


async def window_start(dut):
    for _ in range(100):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if dut.window_cycles.value.to_unsigned() == 2:
            return
    raise AssertionError("no lock window started")


def is_rotation(sequence, period):
    return any(all(sequence[i] == period[(i + shift) % len(period)]
                   for i in range(len(sequence)))
               for shift in range(len(period)))


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    for name in ["early", "dcc_q", "vwin_low", "vwin_high"]:
        getattr(dut, name).value = 0
    dut.div_clk.value = 0
    await Timer(1, unit="ns")

    # Asserted, no clock yet
    for name in OUTPUTS:
        value = getattr(dut, name).value
        assert value.is_resolvable, "%s is %s in reset" % (name, value)

    Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start()
    div = DivClock(dut)
    cocotb.start_soon(div.run())
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 8)

    # Released, every address read back
    for addr in range(16):
        dut.reg_addr.value = addr
        await Timer(1, unit="ps")
        for name in OUTPUTS:
            value = getattr(dut, name).value
            assert value.is_resolvable, "%s is %s after reset (addr %d)" % (name, value, addr)
        await FallingEdge(dut.ref_clk)

    assert (await running(dut)) == (20, 0, 1)
    assert dut.hold.value.to_unsigned() == 2
    assert (dut.p.value.to_unsigned(), dut.s.value.to_unsigned()) == (6, 2)
    div.running = False


@cocotb.test()
async def sequence_at_25_6(dut):
    div = await start(dut)
    sequence = await sequence_after_load(dut, lambda: commit(dut, 25, 3, 5), 15)
    assert sequence == SEQUENCE_25_6 * 3
    assert sequence == reference_sequence(25, 3, 5, G_76, 15)
    assert sum(3 * p + s for p, s, _ in sequence) == 128 * 3
    div.running = False


@cocotb.test()
async def same_sequence_for_3_5_and_6_10(dut):
    div = await start(dut)
    first = await sequence_after_load(dut, lambda: commit(dut, 25, 3, 5), 10)
    assert (await running(dut)) == (25, 3, 5)
    second = await sequence_after_load(dut, lambda: commit(dut, 25, 6, 10), 10)
    assert (await running(dut)) == (25, 3, 5)
    assert first == second == SEQUENCE_25_6 * 2
    div.running = False


@cocotb.test()
async def zero_numerator_gives_code_zero(dut):
    div = await start(dut)
    sequence = await sequence_after_load(dut, lambda: commit(dut, 22, 0, 7), 8)
    assert (await running(dut)) == (22, 0, 1)
    assert sequence == [(7, 1, 0)] * 8
    div.running = False


@cocotb.test()
async def refused_writes_leave_running_ratio(dut):
    div = await start(dut)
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

    # Edges of the range are accepted and clear the error
    for n_int, k, m, reduced in [(25, 6, 10, (25, 3, 5)), (20, 0, 9, (20, 0, 1)),
                                 (24, 1022, 1023, (24, 1022, 1023))]:
        assert await commit(dut, n_int, k, m) == 0
        assert (await running(dut)) == reduced
        assert not (await read(dut, STATUS)) & 1
    div.running = False


@cocotb.test()
async def review_cases_reach_target(dut):
    div = await start(dut)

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
    div.running = False


@cocotb.test()
async def gcd_reduction(dut):
    div = await start(dut)
    cases = [(6, 10), (512, 1022), (3, 6), (341, 1023), (37, 74), (999, 1000),
             (96, 128), (1, 1023), (510, 1020)]
    for k, m in cases:
        assert await commit(dut, 24, k, m) == 0
        divisor = gcd(k, m)
        assert (await running(dut)) == (24, k // divisor, m // divisor), "%d/%d" % (k, m)
    div.running = False


@cocotb.test()
async def codes_follow_model(dut):
    div = await start(dut)
    await write(dut, G, 81 * 256 + 128)
    sequence = await sequence_after_load(dut, lambda: commit(dut, 23, 17, 64), 70)
    assert sequence == reference_sequence(23, 17, 64, 81 * 256 + 128, 70)

    # Largest G saturates at 127
    await write(dut, G, 0x7FFF)
    sequence = await sequence_after_load(dut, lambda: commit(dut, 24, 1022, 1023), 4)
    assert sequence == reference_sequence(24, 1022, 1023, 0x7FFF, 4)
    assert max(code for _, _, code in sequence) == 127
    div.running = False


@cocotb.test()
async def preset_entry(dut):
    div = await start(dut)
    assert dut.hold.value.to_unsigned() == 2
    assert await read(dut, MODE) == 0
    assert await commit(dut, 25, 3, 5) == 0

    await write(dut, BAND, 41)
    await write(dut, ICP, 5)
    await write(dut, BBTRIM, 17)
    await write(dut, G, 100 * 256)
    await write(dut, HOLD, 3)
    assert dut.hold.value.to_unsigned() == 3

    sequence = await sequence_after_load(dut, lambda: write(dut, MODE, 1), 5)
    assert dut.hold.value.to_unsigned() == 0
    assert dut.band.value.to_unsigned() == 41
    assert dut.icp.value.to_unsigned() == 5
    assert dut.bbtrim.value.to_unsigned() == 17
    assert await read(dut, MODE) == 1
    assert sequence == reference_sequence(25, 3, 5, 100 * 256, 5)
    assert [code for _, _, code in sequence] == [0, 60, 20, 80, 40]

    # Open loop again by a HOLD write
    await write(dut, HOLD, 1)
    assert dut.hold.value.to_unsigned() == 1
    div.running = False


@cocotb.test()
async def lock_detect(dut):
    div = await start(dut)
    assert await commit(dut, 25, 3, 5) == 0
    await write(dut, WINDOW, 32)
    assert not dut.locked.value
    await write(dut, MODE, 1)

    await ClockCycles(dut.ref_clk, 70)
    assert dut.locked.value == 1 and dut.lol.value == 0
    assert await read(dut, COUNT) == 32

    # One swallowed edge is inside the tolerance
    div.drop = 1
    counts = set()
    for _ in range(70):
        await RisingEdge(dut.ref_clk)
        counts.add(dut.window_count.value.to_unsigned())
        assert dut.lol.value == 0 and dut.locked.value == 1
    assert 31 in counts

    # Two in one window
    await window_start(dut)
    div.drop = 2
    await ClockCycles(dut.ref_clk, 40)
    assert dut.lol.value == 1 and dut.locked.value == 0
    assert await read(dut, COUNT) == 30
    assert (await read(dut, STATUS)) & 0b1100 == 0b1000

    # Count recovers
    await ClockCycles(dut.ref_clk, 70)
    assert dut.locked.value == 1 and dut.lol.value == 0

    # Two extra edges in one window
    await window_start(dut)
    div.extra = 2
    await ClockCycles(dut.ref_clk, 40)
    assert dut.lol.value == 1 and dut.locked.value == 0
    assert await read(dut, COUNT) == 34
    await ClockCycles(dut.ref_clk, 70)
    assert dut.locked.value == 1 and dut.lol.value == 0

    # Stopped div_clk
    div.running = False
    await ClockCycles(dut.ref_clk, 70)
    assert dut.lol.value == 1 and dut.locked.value == 0
