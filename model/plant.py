# ----------------------------------------------------------------------------
# plant.py   Event-driven model of the analog loop
# ----------------------------------------------------------------------------

import heapq
import math
from dataclasses import dataclass

import numpy as np

LATCH_CYCLES  = 3          # VCO periods from a div rising edge to the P, S load
SAMPLER_DELAY = 20e-12     # sampler decision to early
FLICKER_LOW   = 1e3        # lowest corner of the flicker bank, Hz
FLICKER_STEP  = 10 ** 0.5  # two corners a decade
VFIX_REBUILD  = 1e-6       # vfix change that rebuilds the tuning curve, V

EXTERNAL = ("ref_rise", "ref_fall", "div_rise", "div_fall", "early")

# Gauss-Legendre, three nodes on [0, 1]
_GAUSS = ((0.5 - math.sqrt(15) / 10, 5 / 18), (0.5, 8 / 18), (0.5 + math.sqrt(15) / 10, 5 / 18))


# ----------------------------------------------------------------------------
# PFD and pump balance
# ----------------------------------------------------------------------------

def balance_offset(up, down, reset):
    """t_fb - t_ref where the tri-state PFD and pump deliver no net charge."""
    if down >= up:
        return reset * (down - up) / up
    return reset * (down - up) / down


def pfd_skew(params):
    """Extra delay of the PFD's ref input that puts the balance at pfd_offset."""
    up, down = params.pump_currents(3, params.vmid)
    return params.pfd_offset - balance_offset(up, down, params.pfd_reset)


# ----------------------------------------------------------------------------
# Noise settings and events
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Noise:
    ref_jitter:         float = 0.0   # s rms on each reference edge
    vco_jitter:         float = 0.0   # s rms a VCO cycle, white part
    vco_flicker_corner: float = 0.0   # Hz where the flicker part meets the white part
    pump_density:       float = 0.0   # A^2/Hz of each pump source while it is on

    def __post_init__(self):
        for name, value in vars(self).items():
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"noise {name} = {value!r} out of range")


class Event:
    __slots__ = ("kind", "time", "value")

    def __init__(self, kind, time, value=None):
        self.kind = kind
        self.time = time
        self.value = value

    def __repr__(self):
        return f"Event({self.kind}, {self.time * 1e9:.6f} ns, {self.value!r})"


@dataclass
class Record:
    ref:         np.ndarray   # reference rising edges
    vctrl:       np.ndarray   # vctrl at each of them
    fb:          np.ndarray   # fb rising edge nearest each reference edge
    error:       np.ndarray   # fb - ref
    code:        np.ndarray   # DTC code of that fb edge
    n:           np.ndarray   # count that ended at its div edge
    fb_all:      np.ndarray   # every fb edge
    code_all:    np.ndarray
    n_all:       np.ndarray
    phase_times: np.ndarray   # output phase samples
    phase:       np.ndarray   # VCO cycles, noise included


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

