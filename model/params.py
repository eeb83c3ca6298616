# ----------------------------------------------------------------------------
# params.py   Corner parameters measured by the block benches
# ----------------------------------------------------------------------------

import bisect
import json
import math
import numbers
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 64
DTC_CODES = 128
PUMP_CODES = 16
OLD_PUMP_CODES = 8            # tables of the three-bit pump, refused by name
TRIM_CODES = 64
HOLD_WORDS = 4
SLOW_TEMPS = (0.0, 105.0)      # temperature ends of the slow path's and ring's tables, C
SLOW_OPTIONAL = ("slow_drive",)  # figures that corner files made before them lack

# Where vctrl is below the control device's threshold the ring does not tune,
# and the timed frequency then wanders, by up to 3.4 parts in 1e4 at ss and
# 0 C. A fall under 1e-3 is taken as flat; the curve is built on the running
# maximum.
FLAT_TOLERANCE = 1e-3


# ----------------------------------------------------------------------------
# Tuning curve of one measured band
# ----------------------------------------------------------------------------

class Curve:
    """Monotone cubic (PCHIP) through f(vctrl), extended by straight lines."""

    def __init__(self, vctrl, frequency):
        shape = PchipInterpolator(vctrl, frequency)
        self.knots = [float(v) for v in vctrl]
        self.pieces = [tuple(float(c) for c in shape.c[:, i]) for i in range(len(vctrl) - 1)]
        slope = shape.derivative()
        self.first = (self.knots[0], float(frequency[0]), float(slope(self.knots[0])))
        self.last = (self.knots[-1], float(frequency[-1]), float(slope(self.knots[-1])))

    def frequency(self, vctrl):
        knot, value, slope = self.first
        if vctrl <= knot:
            return value + slope * (vctrl - knot)
        knot, value, slope = self.last
        if vctrl >= knot:
            return value + slope * (vctrl - knot)
        index = bisect.bisect_right(self.knots, vctrl) - 1
        h = vctrl - self.knots[index]
        c3, c2, c1, c0 = self.pieces[index]
        return ((c3 * h + c2) * h + c1) * h + c0

    def slope(self, vctrl):
        knot, _, slope = self.first
        if vctrl <= knot:
            return slope
        knot, _, slope = self.last
        if vctrl >= knot:
            return slope
        index = bisect.bisect_right(self.knots, vctrl) - 1
        h = vctrl - self.knots[index]
        c3, c2, c1, _ = self.pieces[index]
        return (3 * c3 * h + 2 * c2) * h + c1


# ----------------------------------------------------------------------------
# Tuning curve of any band
# ----------------------------------------------------------------------------

class BandCurve:
    """Period interpolated linearly in band code between measured curves.

    The blend is scaled by the coarse table's period over the same blend of
    the coarse table, so a measured band is returned exactly and the coarse
    table sets the period of a band between or beyond the measured ones.
    """

    def __init__(self, lower, upper, weight, scale):
        self.lower = lower
        self.upper = upper
        self.weight = weight
        self.scale = scale

    def frequency(self, vctrl):
        if self.upper is None:
            return self.lower.frequency(vctrl) / self.scale
        period = ((1 - self.weight) / self.lower.frequency(vctrl)
                  + self.weight / self.upper.frequency(vctrl))
        return 1 / (self.scale * period)

    def slope(self, vctrl):
        if self.upper is None:
            return self.lower.slope(vctrl) / self.scale
        f0, f1 = self.lower.frequency(vctrl), self.upper.frequency(vctrl)
        period = (1 - self.weight) / f0 + self.weight / f1
        period_slope = -((1 - self.weight) * self.lower.slope(vctrl) / f0 ** 2
                         + self.weight * self.upper.slope(vctrl) / f1 ** 2)
        return -period_slope / (self.scale * period ** 2)


class TunedCurve:
    """A band's curve times a factor that is piecewise linear in vctrl."""

    def __init__(self, curve, knots, factors):
        self.curve = curve
        self.knots = knots
        self.factors = factors
        self.last = len(knots) - 2

    def _factor(self, vctrl):
        knots = self.knots
        i = min(max(bisect.bisect_right(knots, vctrl) - 1, 0), self.last)
        slope = (self.factors[i + 1] - self.factors[i]) / (knots[i + 1] - knots[i])
        return self.factors[i] + slope * (vctrl - knots[i]), slope

    def frequency(self, vctrl):
        return self.curve.frequency(vctrl) * self._factor(vctrl)[0]

    def slope(self, vctrl):
        factor, slope = self._factor(vctrl)
        return self.curve.slope(vctrl) * factor + self.curve.frequency(vctrl) * slope


