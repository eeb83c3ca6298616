# ----------------------------------------------------------------------------
# logic_support.py   Registers, plants and expectations for the logic bench
# ----------------------------------------------------------------------------

import copy
import math
import re

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

from closed_loop import ROOT, ClosedLoop
from measure import lock
from model.params import PUMP_CODES, CornerParams
from model.plant import Event, Plant, pfd_skew
from registers import read, write

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

NINT, K, M, COMMIT = 0x0, 0x1, 0x2, 0x3
BAND, ICP, G, BBTRIM = 0x4, 0x5, 0x6, 0x7
WINDOW, HOLD, MODE, STATUS = 0x8, 0x9, 0xA, 0xB
TARGET, KVCO, COUNT, MEASURE = 0xC, 0xD, 0xE, 0xF

ENTRY, START = 0x1, 0x2

WAIT, BIAS, SEARCH, KVCO_COUNT, SETTLE = 0, 1, 2, 3, 4
CENTRE, CALIBRATE, LOCKED, SEARCH_FAIL, CAL_FAIL = 5, 6, 7, 8, 9
COLD_ORDER = [BIAS, SEARCH, KVCO_COUNT, SETTLE, CENTRE, CALIBRATE, LOCKED]

RATIO_ERROR_BIT, BUSY_BIT, LOCKED_BIT, LOL_BIT = 0, 1, 2, 3
CAL_FAIL_BIT, SEARCH_FAIL_BIT, PATTERN_BIT = 4, 5, 15

G_ONE          = 256
G_RESET        = 76 * G_ONE
WINDOW_RESET   = 256
GAIN_TARGET    = 119
SEARCH_CYCLES  = 128
KVCO_CYCLES    = 512
PARK_ADDRESS   = COUNT     # never STATUS, whose read clears lol

# Reset value of every output
RESET_OUTPUTS = {
    "band": 32, "p": 6, "s": 2, "code": 0, "icp": 3, "bbtrim": 32, "trim": 32,
    "dcc_os": 16, "hold": 2, "slow_hold": 1, "dcc_az": 0, "dcc_clk": 0,
    "locked": 0, "lol": 0, "cal_fail": 0, "search_fail": 0,
}

CORNER_FILES = {corner: ROOT / "model" / "corners" / f"{corner}.json" for corner in ("tt", "ss", "ff")}
STAND_IN = ROOT / "tests" / "cases" / "corner_synthetic.json"


def number(value):
    """Unsigned value of a resolvable bit or vector."""
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def status_state(status):
    return (status >> 9) & 0xF


def bit(word, index):
    return (word >> index) & 1


# ----------------------------------------------------------------------------
# Register port
# ----------------------------------------------------------------------------

async def commit(dut, n_int, k, m, limit=200):
    """Write and commit a ratio, return the error bit once the commit is done."""
    for addr, value in ((NINT, n_int), (K, k), (M, m), (COMMIT, 1)):
        await write(dut, addr, value)
    for _ in range(limit):
        status = await read(dut, COMMIT)
        if not bit(status, BUSY_BIT):
            return bit(status, RATIO_ERROR_BIT)
    raise AssertionError("commit still busy after %d reads" % limit)


async def running_ratio(dut):
    return (await read(dut, NINT), await read(dut, K), await read(dut, M))


# ----------------------------------------------------------------------------
# Reset and harness
# ----------------------------------------------------------------------------

def output_ports():
    """Output names of doura_ctrl, read from its port list."""
    text = (ROOT / "rtl" / "doura_ctrl.sv").read_text()
    header = text[text.index("module doura_ctrl"):text.index(");")]
    names = re.findall(r"output\s+logic\s*(?:\[\d+:\d+\])?\s*(\w+)", header)
    if not names:
        raise AssertionError("no output found in the doura_ctrl port list")
    return names


def unknown_bits(dut, names):
    """Outputs holding an X or Z bit, as name=value."""
    found = []
    for name in names:
        text = str(getattr(dut, name).value).lower()
        if any(digit not in "01" for digit in text):
            found.append("%s=%s" % (name, text))
    return found


def wrong_reset_values(dut):
    wrong = []
    for name, value in RESET_OUTPUTS.items():
        held = getattr(dut, name).value
        if not held.is_resolvable or number(held) != value:
            wrong.append("%s=%s" % (name, held))
    return wrong


def idle_inputs(dut):
    dut.rst_n.value = 0
    dut.reg_addr.value = PARK_ADDRESS
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0


