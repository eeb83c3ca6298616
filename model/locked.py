# ----------------------------------------------------------------------------
# locked.py   Locked loop cycle by cycle, heating and supply runs
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import analysis, loop_math
from .accumulator import Accumulator, gain_word, split
from .params import BANDS, SLOW_TEMPS
from .plant import _GAUSS, Plant, pfd_skew

STEP_FINE     = 4        # the LMS's fine step in G words (2^-6 codes)
TRIM_TOP      = 63
COUNT_WINDOW  = 512      # reference cycles of each K_vco count
LOCK_WINDOW   = 2e-12    # |fb - ref| that the loop bench takes as locked
SETTLE        = 20e-6    # locked at the start temperature before the ramp
HEAT_TIME     = 1e-3     # one end of the range to the other
SUPPLY_STEP   = 10e-3
SUPPLY_AFTER  = 30e-6    # run on after the supply step


# ----------------------------------------------------------------------------
# Locked logic
# ----------------------------------------------------------------------------

class LockedLogic:
    """The logic's div_clk side once locked: accumulator, LMS at its fine step, centring.

    fall() is one div_clk falling edge. It takes the sampler's decision on
    the edge that carried the present code, steps the trim and G, and
    returns the count and code of the next edge.
    """

    def __init__(self, ratio, g_word, bbtrim, lms=True):
        n_int, k, m = ratio
        self.accumulator = Accumulator(n_int, k, m, g_word)
        self.bbtrim = bbtrim
        self.lms = lms and self.accumulator.k != 0
        self.pending = self._step()

    @property
    def g_word(self):
        return self.accumulator.g_word

    def _step(self):
        accumulator = self.accumulator
        twice, m = 2 * accumulator.residue, accumulator.m
        count, code = accumulator.step()
        return count, code, twice > m - 1, twice != m - 1

    def fall(self, early):
        _, _, up, eligible = self.pending
        following = self._step()
        if early not in (0, 1):
            raise ValueError(f"sampler decision {early!r}")
        self.bbtrim = max(0, self.bbtrim - 1) if early else min(TRIM_TOP, self.bbtrim + 1)
        if self.lms and eligible:
            step = STEP_FINE if early == up else -STEP_FINE
            self.accumulator.g_word = max(0, self.accumulator.g_word + step)
        self.pending = following
        return following[0], following[1]


def drive_locked(plant, logic, until, temperature=None):
    """Run the edge plant with the locked logic acting on every div_clk falling edge.

    temperature(t), where given, is applied at every reference edge.
    """
    early = 0
    while plant.time < until:
        event = plant.next_event()
        if event.kind == "ref_rise" and temperature is not None:
            plant.temperature = temperature(plant.time)
        elif event.kind == "early":
            early = event.value
        elif event.kind == "div_fall":
            count, code = logic.fall(early)
            plant.p, plant.s = split(count)
            plant.code = code
            plant.bbtrim = logic.bbtrim
    return plant


# ----------------------------------------------------------------------------
# Cycle-by-cycle loop
# ----------------------------------------------------------------------------

@dataclass
class Cycle:
    error:       float
    vctrl:       float
    vfix:        float
    temperature: float
    early:       int
    code:        int


class Slip(RuntimeError):
    pass