# ----------------------------------------------------------------------------
# Field checks
# ----------------------------------------------------------------------------

def table_lsb(delays):
    """Mean step of a DTC code table, first code to last."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("a DTC table needs two or more finite delays")
    if not delays[-1] > delays[0]:
        raise ValueError("the DTC's last code is not later than its first")
    return float((delays[-1] - delays[0]) / (delays.size - 1))


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: non-finite value")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} = {value!r} must be positive")
    return value


def _numbers(name, values, length=None, minimum=1):
    if not isinstance(values, (list, tuple)):
        raise ValueError(f"{name}: expected a list, got {type(values).__name__}")
    if length is not None and len(values) != length:
        raise ValueError(f"{name}: {len(values)} values, {length} expected")
    if len(values) < minimum:
        raise ValueError(f"{name}: {len(values)} values, at least {minimum} needed")
    return [_number(f"{name}[{i}]", value) for i, value in enumerate(values)]


def _integers(name, values):
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"{name}: expected a non-empty list")
    result = []
    for i, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise ValueError(f"{name}[{i}]: expected an integer, got {value!r}")
        result.append(int(value))
    if any(b >= a for a, b in zip(result[1:], result)) or result[0] < 0 or result[-1] >= BANDS:
        raise ValueError(f"{name}: bands must rise strictly within 0..{BANDS - 1}")
    return result


def _finite_tree(name, value):
    if isinstance(value, dict):
        for key, item in value.items():
            _finite_tree(f"{name}.{key}", item)
    elif isinstance(value, (list, tuple)):
        for i, item in enumerate(value):
            _finite_tree(f"{name}[{i}]", item)
    elif isinstance(value, float) and not math.isfinite(value):
        raise ValueError(f"{name}: non-finite value")


def _text(name, value):
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"{name}: expected a non-empty string")
    return value


# ----------------------------------------------------------------------------
# Corner parameters
# ----------------------------------------------------------------------------

@dataclass
class CornerParams:
    corner:            str
    vdd:               float
    temp:              float
    rfac:              float
    cfac:              float
    cwire:             float
    generated_by:      str
    f_ref:             float
    vco_coarse_bands:  list
    vco_coarse_freq:   list
    vco_bands:         list
    vco_vctrl:         list
    vco_freq:          list
    retime_delay:      float
    div_high_cycles:   float
    dtc_delay:         list
    r1:                float
    c1:                float
    c2:                float
    pump_up:           list
    pump_dn:           list
    pump_up_slope:     list
    pump_dn_slope:     list
    pfd_reset:         float
    pfd_offset:        float
    pump_effective:    float
    vctrl_leak:        float
    sampler_trim:      list
    vwin_low:          float
    vwin_high:         float
    hold_levels:       list
    noise:             dict = field(default_factory=dict)
    slow_gm:           list = None     # S at each of SLOW_TEMPS, signed as measured; DC sweep of the released cell
    slow_cap:          float = None    # F, Cint as written times cfac
    slow_vfix_low:     float = None    # V, output limits of the released cell, DC sweeps driven hard
    slow_vfix_high:    float = None
    slow_preset:       float = None    # V, held cell's operating point
    slow_offset:       list = None     # A into vfix at vctrl = vmid, each temperature; released cell, so the
                                       # transconductor's imbalance and the preset driver's off-current
    slow_leak:         list = None     # A into vfix from the running ring's Nfix gate, each temperature;
                                       # operating points over a cycle of the ring
    slow_drive:        float = None    # ohm, held preset driver seen from vfix; two operating points, +-10 uA
    ring_band:         int = None
    ring_vctrl:        list = None
    ring_vfix:         list = None
    ring_freq:         list = None     # Hz, [temperature][vfix][vctrl]
    ring_kvdd:         float = None    # Hz/V at ring_band, vmid and the preset

    def __post_init__(self):
        self.corner = _text("corner", self.corner)
        self.generated_by = _text("generated_by", self.generated_by)
        for name in ("vdd", "rfac", "cfac", "f_ref", "r1", "c1", "c2", "div_high_cycles"):
            setattr(self, name, _positive(name, getattr(self, name)))
        self.pump_effective = _positive("pump_effective", self.pump_effective)
        for name in ("temp", "cwire", "retime_delay", "pfd_reset", "pfd_offset", "vctrl_leak",
                     "vwin_low", "vwin_high"):
            setattr(self, name, _number(name, getattr(self, name)))
        for name in ("cwire", "retime_delay", "pfd_reset"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} = {getattr(self, name)!r} is negative")
        if self.vwin_low >= self.vwin_high:
            raise ValueError("vwin_low must lie below vwin_high")

        # bands and tuning curves
        self.vco_coarse_bands = _integers("vco_coarse_bands", self.vco_coarse_bands)
        if self.vco_coarse_bands[0] != 0 or self.vco_coarse_bands[-1] != BANDS - 1:
            raise ValueError(f"vco_coarse_bands must span 0..{BANDS - 1}")
        self.vco_coarse_freq = _numbers("vco_coarse_freq", self.vco_coarse_freq,
                                        len(self.vco_coarse_bands))
        self.vco_bands = _integers("vco_bands", self.vco_bands)
        self.vco_vctrl = _numbers("vco_vctrl", self.vco_vctrl, minimum=3)
        if any(b <= a for a, b in zip(self.vco_vctrl, self.vco_vctrl[1:])):
            raise ValueError("vco_vctrl: not strictly increasing")
        if self.vco_vctrl[0] > self.vwin_low or self.vco_vctrl[-1] < self.vwin_high:
            raise ValueError("vco_vctrl does not cover the vctrl window")
        if not isinstance(self.vco_freq, (list, tuple)) or len(self.vco_freq) != len(self.vco_bands):
            raise ValueError(f"vco_freq: expected {len(self.vco_bands)} curves")
        self.vco_freq = [_numbers(f"vco_freq[{i}]", row, len(self.vco_vctrl))
                         for i, row in enumerate(self.vco_freq)]
        if min(self.vco_coarse_freq) <= 0 or min(min(row) for row in self.vco_freq) <= 0:
            raise ValueError("vco frequencies must be positive")
        for band, row in zip(self.vco_bands, self.vco_freq):
            if any(b < a * (1 - FLAT_TOLERANCE) for a, b in zip(row, row[1:])) or row[-1] <= row[0]:
                raise ValueError(f"band {band}: frequency does not rise with vctrl")

        # blocks
        self.dtc_delay = _numbers("dtc_delay", self.dtc_delay, DTC_CODES)
        for name in ("pump_up", "pump_dn", "pump_up_slope", "pump_dn_slope"):
            values = getattr(self, name)
            if isinstance(values, (list, tuple)) and len(values) == OLD_PUMP_CODES:
                raise ValueError(f"{name}: {OLD_PUMP_CODES} codes, a table of the three-bit pump; "
                                 f"the four-bit pump has {PUMP_CODES}, so the corner file must be measured again")
        for name in ("pump_up", "pump_dn"):
            values = _numbers(name, getattr(self, name), PUMP_CODES)
            if min(values) <= 0:
                raise ValueError(f"{name}: currents must be positive")
            setattr(self, name, values)
        for name in ("pump_up_slope", "pump_dn_slope"):
            setattr(self, name, _numbers(name, getattr(self, name), PUMP_CODES))
        self.sampler_trim = _numbers("sampler_trim", self.sampler_trim, TRIM_CODES)

        # hold word 0 releases vctrl and has no level
        levels = self.hold_levels
        if not isinstance(levels, (list, tuple)) or len(levels) != HOLD_WORDS:
            raise ValueError(f"hold_levels: expected {HOLD_WORDS} entries")
        if levels[0] is not None and not (isinstance(levels[0], float) and math.isnan(levels[0])):
            raise ValueError("hold_levels[0] must be NaN (released)")
        held = _numbers("hold_levels[1:]", list(levels[1:]), HOLD_WORDS - 1)
        if not held[0] < held[1] < held[2]:
            raise ValueError("hold_levels must rise from vml to vmh")
        self.hold_levels = [math.nan] + held

        if not isinstance(self.noise, dict):
            raise ValueError("noise: expected a mapping")
        _finite_tree("noise", self.noise)
        self._check_slow()
        self._build_curves()

    # ------------------------------------------------------------------------
    # Derived voltages
    # ------------------------------------------------------------------------

    @property
    def vml(self):
        return self.hold_levels[1]

    @property
    def vmid(self):
        return self.hold_levels[2]

    @property
    def vmh(self):
        return self.hold_levels[3]

    @property
    def t_ref(self):
        return 1 / self.f_ref

    # ------------------------------------------------------------------------
    # Slow path and the ring's vfix, temperature and supply law
    # ------------------------------------------------------------------------

    @classmethod
    def slow_names(cls):
        return [item.name for item in fields(cls)
                if item.name.startswith(("slow_", "ring_")) and item.name not in SLOW_OPTIONAL]

    @property
    def has_slow(self):
        return self.slow_gm is not None

    def _check_slow(self):
        if self.slow_drive is not None:
            self.slow_drive = _positive("slow_drive", self.slow_drive)
        given = [name for name in self.slow_names() if getattr(self, name) is not None]
        if not given:
            return
        if len(given) != len(self.slow_names()):
            absent = [name for name in self.slow_names() if name not in given]
            raise ValueError(f"slow path fields incomplete, missing {absent}")
        ends = len(SLOW_TEMPS)
        for name in ("slow_gm", "slow_offset", "slow_leak"):
            setattr(self, name, _numbers(name, getattr(self, name), ends))
        if 0.0 in self.slow_gm:
            raise ValueError("slow_gm: zero transconductance")
        self.slow_cap = _positive("slow_cap", self.slow_cap)
        for name in ("slow_vfix_low", "slow_vfix_high", "slow_preset", "ring_kvdd"):
            setattr(self, name, _number(name, getattr(self, name)))
        if not self.slow_vfix_low <= self.slow_preset <= self.slow_vfix_high \
                or self.slow_vfix_low >= self.slow_vfix_high:
            raise ValueError("slow path limits must bracket the preset")
        band = self.ring_band
        if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < BANDS:
            raise ValueError(f"ring_band {band!r} outside 0..{BANDS - 1}")
        self.ring_band = int(band)
        for name in ("ring_vctrl", "ring_vfix"):
            values = _numbers(name, getattr(self, name), minimum=2)
            if any(b <= a for a, b in zip(values, values[1:])):
                raise ValueError(f"{name}: not strictly increasing")
            setattr(self, name, values)
        table = self.ring_freq
        if not isinstance(table, (list, tuple)) or len(table) != ends:
            raise ValueError(f"ring_freq: expected {ends} temperatures")
        rows = []
        for t, plane in enumerate(table):
            if not isinstance(plane, (list, tuple)) or len(plane) != len(self.ring_vfix):
                raise ValueError(f"ring_freq[{t}]: expected {len(self.ring_vfix)} vfix rows")
            rows.append([_numbers(f"ring_freq[{t}][{i}]", row, len(self.ring_vctrl))
                         for i, row in enumerate(plane)])
        if min(min(min(row) for row in plane) for plane in rows) <= 0:
            raise ValueError("ring_freq: frequencies must be positive")
        self.ring_freq = rows
        self._ring = np.array(rows)
        self._ring_base = None

    def vfix_limits(self):
        """vfix range of the model: the path's output limits inside the ring's table."""
        return max(self.slow_vfix_low, self.ring_vfix[0]), min(self.slow_vfix_high, self.ring_vfix[-1])

    def slow_at(self, name, temperature):
        """A slow-path figure at a temperature, linear between the two ends."""
        low, high = getattr(self, name)
        weight = (temperature - SLOW_TEMPS[0]) / (SLOW_TEMPS[1] - SLOW_TEMPS[0])
        return low + weight * (high - low)

    def ring_ratios(self, vfix, temperature, supply=0.0):
        """Frequency factor at each ring_vctrl point against vfix at its preset and the corner's temperature.

        Bilinear in vctrl and vfix, linear in temperature between 0 and
        105 C, and straight beyond the table's edges. supply is vdd less the
        corner's vdd.
        """
        weight = (temperature - SLOW_TEMPS[0]) / (SLOW_TEMPS[1] - SLOW_TEMPS[0])
        corner = (self.temp - SLOW_TEMPS[0]) / (SLOW_TEMPS[1] - SLOW_TEMPS[0])

        def plane(w):
            return self._ring[0] + w * (self._ring[1] - self._ring[0])

        def column(table, x):
            grid = self.ring_vfix
            i = min(max(bisect.bisect_right(grid, x) - 1, 0), len(grid) - 2)
            u = (x - grid[i]) / (grid[i + 1] - grid[i])
            return table[i] + u * (table[i + 1] - table[i])

        if self._ring_base is None:
            base = column(plane(corner), self.slow_preset)
            self._ring_base = (base, float(np.interp(self.vmid, self.ring_vctrl, base)))
        base, f_mid = self._ring_base
        ratios = column(plane(weight), vfix) / base
        return ratios * (1 + self.ring_kvdd / f_mid * supply)

    def tuned_curve(self, band, vfix, temperature, supply=0.0):
        """Tuning curve of a band with vfix, the die temperature and the supply applied.

        The measured band's factor is applied to every band, so the ring's
        vfix and temperature law is taken as a ratio that does not depend on
        the band.
        """
        return TunedCurve(self.band_curve(band), self.ring_vctrl,
                          self.ring_ratios(vfix, temperature, supply).tolist())

    # ------------------------------------------------------------------------
    # Tuning law
    # ------------------------------------------------------------------------

    def _build_curves(self):
        self._measured = {band: Curve(self.vco_vctrl, np.maximum.accumulate(row))
                          for band, row in zip(self.vco_bands, self.vco_freq)}
        coarse_period = [1 / f for f in self.vco_coarse_freq]
        self._coarse = lambda band: float(np.interp(band, self.vco_coarse_bands, coarse_period))
        self._bands = {}

    def band_curve(self, band):
        """Scalar tuning curve of one band, for the per-event path."""
        if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < BANDS:
            raise ValueError(f"band {band!r} outside 0..{BANDS - 1}")
        band = int(band)
        if band not in self._bands:
            self._bands[band] = self._blend(band)
        return self._bands[band]

    def _blend(self, band):
        if band in self._measured:
            return BandCurve(self._measured[band], None, 0.0, 1.0)
        position = bisect.bisect_left(self.vco_bands, band)
        if position == 0 or position == len(self.vco_bands):
            nearest = self.vco_bands[0 if position == 0 else -1]
            scale = self._coarse(band) / self._coarse(nearest)
            return BandCurve(self._measured[nearest], None, 0.0, scale)
        low, high = self.vco_bands[position - 1], self.vco_bands[position]
        weight = (band - low) / (high - low)
        blend = (1 - weight) * self._coarse(low) + weight * self._coarse(high)
        return BandCurve(self._measured[low], self._measured[high], weight,
                         self._coarse(band) / blend)

    def frequency(self, band, vctrl):
        curve = self.band_curve(band)
        if np.ndim(vctrl) == 0:
            return curve.frequency(float(vctrl))
        return np.array([curve.frequency(float(v)) for v in np.ravel(vctrl)]).reshape(np.shape(vctrl))

    def local_slope(self, band, vctrl):
        curve = self.band_curve(band)
        if np.ndim(vctrl) == 0:
            return curve.slope(float(vctrl))
        return np.array([curve.slope(float(v)) for v in np.ravel(vctrl)]).reshape(np.shape(vctrl))

    # ------------------------------------------------------------------------
    # Pump
    # ------------------------------------------------------------------------

    def pump_currents(self, code, vctrl):
        """Effective up and down currents at one code and vctrl, never below zero.

        The plateau currents are scaled by the charge per unit of phase error
        that the PFD and pump deliver about their balance point, because the
        switches' charge sharing makes a short pulse carry less than its
        plateau would.
        """
        if not 0 <= code < PUMP_CODES:
            raise ValueError(f"pump code {code!r} outside 0..{PUMP_CODES - 1}")
        shift = vctrl - self.vmid
        gain = 2 * self.pump_effective / (self.pump_up[3] + self.pump_dn[3])
        return (gain * max(0.0, self.pump_up[code] + self.pump_up_slope[code] * shift),
                gain * max(0.0, self.pump_dn[code] + self.pump_dn_slope[code] * shift))

    def dtc_lsb(self):
        return table_lsb(self.dtc_delay)

    # ------------------------------------------------------------------------
    # File
    # ------------------------------------------------------------------------

    @classmethod
    def names(cls):
        return [item.name for item in fields(cls)]

    @classmethod
    def load(cls, path):
        text = Path(path).read_text()

        def unique(pairs):
            keys = [key for key, _ in pairs]
            repeated = sorted({key for key in keys if keys.count(key) > 1})
            if repeated:
                raise ValueError(f"{path}: repeated field {', '.join(repeated)}")
            return dict(pairs)

        try:
            data = json.loads(text, object_pairs_hook=unique)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path}: expected an object at the top")
        missing = [name for name in cls.names()
                   if name not in data and name not in cls.slow_names() and name not in SLOW_OPTIONAL]
        unknown = [name for name in data if name not in cls.names()]
        if missing or unknown:
            raise ValueError(f"{path}: missing fields {missing}, unknown fields {unknown}")
        try:
            return cls(**data)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    def save(self, path):
        values = {name: getattr(self, name) for name in self.names()
                  if getattr(self, name) is not None
                  or (name not in self.slow_names() and name not in SLOW_OPTIONAL)}
        values["hold_levels"] = [None] + list(self.hold_levels[1:])
        lines = [f'  "{name}": {json.dumps(value, allow_nan=False)}' for name, value in values.items()]
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")
