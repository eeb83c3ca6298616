# ----------------------------------------------------------------------------
# noise.py   Output phase noise and jitter by source
# ----------------------------------------------------------------------------
"""Phase noise at the output from the corner file's noise field and one loop.

The ring follows Hajimiri and Lee, "A General Theory of Phase Noise in
Electrical Oscillators": every device's noise current is weighted by the
impulse sensitivity of the node it enters, times its own modulation over the
cycle. White noise sees the rms of that product, flicker noise its mean.

Every L here is single-sideband, linear and per Hz. Offsets are in Hz
throughout and become rad/s inside hajimiri_lee(), where the formula wants
them.
"""

import math
import numbers

import numpy as np

from model.loop_math import closed_loop_gain, open_loop_gain

BOLTZMANN = 1.380649e-23

BAND_HZ        = (1e6, 156e6)   # jitter integration band
MARGIN_FLICKER = 10             # flicker scale of the margin figure
GRID_POINTS    = 1201           # offsets across the band, log spaced
ROLES          = ("stage", "shared", "single")
NODES          = ("ph0", "foot")
SOURCES        = ("vco", "reference", "pump", "dtc", "r1")


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _number(where, value, low=None, above=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"noise {where}: expected a finite number, got {value!r}")
    if low is not None and value < low:
        raise ValueError(f"noise {where} = {value!r} is below {low}")
    if above is not None and value <= above:
        raise ValueError(f"noise {where} = {value!r} must exceed {above}")
    return float(value)


def _series(where, values, length=None, minimum=1, low=None):
    if not isinstance(values, (list, tuple)):
        raise ValueError(f"noise {where}: expected a list")
    if length is not None and len(values) != length:
        raise ValueError(f"noise {where}: {len(values)} values, {length} expected")
    if len(values) < minimum:
        raise ValueError(f"noise {where}: {len(values)} values, at least {minimum} needed")
    return np.array([_number(f"{where}[{i}]", v, low) for i, v in enumerate(values)])


def _field(mapping, where, name):
    if not isinstance(mapping, dict):
        raise ValueError(f"noise {where}: expected a mapping")
    if name not in mapping:
        raise ValueError(f"noise {where}: missing {name}")
    return mapping[name]


def check(noise):
    """Raise ValueError unless the noise field is whole and sane."""
    _number("flicker_hz", _field(noise, "", "flicker_hz"), above=0)
    ring = _field(noise, "", "ring")
    _number("ring.frequency", _field(ring, "ring", "frequency"), above=0)
    _number("ring.q_max", _field(ring, "ring", "q_max"), above=0)
    _number("ring.flicker_exponent", _field(ring, "ring", "flicker_exponent"), low=0.5)
    isf = _field(ring, "ring", "isf")
    for node, minimum in (("ph0", 8), ("foot", 4)):
        entry = _field(isf, "ring.isf", node)
        phase = _series(f"isf.{node}.phase", _field(entry, f"isf.{node}", "phase"), minimum=minimum)
        _series(f"isf.{node}.sensitivity", _field(entry, f"isf.{node}", "sensitivity"), len(phase))
        if np.any(phase < 0) or np.any(phase >= 1):
            raise ValueError(f"noise isf.{node}.phase: outside one cycle")
    points = _series("ring.bias_phase", _field(ring, "ring", "bias_phase"), minimum=3)
    if points.size % 3 or not np.allclose(points, np.arange(points.size) / points.size):
        raise ValueError("noise ring.bias_phase: must be uniform over one cycle, a multiple of 3 long")
    sources = _field(ring, "ring", "sources")
    if not isinstance(sources, dict) or not sources:
        raise ValueError("noise ring.sources: expected a non-empty mapping")
    for name, source in sources.items():
        if _field(source, name, "role") not in ROLES:
            raise ValueError(f"noise {name}: role {source['role']!r} not one of {ROLES}")
        nodes = _field(source, name, "nodes")
        if not isinstance(nodes, dict) or not nodes or any(
                node not in NODES or sign not in (-1, 1) for node, sign in nodes.items()):
            raise ValueError(f"noise {name}: nodes must map {NODES} to -1 or 1")
        for part in ("white", "flicker"):
            _series(f"{name}.{part}", _field(source, name, part), points.size, low=0)

    pump = _field(noise, "", "pump")
    for name in ("on_white", "on_flicker", "off_white", "off_flicker"):
        _number(f"pump.{name}", _field(pump, "pump", name), low=0)
    _number("pump.on_time", _field(pump, "pump", "on_time"), above=0)
    dtc = _field(noise, "", "dtc")
    _number("dtc.jitter", _field(dtc, "dtc", "jitter"), low=0)
    _number("dtc.flicker", _field(dtc, "dtc", "flicker"), low=0)
    r1 = _field(noise, "", "r1")
    _number("r1.temperature", _field(r1, "r1", "temperature"), above=0)
    reference = _field(noise, "", "reference")
    _number("reference.frequency", _field(reference, "reference", "frequency"), above=0)
    _number("reference.floor_dbc_hz", _field(reference, "reference", "floor_dbc_hz"))
    _number("reference.flicker_corner_hz", _field(reference, "reference", "flicker_corner_hz"), low=0)
    return noise


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def periodic_at(phase, values, at):
    """Linear interpolation of a function of phase (cycles), periodic in 1."""
    phase = np.asarray(phase, dtype=float) % 1.0
    order = np.argsort(phase)
    phase, values = phase[order], np.asarray(values, dtype=float)[order]
    wrapped = np.concatenate([phase[-1:] - 1, phase, phase[:1] + 1])
    extended = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, extended)