class CycleLoop:
    """The edge plant's equations stepped one reference period at a time.

    The divided edge is placed by the VCO phase at the reference edge and
    the frequency there. The pump's charge, worked out from the same PFD
    timing and currents as the edge plant, lands on C2 at the PFD's reset,
    and the filter, VCO phase and vfix run exactly between reference edges.
    The pulse is short against the filter's pole (tens of ps against
    tens of ns), which is what the step leaves out.
    """

    def __init__(self, params, logic, *, band, icp, vctrl, zero, vfix, temperature, target,
                 theta=0.0, start=0.0, slow_hold=0):
        if not params.has_slow:
            raise ValueError("the cycle loop needs the slow path's parameters")
        self.params = params
        self.logic = logic
        self.band = band
        self.icp = icp
        self.vctrl = float(vctrl)
        self.zero = float(zero)
        self.vfix = float(vfix)
        self.temperature = float(temperature)
        self.supply = 0.0
        self.slow_hold = slow_hold
        self.time = float(start)
        self.theta = float(theta)
        self.target = float(target)
        self.count, self.code = logic.pending[:2]

        self._c_total = params.c1 + params.c2
        self._tau = params.r1 * params.c1 * params.c2 / self._c_total
        self._share = params.c1 / self._c_total
        self._ref_delay = max(pfd_skew(params), 0.0)
        self._fb_delay = max(-pfd_skew(params), 0.0)
        self._slow = None
        self._limits = params.vfix_limits()

    # ------------------------------------------------------------------------
    # Pieces
    # ------------------------------------------------------------------------

    def curve(self):
        return self.params.tuned_curve(self.band, self.vfix, self.temperature, self.supply)

    def _slow_figures(self):
        if self._slow is None or self._slow[0] != self.temperature:
            params, temperature = self.params, self.temperature
            self._slow = (temperature, params.slow_at("slow_gm", temperature),
                          params.slow_at("slow_offset", temperature) + params.slow_at("slow_leak", temperature))
        return self._slow[1:]

    def _segment(self, curve, dt):
        """Filter, VCO phase and vfix over dt with only the ring's current on vctrl."""
        params = self.params
        current = params.vctrl_leak
        mean = (params.c2 * self.vctrl + params.c1 * self.zero) / self._c_total
        drift = current / self._c_total
        final = current * self._tau / params.c2
        start = self.vctrl - self.zero - final
        tau, share = self._tau, self._share

        total = 0.0
        for node, weight in _GAUSS:
            s = node * dt
            total += weight * curve.frequency(mean + drift * s + share * (final + start * math.exp(-s / tau)))
        self.theta += total * dt

        decay = math.exp(-dt / tau)
        if self.slow_hold:
            self.vfix = params.slow_preset
        else:
            average = mean + drift * dt / 2 + share * (final + start * tau * (1 - decay) / dt)
            gm, error = self._slow_figures()
            vfix = self.vfix + (gm * (average - params.vmid) + error) * dt / params.slow_cap
            self.vfix = min(max(vfix, self._limits[0]), self._limits[1])

        mean += drift * dt
        difference = final + start * decay
        self.vctrl = min(max(mean + share * difference, 0.0), params.vdd)
        self.zero = mean - (1 - share) * difference

    # ------------------------------------------------------------------------
    # One reference period
    # ------------------------------------------------------------------------

    def step(self):
        params = self.params
        curve = self.curve()
        ref = self.time
        f_vco = curve.frequency(self.vctrl)
        fb = ref + (self.target - self.theta) / f_vco + params.retime_delay + params.dtc_delay[self.code]
        if abs(fb - ref) >= params.t_ref / 2:
            raise Slip(f"fb {(fb - ref) * 1e12:.1f} ps off the reference at {ref * 1e6:.3f} us")

        instant = ref + params.sampler_trim[self.logic.bbtrim]
        early = int(instant - params.div_high_cycles / f_vco < fb <= instant)

        # pump pulse, charge at the reset
        at_ref = ref + self._ref_delay
        at_fb = fb + self._fb_delay
        reset = max(at_ref, at_fb) + params.pfd_reset
        self._segment(curve, reset - ref)
        up, down = params.pump_currents(self.icp, self.vctrl)
        self.vctrl += (up * (reset - at_ref) - down * (reset - at_fb)) / params.c2
        self._segment(curve, ref + params.t_ref - reset)

        code = self.code
        self.target += self.count
        self.count, self.code = self.logic.fall(early)
        self.time = ref + params.t_ref
        return Cycle(fb - ref, self.vctrl, self.vfix, self.temperature, early, code)


# ----------------------------------------------------------------------------
# Start in lock
# ----------------------------------------------------------------------------

def searched_band(params, f_out, temperature):
    """Band whose frequency at vmid, vfix at its preset, lies nearest the target, as the search ends."""
    distances = [abs(params.tuned_curve(band, params.slow_preset, temperature).frequency(params.vmid) - f_out)
                 for band in range(BANDS)]
    return min(range(BANDS), key=lambda band: (distances[band], band))