class Plant:
    """Reference, VCO, divider, DTC, PFD, pump, filter, sampler, vwin and hold.

    Controls (band, icp, hold, bbtrim, code, p, s, forced, slow_hold, en) are
    attributes that the caller sets between events. forced holds vctrl at a
    voltage with the pump off, as a bench source on vctrl would. vctrl and
    zero may also be set directly.

    Where the parameters carry the slow path, vfix is a state that
    integrates gm (vctrl - vmid) + offset + leak on its capacitor between
    its limits, and sits at its preset while slow_hold is high. temperature
    (C) and supply (V off the corner's vdd) then move the ring's tuning and
    the slow path's figures; nothing else follows them. Without the slow
    path's parameters slow_hold, temperature and supply have no effect.
    """

    def __init__(self, params, *, band, vctrl, zero=None, icp=3, hold=0, bbtrim=32,
                 code=0, p=6, s=2, en=True, start=0.0, first_ref=1e-9, ref_edges=None,
                 first_div=None, phase_samples=0, noise=None, seed=1):
        self.params = params
        self.band = band
        self.icp = icp
        self.hold = hold
        self.bbtrim = bbtrim
        self.code = code
        self.p = p
        self.s = s
        self.forced = None
        self.slow_hold = 1
        self.temperature = params.temp
        self.supply = 0.0
        self._slow = params.has_slow
        self.vfix = params.slow_preset if self._slow else None
        self._tuned = None
        self._slow_figures = None

        self.time = float(start)
        self.vctrl = float(vctrl)
        self.zero = float(vctrl if zero is None else zero)
        self.phase = 0.0
        self.charge = 0.0

        # filter constants
        self._c_total = params.c1 + params.c2
        self._tau = params.r1 * params.c1 * params.c2 / self._c_total
        self._tau_zero = params.r1 * params.c1
        self._share = params.c1 / self._c_total
        self._ref_delay = max(pfd_skew(params), 0.0)
        self._fb_delay = max(-pfd_skew(params), 0.0)

        # events
        self._curve_band = None
        self._curve = None
        self._queue = []
        self._sequence = 0
        self._latch_at = None
        self._fall_at = None
        self._rise_at = None
        self._div_phase = None
        self._count = None

        # PFD
        self._up = False
        self._down = False
        self._up_since = 0.0
        self._down_since = 0.0
        self._reset_pending = False
        self._fb_recent = []

        # reference
        self._period = 1 / params.f_ref
        if ref_edges is not None:
            edges = [float(t) for t in ref_edges]
            if len(edges) < 1 or any(b <= a for a, b in zip(edges, edges[1:])):
                raise ValueError("reference edges must rise strictly")
            if edges[0] < self.time:
                raise ValueError("first reference edge before the start")
            self._ref_edges = edges
        else:
            if first_ref < self.time:
                raise ValueError("first reference edge before the start")
            self._ref_edges = None
            self._ref_origin = float(first_ref)
        self._ref_index = 0

        # records
        self._refs = []
        self._ref_vctrl = []
        self._fbs = []
        self._fb_codes = []
        self._fb_counts = []
        self._probe_times = []
        self._probe_phase = []

        # noise
        self.noise = noise if noise is not None else Noise()
        self._rng = np.random.default_rng(seed)
        self._phase_noise = 0.0
        self._flicker = self._flicker_bank()

        self._schedule_ref(self._ref_time(0))
        self._probe_step = self._period / phase_samples if phase_samples else None
        if self._probe_step:
            self._push(self._ref_edges[0] if self._ref_edges else self._ref_origin, "probe")

        self._en = bool(en)
        if self._en:
            first_div = self.time + params.retime_delay if first_div is None else float(first_div)
            if first_div - params.retime_delay < self.time:
                raise ValueError("first div edge too close to the start")
            self._push(first_div - params.retime_delay, "vco_div")

    # ------------------------------------------------------------------------
    # Controls with side effects
    # ------------------------------------------------------------------------

    @property
    def en(self):
        return self._en

    @en.setter
    def en(self, value):
        value = bool(value)
        if value and not self._en:
            # the counters restart from their load, without a div edge
            self._div_phase = self.phase
            self._latch_at = self.phase + LATCH_CYCLES
            self._fall_at = None
            self._rise_at = None
        self._en = value

    def vwin(self):
        return self.vctrl < self.params.vwin_low, self.vctrl > self.params.vwin_high

    def held_level(self):
        if self.forced is not None:
            return self.forced
        if self.hold:
            return self.params.hold_levels[self.hold]
        return None

    def frequency(self):
        return self.curve().frequency(self.vctrl)

    def curve(self):
        """Tuning curve of the present band, vfix, temperature and supply."""
        if not self._slow:
            if self.supply:
                raise ValueError("a supply step needs the ring's supply sensitivity")
            return self.params.band_curve(self.band)
        key = (self.band, self.temperature, self.supply)
        if self._tuned is None or self._tuned[0] != key or abs(self._tuned[1] - self.vfix) > VFIX_REBUILD:
            curve = self.params.tuned_curve(self.band, self.vfix, self.temperature, self.supply)
            self._tuned = (key, self.vfix, curve)
        return self._tuned[2]

    def slow_current(self, vctrl):
        """Current onto the slow path's capacitor at a vctrl and the present temperature."""
        if self._slow_figures is None or self._slow_figures[0] != self.temperature:
            params = self.params
            self._slow_figures = (self.temperature, params.slow_at("slow_gm", self.temperature),
                                  params.slow_at("slow_offset", self.temperature)
                                  + params.slow_at("slow_leak", self.temperature))
        _, gm, error = self._slow_figures
        return gm * (vctrl - self.params.vmid) + error

    def _move_vfix(self, mean_vctrl, dt):
        params = self.params
        if self.slow_hold:
            self.vfix = params.slow_preset
            return
        low, high = params.vfix_limits()
        vfix = self.vfix + self.slow_current(mean_vctrl) * dt / params.slow_cap
        self.vfix = min(max(vfix, low), high)

    # ------------------------------------------------------------------------
    # Event queue
    # ------------------------------------------------------------------------

    def _push(self, time, kind, data=None):
        self._sequence += 1
        heapq.heappush(self._queue, (time, self._sequence, kind, data))

    def _ref_time(self, index):
        if self._ref_edges is not None:
            return self._ref_edges[index] if index < len(self._ref_edges) else None
        time = self._ref_origin + index * self._period
        if self.noise.ref_jitter:
            time += self.noise.ref_jitter * self._rng.standard_normal()
        return time

    def _schedule_ref(self, time):
        if time is not None:
            self._push(time, "ref_rise")

    def _next_phase_target(self):
        best = None
        for phase, kind in ((self._latch_at, "latch"), (self._fall_at, "fall"),
                            (self._rise_at, "rise")):
            if phase is not None and (best is None or phase < best[0]):
                best = (phase, kind)
        return best

    # ------------------------------------------------------------------------
    # Filter and VCO between events
    # ------------------------------------------------------------------------

    def _segment(self):
        """Constants of the present segment: held level or pump current."""
        held = self.held_level()
        if held is not None:
            self.vctrl = held
            return held, 0.0
        current = self.params.vctrl_leak
        if self._up or self._down:
            up, down = self.params.pump_currents(self.icp, self.vctrl)
            current += (up if self._up else 0.0) - (down if self._down else 0.0)
        return None, current

    def _state_after(self, held, current, dt):
        """vctrl and the zero node after dt, exact for a constant current."""
        if held is not None:
            return held, held + (self.zero - held) * math.exp(-dt / self._tau_zero)
        mean = (self.params.c2 * self.vctrl + self.params.c1 * self.zero) / self._c_total
        mean += current * dt / self._c_total
        final = current * self._tau / self.params.c2
        difference = final + (self.vctrl - self.zero - final) * math.exp(-dt / self._tau)
        return mean + self._share * difference, mean - (1 - self._share) * difference

    def _phase_after(self, curve, held, current, dt):
        if not self._en or dt <= 0:
            return self.phase
        if held is not None:
            return self.phase + curve.frequency(held) * dt

        # vctrl(s) of _state_after, unrolled for the quadrature
        mean = (self.params.c2 * self.vctrl + self.params.c1 * self.zero) / self._c_total
        drift = current / self._c_total
        final = current * self._tau / self.params.c2
        start = self.vctrl - self.zero - final
        share, tau = self._share, self._tau
        total = 0.0
        for node, weight in _GAUSS:
            s = node * dt
            vctrl = mean + drift * s + share * (final + start * math.exp(-s / tau))
            total += weight * curve.frequency(vctrl)
        return self.phase + total * dt

    def _mean_vctrl(self, held, current, dt):
        """Mean of vctrl over the next dt, exact for a constant current."""
        if held is not None:
            return held
        mean = (self.params.c2 * self.vctrl + self.params.c1 * self.zero) / self._c_total
        final = current * self._tau / self.params.c2
        start = self.vctrl - self.zero - final
        decay = self._tau * -math.expm1(-dt / self._tau) / dt
        return mean + current * dt / (2 * self._c_total) + self._share * (final + start * decay)

    def _advance(self, curve, held, current, dt, phase):
        if dt > 0 and self._slow:
            self._move_vfix(self._mean_vctrl(held, current, dt), dt)
        if dt > 0:
            self.vctrl, self.zero = self._state_after(held, current, dt)
            if held is None:
                self.charge += current * dt
                self.vctrl = min(max(self.vctrl, 0.0), self.params.vdd)
        self.phase = phase
        self.time += dt

    def _crossing(self, curve, held, current, target, limit):
        """Time within the segment at which the VCO phase reaches target."""
        if held is not None:
            return (target - self.phase) / curve.frequency(held)
        dt = min(max((target - self.phase) / curve.frequency(self.vctrl), 0.0), limit)
        for _ in range(12):
            error = self._phase_after(curve, None, current, dt) - target
            vctrl, _ = self._state_after(None, current, dt)
            step = error / curve.frequency(vctrl)
            dt = min(max(dt - step, 0.0), limit)
            if abs(step) < 1e-18:
                return dt
        raise RuntimeError(f"VCO phase crossing did not converge at {self.time:.6e} s")

    # ------------------------------------------------------------------------
    # Main loop
    # ------------------------------------------------------------------------

    def next_event(self):
        """Advance to the next event seen by the logic and return it."""
        while True:
            if not self._queue:
                raise RuntimeError("no event left: reference edges exhausted and ring stopped")
            t_next = self._queue[0][0]
            if self._slow:
                curve = self.curve()
            else:
                if self.band != self._curve_band:
                    self._curve = self.params.band_curve(self.band)
                    self._curve_band = self.band
                curve = self._curve
            held, current = self._segment()
            dt = max(t_next - self.time, 0.0)
            phase = self._phase_after(curve, held, current, dt)

            target = self._next_phase_target() if self._en else None
            if target is not None and phase >= target[0]:
                hit = self._crossing(curve, held, current, target[0], dt)
                self._advance(curve, held, current, hit, target[0])
                self._on_phase(target[1])
                continue

            self._advance(curve, held, current, dt, phase)
            _, _, kind, data = heapq.heappop(self._queue)
            event = getattr(self, "_on_" + kind)(data)
            if event is not None:
                return event

    # ------------------------------------------------------------------------
    # Divider and retimer
    # ------------------------------------------------------------------------

    def _on_phase(self, kind):
        if kind == "latch":
            self._latch_at = None
            self._count = 3 * self.p + min(self.s, 2)
            self._rise_at = self._div_phase + self._count + self._vco_noise(self._count)
        elif kind == "fall":
            self._fall_at = None
            self._push(self.time + self.params.retime_delay, "div_fall")
        else:
            self._rise_at = None
            self._start_count(self._count)

    def _start_count(self, ended):
        self._div_phase = self.phase
        self._latch_at = self.phase + LATCH_CYCLES
        self._fall_at = self.phase + self.params.div_high_cycles
        self._push(self.time + self.params.retime_delay, "div_rise", ended)

    def _on_vco_div(self, data):
        if self._en:
            self._start_count(None)

    def _on_div_rise(self, ended):
        code = self.code
        self._push(self.time + self.params.dtc_delay[code], "fb", (code, ended))
        return Event("div_rise", self.time, ended)

    def _on_div_fall(self, data):
        return Event("div_fall", self.time)

    # ------------------------------------------------------------------------
    # Reference, PFD and sampler
    # ------------------------------------------------------------------------

    def _on_ref_rise(self, data):
        self._refs.append(self.time)
        self._ref_vctrl.append(self.vctrl)
        self._push(self.time + self._ref_delay, "pfd_ref")
        threshold = self.params.sampler_trim[self.bbtrim]
        self._push(self.time + max(threshold, 0.0) + SAMPLER_DELAY, "early", self.time)

        self._ref_index += 1
        following = self._ref_time(self._ref_index)
        gap = self._period if following is None else following - self.time
        self._push(self.time + min(self._period, gap) / 2, "ref_fall")
        self._schedule_ref(following)
        return Event("ref_rise", self.time)

    def _on_ref_fall(self, data):
        return Event("ref_fall", self.time)

    def _on_fb(self, data):
        code, ended = data
        self._fbs.append(self.time)
        self._fb_codes.append(code)
        self._fb_counts.append(-1 if ended is None else ended)
        self._fb_recent = (self._fb_recent + [self.time])[-3:]
        self._push(self.time + self._fb_delay, "pfd_fb")

    def _on_pfd_ref(self, data):
        if not self._up:
            self._up = True
            self._up_since = self.time
            if self._down:
                self._arm_reset()

    def _on_pfd_fb(self, data):
        if not self._down:
            self._down = True
            self._down_since = self.time
            if self._up:
                self._arm_reset()

    def _arm_reset(self):
        if not self._reset_pending:
            self._reset_pending = True
            self._push(self.time + self.params.pfd_reset, "pfd_reset")

    def _on_pfd_reset(self, data):
        density = self.noise.pump_density
        if density and self.held_level() is None:
            # charge noise of each source over its own on time
            spread = density * ((self.time - self._up_since) + (self.time - self._down_since)) / 2
            self.vctrl += math.sqrt(spread) * self._rng.standard_normal() / self.params.c2
        self._up = False
        self._down = False
        self._reset_pending = False

    def _on_early(self, ref_time):
        """early is 1 when fb is already high at the trimmed ref instant."""
        instant = ref_time + self.params.sampler_trim[self.bbtrim]
        high = self.params.div_high_cycles / self.frequency()
        decision = any(instant - high < t <= instant for t in self._fb_recent)
        return Event("early", self.time, int(decision))

    def _on_probe(self, data):
        self._probe_times.append(self.time)
        self._probe_phase.append(self.phase - self._phase_noise)
        self._push(self.time + self._probe_step, "probe")

    # ------------------------------------------------------------------------
    # Phase step
    # ------------------------------------------------------------------------

    def align_reference(self, lead):
        """Move the reference so that its next edge comes lead after the next fb edge.

        vctrl must be held or forced, so that the ring runs at a known
        frequency, and the count of the present interval must be loaded.
        Call it between a div_clk falling edge and the next rising edge.
        """
        if self._ref_edges is not None:
            raise ValueError("the reference is given as edges and cannot move")
        held = self.held_level()
        if held is None or self._rise_at is None:
            raise ValueError("align_reference needs vctrl held and the count loaded")
        pending = [item for item in self._queue if item[2] in ("div_rise", "fb")]
        if pending:
            raise ValueError("align_reference called between div_clk rise and fb")
        frequency = self.curve().frequency(held)
        rise = self.time + (self._rise_at - self.phase) / frequency + self.params.retime_delay
        fb = rise + self.params.dtc_delay[self.code]

        dropped = ("ref_rise", "pfd_ref", "early", "pfd_reset")
        self._queue = [item for item in self._queue if item[2] not in dropped]
        heapq.heapify(self._queue)
        self._up = self._down = self._reset_pending = False
        self._ref_origin = fb + lead
        self._ref_index = 0
        self._schedule_ref(self._ref_time(0))
        return fb + lead

    # ------------------------------------------------------------------------
    # Noise
    # ------------------------------------------------------------------------

    def _flicker_bank(self):
        """Lorentzians two a decade, summing to a 1/f frequency noise."""
        noise = self.noise
        if not (noise.vco_flicker_corner and noise.vco_jitter):
            return []
        f_vco = self.curve().frequency(self.vctrl)
        level = 2 * f_vco * noise.vco_jitter ** 2 * noise.vco_flicker_corner
        sigma = math.sqrt(level * math.log(FLICKER_STEP))
        bank = []
        corner = FLICKER_LOW
        while corner < self.params.f_ref / 2:
            bank.append([1 / (2 * math.pi * corner), sigma, sigma * self._rng.standard_normal()])
            corner *= FLICKER_STEP
        return bank

    def _vco_noise(self, cycles):
        """Extra VCO cycles needed for the next div edge (positive is late)."""
        noise = self.noise
        if not noise.vco_jitter:
            return 0.0
        f_vco = self.curve().frequency(self.vctrl)
        extra = math.sqrt(cycles) * noise.vco_jitter * f_vco * self._rng.standard_normal()
        interval = cycles / f_vco
        for state in self._flicker:
            tau, sigma, value = state
            decay = math.exp(-interval / tau)
            value = value * decay + sigma * math.sqrt(1 - decay * decay) * self._rng.standard_normal()
            state[2] = value
            extra += value * cycles
        self._phase_noise += extra
        return extra

    # ------------------------------------------------------------------------
    # Records
    # ------------------------------------------------------------------------

    def record(self):
        ref = np.array(self._refs)
        vctrl = np.array(self._ref_vctrl)
        fb = np.array(self._fbs)
        codes = np.array(self._fb_codes, dtype=int)
        counts = np.array(self._fb_counts, dtype=int)
        if fb.size:
            inside = (ref > fb[0] - self._period / 2) & (ref < fb[-1] + self._period / 2)
            ref, vctrl = ref[inside], vctrl[inside]
            index = np.searchsorted(fb, ref)
            before = np.maximum(index - 1, 0)
            after = np.minimum(index, fb.size - 1)
            nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
        else:
            ref, vctrl, nearest = ref[:0], vctrl[:0], np.zeros(0, dtype=int)
        return Record(ref=ref, vctrl=vctrl, fb=fb[nearest], error=fb[nearest] - ref,
                      code=codes[nearest], n=counts[nearest], fb_all=fb, code_all=codes,
                      n_all=counts, phase_times=np.array(self._probe_times),
                      phase=np.array(self._probe_phase))
