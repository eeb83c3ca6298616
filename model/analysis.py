# ----------------------------------------------------------------------------
# analysis.py   Loop figures, static offset and spurs of a corner
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.signal import windows

from . import loop_math
from .params import BANDS, PUMP_CODES
from .plant import balance_offset, pfd_skew

F_LOW         = 6.25e9
F_HIGH        = 8.0e9
RATIO_LOW     = 20.0
RATIO_HIGH    = 25.6
RATIO_STEP    = 1 / 64
COUNT_WINDOW  = 512          # reference cycles of each K_vco count
GAIN_TARGET   = 119          # reset value of the target D (4 + k)
SLOPE_POINTS  = 65
NOMINAL_GAIN  = loop_math.FIRST_CUT.kvco * loop_math.FIRST_CUT.icp / loop_math.FIRST_CUT.n
FLAT_TOP_BINS = 5            # half width of the flat-top main lobe


# ----------------------------------------------------------------------------
# Bands and ratios
# ----------------------------------------------------------------------------

def bands_in_use(params, f_low=F_LOW, f_high=F_HIGH):
    """Bands whose range inside the vctrl window holds some target."""
    used = []
    for band in range(BANDS):
        low = params.frequency(band, params.vwin_low)
        high = params.frequency(band, params.vwin_high)
        if low <= f_high and high >= f_low:
            used.append(band)
    return used


def default_ratios():
    steps = round((RATIO_HIGH - RATIO_LOW) / RATIO_STEP)
    return RATIO_LOW + RATIO_STEP * np.arange(steps + 1)


def ratios_served(params, band, ratios):
    low = params.frequency(band, params.vwin_low)
    high = params.frequency(band, params.vwin_high)
    targets = np.asarray(ratios, dtype=float) * params.f_ref
    return [float(r) for r, f in zip(ratios, targets) if low <= f <= high]


def band_step(params, band):
    """Mean frequency step to the neighbouring bands at vmid."""
    here = params.frequency(band, params.vmid)
    steps = [abs(params.frequency(other, params.vmid) - here)
             for other in (band - 1, band + 1) if 0 <= other < BANDS]
    return sum(steps) / len(steps)


def acquisition_range(params, band):
    """vctrl range of a target within half a band step of the band at vmid."""
    centre = params.frequency(band, params.vmid)
    half = band_step(params, band) / 2
    ends = []
    for target, edge in ((centre - half, params.vwin_low), (centre + half, params.vwin_high)):
        if (params.frequency(band, edge) - target) * (centre - target) >= 0:
            ends.append(edge)
        else:
            ends.append(brentq(lambda v: params.frequency(band, v) - target,
                               min(edge, params.vmid), max(edge, params.vmid), xtol=1e-9))
    return ends[0], ends[1]


def slope_range(params, band, vctrl_low, vctrl_high):
    grid = np.linspace(vctrl_low, vctrl_high, SLOPE_POINTS)
    slopes = params.local_slope(band, grid)
    return float(np.min(slopes)), float(np.max(slopes))


# ----------------------------------------------------------------------------
# Pump code rule
# ----------------------------------------------------------------------------

def count_differences(params, band, ratio, window=COUNT_WINDOW):
    """Every D = count(vmh) - count(vml) the logic can see over its windows.

    Each count is the floor of window f_vco / (N f_ref) or one more,
    depending on where the div_clk edges fall against the window.
    """
    counts = []
    for vctrl in (params.vmh, params.vml):
        edges = window * params.frequency(band, vctrl) / (ratio * params.f_ref)
        low = math.floor(edges)
        counts.append({low} if edges == low else {low, low + 1})
    return sorted({high - low for high in counts[0] for low in counts[1]})


def pump_code(difference, target=GAIN_TARGET):
    """Code k whose D (4 + k) lies nearest target on a log scale, the lower on a tie."""
    if difference <= 0 or target <= 0:
        raise ValueError(f"pump code rule needs D > 0 and T > 0, got D = {difference}, T = {target}")
    distances = [abs(math.log(difference * (4 + k) / target)) for k in range(PUMP_CODES)]
    return min(range(PUMP_CODES), key=lambda k: (round(distances[k], 12), k))


def pump_current(params, code):
    up, down = params.pump_currents(code, params.vmid)
    return (up + down) / 2


# ----------------------------------------------------------------------------
# Loop gain, bandwidth and margin over the bands
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class BandLoop:
    band:           int
    ratio_low:      float
    ratio_high:     float
    vctrl_low:      float
    vctrl_high:     float
    kvco_low:       float
    kvco_high:      float
    codes:          tuple
    gain_low:       float     # K_vco I_cp / N over the plan's nominal
    gain_high:      float
    bandwidth_low:  float
    bandwidth_high: float
    margin_low:     float