def hajimiri_lee(gamma, current_psd, q_max, offset_hz):
    """L = Gamma^2 (i_n^2 / df) / (2 q_max^2 dw^2), with dw in rad/s.

    Gamma is Gamma_rms for white noise and the dc part Gamma_0 for flicker,
    current_psd the one-sided i_n^2/df at the offset (A^2/Hz).
    """
    offset_rad = 2 * np.pi * np.asarray(offset_hz, dtype=float)
    return gamma ** 2 * current_psd / (2 * q_max ** 2 * offset_rad ** 2)


def effective_isf(ring, source, part):
    """Gamma times the noise modulation over the bias points, and the PSD it is scaled to.

    The modulation is the square root of the source's PSD at each bias point
    over its largest. A shared source drives all three stages, whose nodes
    follow ph0 a third of a cycle apart, so its terms add coherently.
    """
    phase = np.asarray(ring["bias_phase"], dtype=float)
    psd = np.asarray(source[part], dtype=float)
    largest = psd.max()
    if largest == 0:
        return np.zeros_like(phase), 0.0
    modulation = np.sqrt(psd / largest)
    gamma = np.zeros_like(phase)
    for node, sign in source["nodes"].items():
        entry = ring["isf"][node]
        gamma += sign * ring["q_max"] * periodic_at(entry["phase"], entry["sensitivity"], phase)
    effective = gamma * modulation
    if source["role"] == "shared":
        third = phase.size // 3
        effective = sum(np.roll(effective, -k * third) for k in range(3))
    return effective, largest


def copies(source):
    return 3 if source["role"] == "stage" else 1


def ring_phase_noise(ring, offset_hz, flicker_hz, flicker_scale=1.0):
    """Free-running L of the ring as measured, white and flicker summed over its sources."""
    q_max = ring["q_max"]
    flicker_shape = (flicker_hz / np.asarray(offset_hz, dtype=float)) ** ring["flicker_exponent"]
    total = np.zeros_like(np.asarray(offset_hz, dtype=float))
    for source in ring["sources"].values():
        effective, white_psd = effective_isf(ring, source, "white")
        gamma_rms = math.sqrt(np.mean(effective ** 2))
        total += copies(source) * hajimiri_lee(gamma_rms, white_psd, q_max, offset_hz)

        effective, flicker_psd = effective_isf(ring, source, "flicker")
        gamma_dc = float(np.mean(effective))
        total += copies(source) * hajimiri_lee(gamma_dc, flicker_scale * flicker_psd * flicker_shape,
                                               q_max, offset_hz)
    return total


def vco_phase_noise(noise, offset_hz, f_out, flicker_scale=1.0):
    """Ring L at the output frequency.

    The band bank only adds capacitance, so q_max scales as 1/f and L as f^2
    for the same devices and bias.
    """
    ring = noise["ring"]
    return (ring_phase_noise(ring, offset_hz, noise["flicker_hz"], flicker_scale)
            * (f_out / ring["frequency"]) ** 2)


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------

def vco_shaping(loop, f):
    """|phi_out / phi_vco|^2, a high pass at the loop bandwidth."""
    return np.abs(1 / (1 + open_loop_gain(loop, f))) ** 2


def reference_shaping(loop, f):
    """|phi_out / phi_ref|^2, N^2 inside the bandwidth."""
    return np.abs(closed_loop_gain(loop, f)) ** 2