def counted_code(params, band, ratio, temperature):
    """Pump code from the K_vco count at vml and vmh, the path held, counts taken as exact."""
    curve = params.tuned_curve(band, params.slow_preset, temperature)
    difference = COUNT_WINDOW * (curve.frequency(params.vmh) - curve.frequency(params.vml)) / (ratio * params.f_ref)
    return analysis.pump_code(max(round(difference), 1))


def settled_state(params, band, f_out, temperature):
    """vctrl and vfix where the slow path rests and the ring makes f_out.

    Where vfix cannot get there, it sits at that limit and vctrl is solved
    inside its window.
    """
    gm = params.slow_at("slow_gm", temperature)
    error = params.slow_at("slow_offset", temperature) + params.slow_at("slow_leak", temperature)
    vctrl = params.vmid - error / gm

    def miss(vfix):
        return params.tuned_curve(band, vfix, temperature).frequency(vctrl) - f_out

    low, high = params.vfix_limits()
    if miss(low) * miss(high) <= 0:
        return vctrl, brentq(miss, low, high, xtol=1e-9)

    # vfix at the limit it runs into, vctrl takes the rest
    vfix = low if miss(low) > 0 else high
    curve = params.tuned_curve(band, vfix, temperature)
    ends = (params.vwin_low, params.vwin_high)
    if (curve.frequency(ends[0]) - f_out) * (curve.frequency(ends[1]) - f_out) > 0:
        raise ValueError(f"band {band} cannot reach {f_out / 1e9:.4f} GHz at {temperature:g} C "
                         f"with vfix in {low:.3f} to {high:.3f} V and vctrl in its window")
    return brentq(lambda v: curve.frequency(v) - f_out, *ends, xtol=1e-9), vfix


def centred_trim(params, offset):
    """Trim code whose sampler threshold lies nearest an offset."""
    return min(range(TRIM_TOP + 1), key=lambda code: abs(params.sampler_trim[code] - offset))


def locked_loop(params, ratio, temperature, lms=True):
    """A cycle loop in lock at a temperature, the slow path at rest.

    The band is the search's pick with vfix at its preset, the pump code
    comes from the K_vco count, G is the target and the trim the code
    nearest the static offset.
    """
    n_int, k, m = ratio
    value = n_int + k / m
    f_out = value * params.f_ref
    band = searched_band(params, f_out, temperature)
    icp = counted_code(params, band, value, temperature)
    vctrl, vfix = settled_state(params, band, f_out, temperature)
    offset = params.pfd_offset
    logic = LockedLogic(ratio, gain_word(params, f_out), centred_trim(params, offset), lms=lms)

    # the first edge lands on the reference with its code's delay
    curve = params.tuned_curve(band, vfix, temperature)
    code = logic.pending[1]
    lead = params.retime_delay + params.dtc_delay[code] - offset
    theta = lead * curve.frequency(vctrl)
    loop = CycleLoop(params, logic, band=band, icp=icp, vctrl=vctrl, zero=vctrl, vfix=vfix,
                     temperature=temperature, target=0.0, theta=theta)
    return loop


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    time:        np.ndarray
    error:       np.ndarray
    vctrl:       np.ndarray
    vfix:        np.ndarray
    temperature: np.ndarray
    band:        int
    icp:         int
    judged_from: float
    slipped:     str = None     # the slip that ended the run early
    code:        np.ndarray = None


def run_profile(loop, stop, temperature=None, supply=None, judged_from=0.0):
    """Step the loop to stop, with temperature(t) and supply(t) applied at each reference edge."""
    cycles = int(round((stop - loop.time) / loop.params.t_ref))
    rows = np.empty((cycles, 6))
    slipped = None
    for index in range(cycles):
        if temperature is not None:
            loop.temperature = temperature(loop.time)
        if supply is not None:
            loop.supply = supply(loop.time)
        at = loop.time
        try:
            cycle = loop.step()
        except Slip as error:
            slipped = str(error)
            rows = rows[:index]
            break
        rows[index] = (at, cycle.error, cycle.vctrl, cycle.vfix, cycle.temperature, cycle.code)
    return Run(*rows.T[:5], band=loop.band, icp=loop.icp, judged_from=judged_from, slipped=slipped,
               code=rows[:, 5].astype(int))