def band_loop(params, band, ratios=None, window=COUNT_WINDOW, target=GAIN_TARGET):
    """Loop figures of one band over the ratios it serves, or None if it serves none."""
    served = ratios_served(params, band, default_ratios() if ratios is None else ratios)
    if not served:
        return None
    vctrl_low, vctrl_high = acquisition_range(params, band)
    kvco_low, kvco_high = slope_range(params, band, vctrl_low, vctrl_high)

    codes = set()
    weakest = strongest = None
    for ratio in served:
        for difference in count_differences(params, band, ratio, window):
            code = pump_code(difference, target)
            codes.add(code)
            current = pump_current(params, code)
            low = (kvco_low * current / ratio, current, kvco_low, ratio)
            high = (kvco_high * current / ratio, current, kvco_high, ratio)
            weakest = low if weakest is None or low[0] < weakest[0] else weakest
            strongest = high if strongest is None or high[0] > strongest[0] else strongest

    loops = [loop_math.Loop(icp=current, r1=params.r1, c1=params.c1, c2=params.c2,
                            kvco=kvco, n=ratio) for _, current, kvco, ratio in (weakest, strongest)]
    return BandLoop(
        band=band, ratio_low=served[0], ratio_high=served[-1],
        vctrl_low=vctrl_low, vctrl_high=vctrl_high, kvco_low=kvco_low, kvco_high=kvco_high,
        codes=tuple(sorted(codes)),
        gain_low=weakest[0] / NOMINAL_GAIN, gain_high=strongest[0] / NOMINAL_GAIN,
        bandwidth_low=loop_math.bandwidth_hz(loops[0]),
        bandwidth_high=loop_math.bandwidth_hz(loops[1]),
        # margin peaks between the two gains, so its least is at one of them
        margin_low=min(loop_math.phase_margin_deg(loop) for loop in loops),
    )


def loop_over_bands(params, ratios=None, window=COUNT_WINDOW, target=GAIN_TARGET):
    results = [band_loop(params, band, ratios, window, target) for band in bands_in_use(params)]
    results = [result for result in results if result is not None]
    if not results:
        raise ValueError(f"{params.corner}: no band serves any ratio")
    return results


def loop_summary(results):
    """Least and largest bandwidth and least margin, with the band of each."""
    low = min(results, key=lambda r: r.bandwidth_low)
    high = max(results, key=lambda r: r.bandwidth_high)
    margin = min(results, key=lambda r: r.margin_low)
    return {
        "bw_min_mhz": low.bandwidth_low / 1e6, "bw_min_band": low.band,
        "bw_max_mhz": high.bandwidth_high / 1e6, "bw_max_band": high.band,
        "pm_min_deg": margin.margin_low, "pm_min_band": margin.band,
        "gain_min": min(r.gain_low for r in results), "gain_max": max(r.gain_high for r in results),
    }


# ----------------------------------------------------------------------------
# Static phase offset
# ----------------------------------------------------------------------------

def static_offset(params, code, vctrl):
    """t_fb - t_ref at which the pump delivers no net charge."""
    up, down = params.pump_currents(code, vctrl)
    if up <= 0 or down <= 0:
        raise ValueError(f"pump code {code} off at vctrl = {vctrl:.3f} V")
    # the leak onto vctrl must be drawn back once a reference period
    leak = -params.vctrl_leak * params.t_ref / ((up + down) / 2)
    return pfd_skew(params) + balance_offset(up, down, params.pfd_reset) + leak


def static_offsets(params, codes=range(PUMP_CODES), points=41):
    """Offsets over the vctrl window, one row a code, and the worst with its sign."""
    grid = np.linspace(params.vwin_low, params.vwin_high, points)
    table = np.array([[static_offset(params, code, v) for v in grid] for code in codes])
    worst = float(table.flat[np.argmax(np.abs(table))])
    return grid, table, worst


def acquisition_offsets(params, results, points=21):
    """Least and greatest static offset over each band's acquisition range at its codes.

    The centring trim must reach both, beside the random offset, because the
    loop can lock anywhere within half a band step of vmid before the slow
    path brings vctrl back. Each end comes with its band, code and vctrl.
    """
    low = high = None
    for result in results:
        for vctrl in np.linspace(result.vctrl_low, result.vctrl_high, points):
            for code in result.codes:
                found = {"offset": static_offset(params, code, float(vctrl)), "band": result.band,
                         "code": code, "vctrl": float(vctrl)}
                if low is None or found["offset"] < low["offset"]:
                    low = found
                if high is None or found["offset"] > high["offset"]:
                    high = found
    if low is None:
        raise ValueError("no band result to take the acquisition offsets from")
    return low, high


# ----------------------------------------------------------------------------
# Spurs and patterns
# ----------------------------------------------------------------------------

def excess_phase(times, phase_cycles, frequency):
    """Output phase in radians against an ideal clock at frequency."""
    times = _series("times", times)
    phase = _series("phase", phase_cycles)
    if times.size != phase.size:
        raise ValueError(f"{times.size} times against {phase.size} phase samples")
    return 2 * np.pi * ((phase - phase[0]) - frequency * (times - times[0]))


def largest_spur(phase, sample_rate, exclude=None):
    """Largest line of a phase record in dBc, small-angle PM, and its frequency.

    The record is detrended and windowed flat-top, so a line between bins
    keeps its amplitude. Lines at DC and at multiples of exclude (the
    reference) are not counted.
    """
    phase = _series("phase", phase, minimum=8 * FLAT_TOP_BINS)
    if not sample_rate > 0:
        raise ValueError(f"sample rate {sample_rate!r}")
    count = phase.size
    index = np.arange(count)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = windows.flattop(count, sym=False)
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(count, 1 / sample_rate)

    resolution = sample_rate / count
    keep = frequency > FLAT_TOP_BINS * resolution
    if exclude:
        nearest = np.round(frequency / exclude) * exclude
        keep &= np.abs(frequency - nearest) > FLAT_TOP_BINS * resolution
    if not np.any(keep):
        raise ValueError("record too short to resolve any line")
    best = np.flatnonzero(keep)[np.argmax(amplitude[keep])]
    return 20 * math.log10(amplitude[best] / 2), float(frequency[best])


def fold_pattern(error, period):
    """Mean of a series at each position of a repeating pattern, less the whole mean."""
    error = _series("error", error, minimum=2 * period)
    whole = (error.size // period) * period
    folded = error[-whole:].reshape(-1, period).mean(axis=0)
    return folded - folded.mean()


def _series(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: expected at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite value")
    return array
