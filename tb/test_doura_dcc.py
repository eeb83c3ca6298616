# ----------------------------------------------------------------------------
# test_doura_dcc.py   cocotb unit tests of doura_dcc on Icarus
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]

REF_PERIOD_PS = 3200
SLOT          = 32
ZERO_STEPS    = 5
SEARCH_STEPS  = 6
Q_DELAY_PS    = 200

RESET_OUTPUTS = {"trim": 32, "dcc_os": 16, "dcc_az": 0, "dcc_clk": 0, "done": 0}


def output_ports():
    text = (ROOT / "rtl" / "doura_dcc.sv").read_text()
    header = text[text.index("module doura_dcc"):text.index(");")]
    names = re.findall(r"output\s+logic\s*(?:\[\d+:\d+\])?\s*(\w+)", header)
    if not names:
        raise AssertionError("no output found in the doura_dcc port list")
    return names


def unknown_bits(dut, names):
    found = []
    for name in names:
        text = str(getattr(dut, name).value).lower()
        if any(bit not in "01" for bit in text):
            found.append("%s=%s" % (name, text))
    return found


def number(handle):
    value = handle.value
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


# ----------------------------------------------------------------------------
# Scripted comparator
# ----------------------------------------------------------------------------

class Comparator:
    """Answers each dcc_clk rise with rule(dut) after Q_DELAY_PS, and logs
    (ref cycle, az, trim, dcc_os, q) of every strobe and the cycle of every
    done change."""

    def __init__(self, dut, rule):
        self.dut = dut
        self.rule = rule
        self.strobes = []
        self.done_changes = []
        self.az_changes = []
        self.cycle = 0
        self.running = True

    async def run(self):
        dut = self.dut
        clock_before = 0
        done_before = 0
        az_before = 0
        while self.running:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            clock = int(dut.dcc_clk.value)
            done = int(dut.done.value)
            az = int(dut.dcc_az.value)
            if done != done_before:
                self.done_changes.append((self.cycle, done))
            if az != az_before:
                self.az_changes.append((self.cycle, az))
            done_before, az_before = done, az
            if clock and not clock_before:
                q = int(self.rule(dut))
                self.strobes.append((self.cycle, az, number(dut.trim), number(dut.dcc_os), q))
                await Timer(Q_DELAY_PS, unit="ps")
                dut.dcc_q.value = q
            clock_before = clock


async def powered(dut, rule, start=0):
    dut.rst_n.value = 0
    dut.start.value = start
    dut.dcc_q.value = 0
    Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start()
    comparator = Comparator(dut, rule)
    cocotb.start_soon(comparator.run())
    await ClockCycles(dut.ref_clk, 4)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    return comparator


async def run_start(dut, comparator):
    """Raise start and return the comparator cycle at which it was raised."""
    await FallingEdge(dut.ref_clk)
    dut.start.value = 1
    return comparator.cycle


async def until_done(dut, limit=(ZERO_STEPS + SEARCH_STEPS + 2) * SLOT):
    for _ in range(limit):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if dut.done.value == 1:
            return
    raise AssertionError("done not raised within %d cycles" % limit)


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    outputs = output_ports()
    assert set(outputs) == set(RESET_OUTPUTS), outputs
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.dcc_q.value = 0
    await Timer(1, unit="ns")
    assert not unknown_bits(dut, outputs), unknown_bits(dut, outputs)

    comparator = await powered(dut, lambda dut: 0)
    assert not unknown_bits(dut, outputs), unknown_bits(dut, outputs)
    for name, value in RESET_OUTPUTS.items():
        assert number(getattr(dut, name)) == value, name

    # a reset in the middle of the search
    await run_start(dut, comparator)
    await ClockCycles(dut.ref_clk, 7 * SLOT + 20)
    assert number(dut.trim) != 32
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert not unknown_bits(dut, outputs), unknown_bits(dut, outputs)
    for name, value in RESET_OUTPUTS.items():
        assert number(getattr(dut, name)) == value, name


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

@cocotb.test()
async def decisions_every_slot(dut):
    comparator = await powered(dut, lambda dut: 0)
    raised = await run_start(dut, comparator)
    await until_done(dut)
    await ClockCycles(dut.ref_clk, 4 * SLOT)
    strobes = comparator.strobes

    # five auto-zero decisions, six search decisions, then tracking
    assert [az for _, az, _, _, _ in strobes[:12]] == [1] * 5 + [0] * 7, strobes[:12]
    gaps = {b[0] - a[0] for a, b in zip(strobes, strobes[1:])}
    assert gaps == {SLOT}, gaps

    # az rises 3 cycles after start is raised, the first strobe 4 cycles before the slot ends
    first_az = comparator.az_changes[0]
    assert first_az[1] == 1 and first_az[0] - raised == 3, (raised, comparator.az_changes)
    assert strobes[0][0] - first_az[0] == SLOT - 4, (first_az, strobes[0])

    # az falls and done rises at the decision after the 5th and 11th strobes
    az_fall = comparator.az_changes[1]
    assert az_fall == (strobes[4][0] + 4, 0), (az_fall, strobes[4])
    assert comparator.done_changes[0] == (strobes[10][0] + 4, 1), (comparator.done_changes, strobes[10])

    # dcc_clk is high for exactly one cycle
    await RisingEdge(dut.dcc_clk)
    await FallingEdge(dut.dcc_clk)
    high = 0
    for _ in range(SLOT + 2):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        high += int(dut.dcc_clk.value)
    assert high == 1, high