def ramp(start, end, begin, span=HEAT_TIME):
    """Die temperature: start, then to end over span from begin, and back over the next span."""
    def temperature(t):
        if t <= begin:
            return start
        if t <= begin + span:
            return start + (end - start) * (t - begin) / span
        if t <= begin + 2 * span:
            return end + (start - end) * (t - begin - span) / span
        return start
    return temperature


def heating_run(params, ratio, start, end):
    loop = locked_loop(params, ratio, start)
    stop = SETTLE + 2 * HEAT_TIME
    return run_profile(loop, stop, temperature=ramp(start, end, SETTLE), judged_from=SETTLE / 2)


def supply_run(params, ratio, step=SUPPLY_STEP):
    """Locked at the corner's temperature, vdd stepped by step after the settling."""
    loop = locked_loop(params, ratio, params.temp)
    return run_profile(loop, SETTLE + SUPPLY_AFTER, supply=lambda t: step if t >= SETTLE else 0.0,
                       judged_from=SETTLE / 2)


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

def slips(run, t_ref):
    """Reference cycles judged whose fb edge has moved half a period or more: the count would be wrong."""
    judged = run.time >= run.judged_from
    return int(np.count_nonzero(np.abs(run.error[judged]) >= t_ref / 2)) + (run.slipped is not None)


def judged_cycles(run):
    """Cycles from judged_from on; a run that slipped before it is judged on every cycle it ran."""
    judged = run.time >= run.judged_from
    if not np.any(judged) and run.slipped is not None:
        judged = np.ones(run.time.size, dtype=bool)
    if not np.any(judged):
        raise ValueError(f"no cycle judged ({run.slipped or 'empty run'})")
    return judged


def phase_figures(run, t_ref):
    error = run.error[judged_cycles(run)]
    return {"phase_ps": float(np.max(np.abs(error))) * 1e12,
            "outside": int(np.count_nonzero(np.abs(error) > LOCK_WINDOW)),
            "count_errors": slips(run, t_ref)}