async def power_up(dut, plant):
    """Reset with the plant running, then release. Returns the harness."""
    idle_inputs(dut)
    harness = ClosedLoop(dut, plant)
    cocotb.start_soon(harness.run())
    await ClockCycles(dut.ref_clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    return harness


# ----------------------------------------------------------------------------
# Corner parameters and plant variants
# ----------------------------------------------------------------------------

def load_corner(corner):
    """Parameters of a corner and whether they came from its own file."""
    path = CORNER_FILES[corner]
    if path.exists():
        return CornerParams.load(path), True
    return CornerParams.load(STAND_IN), False


def rebuilt(params):
    params._build_curves()
    return params


def vco_scaled(params, factor):
    """Every band's frequency times factor."""
    scaled = copy.deepcopy(params)
    scaled.vco_freq = [[factor * f for f in row] for row in scaled.vco_freq]
    scaled.vco_coarse_freq = [factor * f for f in scaled.vco_coarse_freq]
    return rebuilt(scaled)


def reach_scaled(params, factor):
    """Each measured band's swing about its vmid frequency times factor."""
    scaled = copy.deepcopy(params)
    rows = []
    for band, row in zip(scaled.vco_bands, scaled.vco_freq):
        middle = params.frequency(band, params.vmid)
        rows.append([middle + factor * (f - middle) for f in row])
    scaled.vco_freq = rows
    return rebuilt(scaled)


def dtc_scaled(params, factor):
    """DTC delays scaled about code 0."""
    scaled = copy.deepcopy(params)
    first = scaled.dtc_delay[0]
    scaled.dtc_delay = [first + factor * (delay - first) for delay in scaled.dtc_delay]
    return scaled


def sampler_shifted(params, offset):
    """Sampler threshold moved by offset at every trim code."""
    shifted = copy.deepcopy(params)
    shifted.sampler_trim = [threshold + offset for threshold in shifted.sampler_trim]
    return shifted


class BenchPlant(Plant):
    """The model plant, with a sampler that can be stuck at one decision and
    a lock point that can be moved."""

    stuck_early = None
    lock_shift = 0.0

    def _on_early(self, ref_time):
        if self.stuck_early is None:
            return super()._on_early(ref_time)
        return Event("early", self.time, int(self.stuck_early))

    def shift_lock_point(self, offset):
        """Move the PFD's balance, and so the loop's lock point, by offset (fb later)."""
        skew = pfd_skew(self.params) + offset
        self._ref_delay = max(skew, 0.0)
        self._fb_delay = max(-skew, 0.0)
        self.lock_shift = offset


def new_plant(params):
    return BenchPlant(params, band=32, vctrl=params.vmid, first_ref=1e-9)


# ----------------------------------------------------------------------------
# Expected figures
# ----------------------------------------------------------------------------

def ratio_value(n_int, k, m):
    return n_int + k / m


def reduced(n_int, k, m):
    if k == 0:
        return n_int, 0, 1
    divisor = math.gcd(k, m)
    return n_int, k // divisor, m // divisor


def gain_target(params, ratio):
    """T_vco / t_lsb in codes."""
    return 1 / (ratio * params.f_ref * params.dtc_lsb())


def search_counts(params, ratio):
    """Expected 128-cycle count of every band at vmid."""
    return [SEARCH_CYCLES * params.frequency(band, params.vmid) / (ratio * params.f_ref)
            for band in range(64)]


def bands_allowed(params, ratio):
    """Bands the search may keep.

    Each measured count is the true count rounded either way, so a band
    whose count lies within 2 of the best band's distance from 128 can win.
    """
    distances = [abs(count - SEARCH_CYCLES) for count in search_counts(params, ratio)]
    best = min(distances)
    return [band for band, distance in enumerate(distances) if distance <= best + 2]


def count_differences(params, band, ratio):
    """Every D = count(vmh) - count(vml) that a 512-cycle count can give."""
    counts = []
    for vctrl in (params.vmh, params.vml):
        edges = KVCO_CYCLES * params.frequency(band, vctrl) / (ratio * params.f_ref)
        low = math.floor(edges)
        counts.append({low} if edges == low else {low, low + 1})
    return sorted({high - low for high in counts[0] for low in counts[1]})


def pump_rule(difference, target=GAIN_TARGET):
    """Step k up while T^2 > D^2 (4 + k)(5 + k)."""
    difference = min(difference, 1023)
    code = 0
    while code < PUMP_CODES - 1 and target * target > difference * difference * (4 + code) * (5 + code):
        code += 1
    return code


def presets(params, ratio):
    """Band, pump code and G word for a preset entry at a ratio."""
    band = min(range(64), key=lambda b: abs(params.frequency(b, params.vmid) - ratio * params.f_ref))
    difference = round(KVCO_CYCLES * (params.frequency(band, params.vmh) - params.frequency(band, params.vml))
                       / (ratio * params.f_ref))
    return band, pump_rule(max(difference, 1)), round(gain_target(params, ratio) * G_ONE)


def boundary_ratio(params, middle=22.8):
    """The ratio halfway between two bands, at the boundary nearest middle.

    Halfway is the geometric mean of the two bands' frequencies at vmid, so
    after the search vctrl lies about half a band step from vmid in either
    band. Returns the lower band and the ratio as N_int + K/1000.
    """
    target = middle * params.f_ref
    best = None
    for band in range(63):
        boundary = (params.frequency(band, params.vmid) * params.frequency(band + 1, params.vmid)) ** 0.5
        if best is None or abs(boundary - target) < abs(best[1] - target):
            best = (band, boundary)
    band, boundary = best
    n_int, k = divmod(round(1000 * boundary / params.f_ref), 1000)
    return band, (n_int, k, 1000)


def vctrl_for(params, band, frequency):
    """vctrl at which a band runs at frequency, by bisection over the vctrl window."""
    low, high = params.vwin_low, params.vwin_high
    rising = params.frequency(band, high) > params.frequency(band, low)
    for _ in range(60):
        middle = (low + high) / 2
        if (params.frequency(band, middle) < frequency) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def near_integer(k, m):
    return k != 0 and 16 * min(k, m - k) < m


def pattern_counts(n_int, k, m):
    centre = n_int + (2 * k > m)
    return {centre - 1, centre + 1}


def count_errors(counts, n_int, k, m):
    """Misses of the divider counts against the ratio.

    Every count must be N_int or N_int + 1. Where m counts fit, every m in a
    row must sum to m N_int + k, and otherwise the carries must lie within
    one of len(counts) k / m.
    """
    counts = [int(count) for count in counts]
    if len(counts) >= m:
        return lock.count_misses(counts, n_int, k, m)
    wrong = sum(1 for count in counts if count not in (n_int, n_int + 1))
    carries = sum(1 for count in counts if count == n_int + 1)
    if abs(carries - len(counts) * k / m) >= 1:
        wrong += 1
    return wrong


# ----------------------------------------------------------------------------
# Sequencer monitor
# ----------------------------------------------------------------------------

class Monitor:
    """Follows the sequencer every ref_clk cycle from its start."""

    def __init__(self, dut):
        self.dut = dut
        self.cycle = 0
        self.visits = []
        self.locked_at = None
        self.kvco_band = None
        self.settle_bands = []
        self.pattern_counts = set()
        self.g_at_locked = None
        self.early = []
        self.fired = []
        self.rail_run = 0
        self.rail_longest = 0
        self.running = True

    def state(self):
        return self.dut.state.value.to_unsigned()

    def first(self, state, after=0):
        for seen, cycle in self.visits:
            if seen == state and cycle >= after:
                return cycle
        return None

    def states(self):
        return [state for state, _ in self.visits]

    async def run(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            now = self.state()
            if not self.visits or self.visits[-1][0] != now:
                self.visits.append((now, self.cycle))
                if now == LOCKED and self.g_at_locked is None:
                    self.g_at_locked = number(dut.div_g.value)
            self.early = self.early[-255:] + [number(dut.early_sample.value)]
            band = dut.band.value.to_unsigned()
            if now == KVCO_COUNT:
                self.kvco_band = band
            if now == SETTLE and (not self.settle_bands or self.settle_bands[-1] != band):
                self.settle_bands.append(band)
            if dut.pattern_active.value == 1:
                self.pattern_counts.add(3 * dut.p.value.to_unsigned() + dut.s.value.to_unsigned())
            if self.locked_at is None and dut.locked.value == 1:
                self.locked_at = self.cycle
            if dut.trim_lost.value == 1:
                self.fired.append(self.cycle)
            trim = dut.bbtrim.value.to_unsigned()
            if dut.centred_ref.value == 1 and trim in (0, 63):
                self.rail_run += 1
                self.rail_longest = max(self.rail_longest, self.rail_run)
            else:
                self.rail_run = 0

    async def until(self, predicate, limit):
        """Waits up to limit cycles for predicate(self) and returns whether it held."""
        for _ in range(limit):
            if predicate(self):
                return True
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
        return predicate(self)


def start_monitor(dut):
    monitor = Monitor(dut)
    cocotb.start_soon(monitor.run())
    return monitor