# ----------------------------------------------------------------------------
# Search polarity and known answers
# ----------------------------------------------------------------------------

async def searched(dut, rule):
    comparator = await powered(dut, rule)
    await run_start(dut, comparator)
    await until_done(dut)
    return comparator


@cocotb.test()
async def q_low_raises_both_codes(dut):
    comparator = await searched(dut, lambda dut: 0)
    strobes = comparator.strobes
    assert [s[3] for s in strobes[:5]] == [16, 24, 28, 30, 31], strobes[:5]
    assert [s[2] for s in strobes[5:11]] == [32, 48, 56, 60, 62, 63], strobes[5:11]
    assert (number(dut.dcc_os), number(dut.trim)) == (31, 63)


@cocotb.test()
async def q_high_lowers_both_codes(dut):
    comparator = await searched(dut, lambda dut: 1)
    strobes = comparator.strobes
    assert [s[3] for s in strobes[:5]] == [16, 8, 4, 2, 1], strobes[:5]
    assert [s[2] for s in strobes[5:11]] == [32, 16, 8, 4, 2, 1], strobes[5:11]
    assert (number(dut.dcc_os), number(dut.trim)) == (0, 0)


@cocotb.test()
async def search_finds_the_flip(dut):
    # q = 1 above a flip code, as for a comparator whose threshold falls with dcc_os
    def flips(os_flip, trim_flip):
        def rule(dut):
            if dut.dcc_az.value == 1:
                return number(dut.dcc_os) > os_flip
            return number(dut.trim) > trim_flip
        return rule

    comparator = await searched(dut, flips(21, 40))
    assert (number(dut.dcc_os), number(dut.trim)) == (21, 40), comparator.strobes

    comparator.rule = flips(6, 27)
    await FallingEdge(dut.ref_clk)
    dut.start.value = 0
    await ClockCycles(dut.ref_clk, 4)
    await run_start(dut, comparator)
    await until_done(dut)
    assert (number(dut.dcc_os), number(dut.trim)) == (6, 27), comparator.strobes[-6:]


# ----------------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------------

@cocotb.test()
async def tracking_steps_on_two_agreeing_decisions(dut):
    script = []

    def rule(dut):
        if dut.dcc_az.value == 1:
            return number(dut.dcc_os) > 16
        if dut.done.value == 0:
            return number(dut.trim) > 30
        return script.pop(0) if script else 0

    comparator = await searched(dut, rule)
    assert number(dut.trim) == 30

    # (decisions, trim after them)
    steps = [([1, 0, 1, 0, 1, 0], 30), ([1, 1], 29), ([0, 1, 1], 28), ([1, 1, 1], 27),
             ([0, 0], 28), ([1, 0, 0, 1], 29)]
    for decisions, expected in steps:
        script.extend(decisions)
        for _ in decisions:
            await RisingEdge(dut.dcc_clk)
        await ClockCycles(dut.ref_clk, SLOT // 2)
        assert number(dut.trim) == expected, (decisions, number(dut.trim), comparator.strobes[-8:])


@cocotb.test()
async def tracking_saturates(dut):
    comparator = await searched(dut, lambda dut: 0)
    assert number(dut.trim) == 63
    await ClockCycles(dut.ref_clk, 6 * SLOT)
    assert number(dut.trim) == 63
    assert all(strobe[2] == 63 for strobe in comparator.strobes[11:])


# ----------------------------------------------------------------------------
# start
# ----------------------------------------------------------------------------

@cocotb.test()
async def low_start_holds_the_codes(dut):
    comparator = await searched(dut, lambda dut: number(dut.trim) > 45 if dut.dcc_az.value == 0
                                else number(dut.dcc_os) > 12)
    assert (number(dut.dcc_os), number(dut.trim)) == (12, 45)
    await FallingEdge(dut.ref_clk)
    dut.start.value = 0
    await ClockCycles(dut.ref_clk, 4)
    count = len(comparator.strobes)
    await ClockCycles(dut.ref_clk, 4 * SLOT)
    assert len(comparator.strobes) == count
    assert (number(dut.dcc_os), number(dut.trim), int(dut.dcc_az.value), int(dut.dcc_clk.value),
            int(dut.done.value)) == (12, 45, 0, 0, 0)

    # a new rise runs the whole sequence again
    await run_start(dut, comparator)
    await ClockCycles(dut.ref_clk, 8)
    assert int(dut.dcc_az.value) == 1 and number(dut.dcc_os) == 16 and number(dut.trim) == 45
    await until_done(dut)
    assert len(comparator.strobes) == count + 11


@cocotb.test()
async def start_high_out_of_reset_runs(dut):
    comparator = await powered(dut, lambda dut: 0, start=1)
    await until_done(dut)
    assert (number(dut.dcc_os), number(dut.trim)) == (31, 63)
    assert len(comparator.strobes) == 11