def excursion_loops(params, run, ratio_value):
    """Loop at the weakest and strongest local K_vco that the run passed through.

    Returns the largest |vctrl - vmid|, the least bandwidth and margin over
    those two loops, and the K_vco at each. Where the run reached a point
    whose local K_vco is zero or negative, the loop there has no crossover,
    so the bandwidths and the margin are None (undecided) and gainless
    counts the cycles examined there.
    """
    judged = judged_cycles(run)
    vctrl, vfix, temp = run.vctrl[judged], run.vfix[judged], run.temperature[judged]
    stride = max(1, vctrl.size // 4000)
    slopes = np.array([params.tuned_curve(run.band, x, t).slope(v)
                       for v, x, t in zip(vctrl[::stride], vfix[::stride], temp[::stride])])
    current = analysis.pump_current(params, run.icp)

    def loop(kvco):
        return loop_math.Loop(icp=current, r1=params.r1, c1=params.c1, c2=params.c2, kvco=kvco, n=ratio_value)

    low, high = float(np.min(slopes)), float(np.max(slopes))
    found = {"vctrl_mv": float(np.max(np.abs(vctrl - params.vmid))) * 1e3,
             "kvco_min_ghz_v": low / 1e9, "kvco_max_ghz_v": high / 1e9,
             "gainless": int(np.count_nonzero(slopes <= 0)),
             "bw_min_mhz": None, "bw_max_mhz": None, "pm_min_deg": None}
    if low > 0:
        loops = [loop(low), loop(high)]
        found.update(bw_min_mhz=min(loop_math.bandwidth_hz(item) for item in loops) / 1e6,
                     bw_max_mhz=max(loop_math.bandwidth_hz(item) for item in loops) / 1e6,
                     pm_min_deg=min(loop_math.phase_margin_deg(item) for item in loops))
    return found


def ramp_error(params, band, temperature=None):
    """Linear tracking error of vctrl on a heating ramp: r C / (K_fix gm), r the ring's drift rate in Hz/s."""
    temperature = params.temp if temperature is None else temperature
    hot = params.tuned_curve(band, params.slow_preset, SLOW_TEMPS[1]).frequency(params.vmid)
    cold = params.tuned_curve(band, params.slow_preset, SLOW_TEMPS[0]).frequency(params.vmid)
    rate = abs(hot - cold) / HEAT_TIME
    step = 1e-3
    k_fix = (params.tuned_curve(band, params.slow_preset + step, temperature).frequency(params.vmid)
             - params.tuned_curve(band, params.slow_preset - step, temperature).frequency(params.vmid)) / (2 * step)
    gm = params.slow_at("slow_gm", temperature)
    return rate * params.slow_cap / abs(k_fix * gm)


# ----------------------------------------------------------------------------
# Check against the edge plant
# ----------------------------------------------------------------------------

CHECK_CYCLES = 3000
CHECK_KICK   = 5e-3      # filter off its rest at the start, V
CHECK_RAMP   = 100e-6    # the whole temperature range in this time
CHECK_LEAST  = 100       # cycles the cycle loop must run before a slip for the check to count


def edge_agreement(params, ratio, start, end, cycles=CHECK_CYCLES):
    """Largest |error difference| of the cycle loop against the edge plant, same start.

    Both start with the filter kicked off its rest and the die moving ten times
    faster than in the heating run, so the loop, the slow path, the
    centring and the LMS all act inside the window. A borderline sampler
    decision can step G differently in the two, and a code then differs by
    one, which moves that edge by a DTC LSB; such edges are counted and left
    out of the difference.
    """
    first = 1e-9
    loop = locked_loop(params, ratio, start)
    loop.vctrl += CHECK_KICK
    loop.zero += CHECK_KICK
    loop.time = first
    twin = locked_loop(params, ratio, start)
    logic = twin.logic
    curve = params.tuned_curve(loop.band, loop.vfix, start)
    first_div = first + (loop.target - loop.theta) / curve.frequency(loop.vctrl) + params.retime_delay
    plant = Plant(params, band=loop.band, vctrl=loop.vctrl, zero=loop.zero, icp=loop.icp,
                  bbtrim=logic.bbtrim, code=logic.pending[1], p=split(logic.pending[0])[0],
                  s=split(logic.pending[0])[1], first_ref=first, first_div=first_div,
                  start=first - 0.5 * params.t_ref)
    plant.vfix = loop.vfix
    plant.temperature = start
    plant.slow_hold = 0

    profile = ramp(start, end, first, CHECK_RAMP)
    stop = first + cycles * params.t_ref
    cycle = run_profile(loop, stop, temperature=profile)
    drive_locked(plant, logic, stop + params.t_ref / 2, temperature=profile)
    record = plant.record()
    # a cycle loop that slipped is compared over the cycles it ran
    compared = cycle.time.size
    if compared < CHECK_LEAST:
        return {"difference_ps": None, "code_differs": None, "edge_peak_ps": None,
                "vfix_difference_mv": None, "compared": compared}
    edge = record.error[:compared]
    if edge.size != compared or np.any(np.abs(record.ref[:compared] - cycle.time) > 1e-15):
        raise ValueError("edge plant and cycle loop do not pair reference edges")
    same = record.code[:compared] == cycle.code
    if np.count_nonzero(same) < compared // 2:
        raise ValueError(f"edge plant and cycle loop chose the same DTC code on {np.count_nonzero(same)} "
                         f"of {compared} edges")
    return {"difference_ps": float(np.max(np.abs(edge - cycle.error)[same])) * 1e12,
            "code_differs": int(compared - np.count_nonzero(same)), "compared": compared,
            "edge_peak_ps": float(np.max(np.abs(edge))) * 1e12,
            "vfix_difference_mv": abs(plant.vfix - cycle.vfix[-1]) * 1e3}