def pump_shaping(loop, f):
    """|phi_out / i_pump|^2 (rad^2/A^2): a pump current is a phase error of 2 pi i / I_cp."""
    return (2 * np.pi / loop.icp) ** 2 * reference_shaping(loop, f)


def r1_shaping(loop, f):
    """|phi_out / v_R1|^2 (rad^2/V^2) for a noise voltage in series with R1.

    It reaches vctrl through C2 against R1 and C1, then the VCO integrates it
    inside the loop.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c_total = loop.c1 + loop.c2
    divider = (loop.c1 / c_total) / (1 + s * loop.r1 * loop.c1 * loop.c2 / c_total)
    vco = 2 * np.pi * loop.kvco / s
    return np.abs(divider * vco / (1 + open_loop_gain(loop, f))) ** 2


# ----------------------------------------------------------------------------
# Sources at the output
# ----------------------------------------------------------------------------

def phase_noise_by_source(noise, loop, offset_hz, flicker_scale=1.0):
    """L at the output (linear, per Hz) of each source, as arrays over offset_hz."""
    check(noise)
    f = np.asarray(offset_hz, dtype=float)
    f_ref = noise["reference"]["frequency"]
    f_out = loop.n * f_ref

    # reference, assumed
    reference = noise["reference"]
    reference_in = 10 ** (reference["floor_dbc_hz"] / 10) * (1 + reference["flicker_corner_hz"] / f)

    # pump: white noise in the on window, flicker sampled by it
    pump = noise["pump"]
    duty = pump["on_time"] * f_ref
    pump_psd = (duty * pump["on_white"] + (1 - duty) * pump["off_white"]
                + flicker_scale * (duty ** 2 * pump["on_flicker"]
                                   + (1 - duty) ** 2 * pump["off_flicker"]) * noise["flicker_hz"] / f)

    # DTC: white edge jitter at f_ref, and a slow drift of its delay
    dtc = noise["dtc"]
    dtc_psd = 2 * dtc["jitter"] ** 2 / f_ref + flicker_scale * dtc["flicker"] * noise["flicker_hz"] / f

    # R1 at the corner's temperature
    r1_psd = 4 * BOLTZMANN * noise["r1"]["temperature"] * loop.r1

    return {
        "vco":       vco_phase_noise(noise, f, f_out, flicker_scale) * vco_shaping(loop, f),
        "reference": reference_in * reference_shaping(loop, f),
        "pump":      pump_psd / 2 * pump_shaping(loop, f),
        "dtc":       (2 * np.pi * f_ref) ** 2 * dtc_psd / 2 * reference_shaping(loop, f),
        "r1":        r1_psd / 2 * r1_shaping(loop, f),
    }


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def band_grid(band=BAND_HZ, points=GRID_POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def integrated_jitter(offset_hz, ssb, f_out, band=BAND_HZ):
    """Rms jitter (s) of an output at f_out from its L over band: sqrt(2 int L df) / (2 pi f_out)."""
    f = np.asarray(offset_hz, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.shape != ssb.shape:
        raise ValueError("offsets and L must be 1-D arrays of one length")
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0):
        raise ValueError("L must be finite and non-negative")
    if np.any(np.diff(f) <= 0) or f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"offsets must rise and cover {band[0]:g} to {band[1]:g} Hz")
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    phase_variance = 2 * np.trapezoid(ssb[inside], f[inside])
    return math.sqrt(phase_variance) / (2 * math.pi * f_out)


def jitter_by_source(noise, loop, flicker_scale=1.0, band=BAND_HZ):
    """Rms jitter (s) of every source over band, and their total in quadrature."""
    f = band_grid(band)
    f_out = loop.n * noise["reference"]["frequency"]
    spectra = phase_noise_by_source(noise, loop, f, flicker_scale)
    jitter = {name: integrated_jitter(f, ssb, f_out, band) for name, ssb in spectra.items()}
    jitter["total"] = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return jitter


def jitter_report(noise, loop):
    """The jitter with the kit's flicker and with the margin figure beside it."""
    return {"kit_flicker": jitter_by_source(noise, loop),
            "flicker_x10": jitter_by_source(noise, loop, MARGIN_FLICKER)}


def worst_loop(noise, loops):
    """The loop setting of largest total jitter with the kit's flicker, and its report."""
    loops = list(loops)
    if not loops:
        raise ValueError("no loop setting given")
    reports = [jitter_report(noise, loop) for loop in loops]
    index = max(range(len(loops)), key=lambda i: reports[i]["kit_flicker"]["total"])
    return loops[index], reports[index]


def dbc(ssb):
    return 10 * np.log10(ssb)
