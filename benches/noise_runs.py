#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_runs.py   Device noise and sensitivities for the jitter estimate
# ----------------------------------------------------------------------------
"""measure_noise(setup, params) fills the corner file's noise field.

By hand: build/venv/bin/python benches/noise_runs.py --corner tt --params FILE
"""

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402
from measure import edges, wave  # noqa: E402
from measure.supply import mean_between  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

TARGET_HZ       = 8.0e9      # ring band chosen nearest this at vmid
LOGIC_R         = "1k"       # output resistance of the logic's drivers
STEP            = 1e-12      # largest time step of the ring transient
SETTLE_CYCLES   = 12         # ring cycles before the first kick
KICKS           = 40         # kicks in the one transient
FOOT_EVERY      = 4          # every fourth kick goes to the foot
DOUBLE_EVERY    = 5          # every fifth ring kick carries twice the charge
CYCLES_PER_KICK = 4          # ring cycles from one kick to the next
SKIP_CYCLES     = 1.5        # edges this soon after a kick are not fitted
KICK_CHARGE     = 3e-15      # about 1 % of q_max at ph0; 6 fC was not linear at ss
FOOT_CHARGE     = 30e-15     # the foot is about ten times less sensitive
KICK_WIDTH      = 2e-12      # base of the triangular kick
LINEAR_LIMIT    = 0.1        # largest relative error of the doubled kicks
UNLISTED_LIMIT  = 0.02       # largest share of a held node's noise from unlisted sources
BIAS_POINTS     = 12         # bias points over one cycle, a multiple of 3
FLICKER_HZ      = 1e6        # flicker parts are given at this frequency
SLOPE_HZ        = 1e8        # second point for the flicker exponent
PUMP_CODE       = 3
PUMP_BITS       = 4
DTC_CODES       = 128
DTC_STEP        = 0.5e-12
DTC_LEAD        = 0.25e-9    # the retimer's first edge comes before this
DTC_MARGIN      = 1.3        # run past the code's delay by this factor
EDGE_START      = 0.05       # a node starts to move at this fraction of vdd
BUMP            = 1e-3       # step of a held node for its conductance

# Assumed reference: a 312.5 MHz crystal-derived clock with its input buffer,
# flat at -150 dBc/Hz with a 1/f rise below 1 MHz. It is outside the IP and
# is not simulated.
REFERENCE = {
    "assumed": "312.5 MHz crystal-derived reference with its buffer, not simulated",
    "floor_dbc_hz": -150.0,
    "flicker_corner_hz": 1e6,
}

# ring noise sources by role
#   stage:  one of three identical stages, weighted by its own nodes
#   shared: drives all three stages alike (band bit drivers)
#   single: on the shared foot node
BANK = [f"n.xvco.xbank0.n{bit}" for bit in range(6)] + [f"r.xvco.xbank0.r{bit}" for bit in range(6)]
RING_SOURCES = {
    "n.xvco.np0":  ("stage",  {"ph0": -1}),
    "n.xvco.nn0":  ("stage",  {"ph0": -1, "foot": 1}),
    **{name: ("stage", {"ph0": 1}) for name in BANK},
    **{f"rband{bit}": ("shared", {"ph0": 1}) for bit in range(6)},
    "n.xvco.nctl": ("single", {"foot": -1}),
    "n.xvco.nfix": ("single", {"foot": -1}),
    "n.xvco.nen":  ("single", {"foot": 1}),
    "ren":         ("single", {"foot": 1}),
}
SENSES = ("ph0", "foot")

# The pull-downs of all three stages also reach the foot. They are weighed
# as stage sources (nn0 at ph0, the other two by symmetry), so here they only
# count towards the check that the listed sources carry a held node's noise.
COVERED = {"ph0": [], "foot": ["n.xvco.nn0", "n.xvco.nn1", "n.xvco.nn2"]}


# ----------------------------------------------------------------------------
# Impulse sensitivity and edge jitter
# ----------------------------------------------------------------------------

def kick_plan(start, period, count=KICKS):
    """Kick times, nodes and charges, spread over the cycle by the golden ratio.

    The phase of each kick is measured afterwards, so a period a little off
    only reshuffles the phases. A doubled kick repeats the phase of the ring
    kick before it, for the linearity check.
    """
    golden = (math.sqrt(5) - 1) / 2
    kicks = []
    spread = ring = 0
    offset = 0.0
    for index in range(count):
        base = start + index * CYCLES_PER_KICK * period
        if index % FOOT_EVERY == FOOT_EVERY - 1:
            kicks.append(("foot", FOOT_CHARGE, base + (spread * golden % 1.0) * period))
            spread += 1
        elif ring % DOUBLE_EVERY == DOUBLE_EVERY - 1:
            kicks.append(("ph0", 2 * KICK_CHARGE, base + offset * period))
            ring += 1
        else:
            offset = spread * golden % 1.0
            kicks.append(("ph0", KICK_CHARGE, base + offset * period))
            spread += 1
            ring += 1
    return kicks


def edge_steps(edge_sets, kick_times, skip, guard=KICK_WIDTH):
    """Time step of the edges at each kick, by one least-squares fit.

    Every set of edges (one node, one direction) has its own offset and all
    share one period, a slow cubic drift and a step at every kick. Edges
    within guard seconds before a kick's centre or skip seconds after it are
    left out. Returns the steps (positive: edges later) and the residual rms.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick times must be given and rise")
    rows = []
    for kind, times in enumerate(edge_sets):
        times = np.asarray(times, dtype=float)
        if times.size < 2 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError(f"edge set {kind}: too few edges or not rising")
        for index, at in enumerate(times):
            before = np.searchsorted(kick_times, at)
            if before and at - kick_times[before - 1] < skip:
                continue
            if before < kick_times.size and kick_times[before] - at < guard:
                continue
            rows.append((kind, index, at, before))
    rows = np.array(rows)
    kinds = len(edge_sets)
    span = rows[:, 2].max() - rows[:, 2].min()
    x = (rows[:, 2] - rows[:, 2].min()) / span

    drift = DRIFT_ORDER - 1
    matrix = np.zeros((rows.shape[0], kinds + 1 + drift + kick_times.size))
    matrix[np.arange(rows.shape[0]), rows[:, 0].astype(int)] = 1
    matrix[:, kinds] = rows[:, 1]
    for order in range(2, DRIFT_ORDER + 1):
        matrix[:, kinds + order - 1] = x ** order
    for kick in range(kick_times.size):
        matrix[:, kinds + 1 + drift + kick] = rows[:, 3] > kick
    for kick in range(kick_times.size):
        after = rows[:, 3] == kick + 1
        before = rows[:, 3] == kick
        if not after.any() or not before.any():
            raise ValueError(f"kick {kick} has no fitted edge on one side")

    solution, _, rank, _ = np.linalg.lstsq(matrix, rows[:, 2], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("edge fit is singular")
    residual = rows[:, 2] - matrix @ solution
    return solution[kinds + 1 + drift:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(rises, kick_times, period):
    """Phase of each kick in cycles after the last rising edge before it.

    The settled period is used, because the kick itself moves the next edge.
    """
    rises = np.asarray(rises, dtype=float)
    phases = []
    for at in kick_times:
        index = np.searchsorted(rises, at) - 1
        if index < 0 or index + 1 >= rises.size:
            raise ValueError(f"kick at {at:.4e} s is not between two rising edges")
        phases.append(((at - rises[index]) / period) % 1.0)
    return np.array(phases)


GLITCH = 10e-12    # a rise and a fall closer than this are one kick's glitch


def clean_crossings(t, wave_of, level, glitch=GLITCH):
    """Rising and falling crossings of a phase, less the glitches of kicks.

    A kick that lands while its node sits at the level can carry it back
    across for a few ps (ff: a rise and a fall 2 to 4 ps apart); such a pair
    is no edge of the ring, so it is dropped.
    """
    marks = sorted([(at, 1) for at in edges.crossings(t, wave_of, level, "rise")] +
                   [(at, -1) for at in edges.crossings(t, wave_of, level, "fall")])
    kept = []
    for mark in marks:
        if kept and kept[-1][1] != mark[1] and mark[0] - kept[-1][0] < glitch:
            kept.pop()
            continue
        kept.append(mark)
    return (np.array([at for at, kind in kept if kind > 0]),
            np.array([at for at, kind in kept if kind < 0]))


def extract_isf(t, phases_of, level, kicks, settled_before):
    """Phase shift per charge of every kick, from the ring's own edges.

    phases_of holds the waveforms of ph0, ph1 and ph2. The period is taken
    from the rising edges of ph0 before settled_before, where no kick has
    landed yet. Returns the period, the kick phases (cycles after a rising
    edge of ph0), the sensitivity (rad/C, positive for an advance) and the
    fit's residual.
    """
    edge_sets = [edge for wave_of in phases_of for edge in clean_crossings(t, wave_of, level)]
    rises = edge_sets[0]
    settled = rises[rises < settled_before]
    if settled.size < 4:
        raise ValueError(f"{settled.size} rising edges of ph0 before the first kick")
    period = float(np.mean(np.diff(settled[-4:])))

    kick_times = np.array([at for _, _, at in kicks])
    fitted = [times[times > kick_times[0] - 4 * period] for times in edge_sets]
    steps, residual = edge_steps(fitted, kick_times, SKIP_CYCLES * period)
    phases = kick_phases(rises, kick_times, period)
    charges = np.array([charge for _, charge, _ in kicks])
    return period, phases, -2 * np.pi * steps / period / charges, residual


DRIFT_ORDER   = 3    # order of the slow drift in the edge fit
ISF_HARMONICS = 4    # Fourier terms of the single kicks' fit in the linearity check


def isf_fit(phases, sensitivity, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series through (phase, sensitivity), as a function."""
    phases, sensitivity = np.asarray(phases, dtype=float), np.asarray(sensitivity, dtype=float)
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} single kicks, at least {2 * harmonics + 2} needed")

    def basis(phase):
        phase = np.atleast_1d(np.asarray(phase, dtype=float))
        columns = [np.ones_like(phase)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * order * phase), np.sin(2 * np.pi * order * phase)]
        return np.column_stack(columns)

    weights = np.linalg.lstsq(basis(phases), sensitivity, rcond=None)[0]
    return lambda phase: basis(phase) @ weights


def linearity(kicks, sensitivity, phases=None):
    """Regression of the doubled ring kicks' sensitivity on the single kicks'.

    With phases, each doubled kick is set against a Fourier fit of the single
    kicks at its own measured phase. The doubled kick repeats its partner's
    planned phase, but a ring period a fraction of a percent off the planned
    one moves it by a few hundredths of a cycle, which on the steep parts of
    the ISF read as a 13 % slope error at tt. Without phases it is set
    against its partner. Returns the slope, 1 for a shift exactly
    proportional to the charge.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    ring = [index for index, (node, _, _) in enumerate(kicks) if node == "ph0"]
    singles = [index for index in ring if kicks[index][1] == KICK_CHARGE]
    doubles = [index for index in ring if kicks[index][1] != KICK_CHARGE]
    if phases is not None:
        phases = np.asarray(phases, dtype=float)
        if len(doubles) < 2:
            raise ValueError(f"{len(doubles)} doubled kicks, at least 2 needed")
        fit = isf_fit(phases[singles], sensitivity[singles])
        single = fit(phases[doubles])
        double = sensitivity[doubles]
        return float(np.sum(double * single) / np.sum(single ** 2))

    single, double = [], []
    partner = None
    for index, (node, charge, _) in enumerate(kicks):
        if node != "ph0":
            continue
        if charge == KICK_CHARGE:
            partner = index
        elif partner is not None:
            single.append(sensitivity[partner])
            double.append(sensitivity[index])
            partner = None
    if len(double) < 2:
        raise ValueError(f"{len(double)} doubled kicks with a partner, at least 2 needed")
    single, double = np.array(single), np.array(double)
    return float(np.sum(double * single) / np.sum(single ** 2))


def charge_swing(t, current, voltage, start, period):
    """Charge into a node from its lowest point in [start, start + period) to
    its highest in the period after that: q_max of the node."""
    t, current, voltage = (np.asarray(a, dtype=float) for a in (t, current, voltage))
    first = (t >= start) & (t < start + period)
    if first.sum() < 10:
        raise ValueError("too few samples in the cycle for q_max")
    low = int(np.flatnonzero(first)[np.argmin(voltage[first])])
    second = (t >= t[low]) & (t < t[low] + period)
    high = int(np.flatnonzero(second)[np.argmax(voltage[second])])
    if high - low < 3 or t[low] + period > t[-1]:
        raise ValueError("no whole rise of the node after its lowest point")
    return float(np.trapezoid(current[low:high + 1], t[low:high + 1]))


def node_window(window, current, slope, conductance):
    """Windows (white, flicker) over which a node's current noise moves its crossing.

    A node that integrates for window seconds keeps a charge error for good,
    but one that its own devices restore forgets it with tau = C / g, where
    C = current / slope. Charge kicks on the first restoring stage at tt gave
    about half the jitter that this window gives, so the estimate errs high.
    """
    if window <= 0 or current == 0 or slope == 0 or conductance < 0:
        raise ValueError("node window, current, slope or conductance out of range")
    if conductance == 0:
        return window, window
    tau = abs(current / slope) / conductance
    white = tau / 2 * (1 - math.exp(-2 * window / tau))
    flicker = tau * (1 - math.exp(-window / tau))
    return white, flicker


def ramp_jitter(white, window, current):
    """Rms timing error of a node that integrates white current noise.

    white is the one-sided current noise (A^2/Hz) into the node, window the
    time it integrates before it crosses, current its charging current.
    """
    if window <= 0 or current == 0 or white < 0:
        raise ValueError("ramp window, current or noise out of range")
    return math.sqrt(white * window / 2) / abs(current)


def white_and_flicker(frequency, psd):
    """Split a PSD sampled from FLICKER_HZ to SLOPE_HZ into A + B/f, B given at FLICKER_HZ."""
    matrix = np.column_stack([np.ones_like(frequency), FLICKER_HZ / frequency])
    (white, flicker), *_ = np.linalg.lstsq(matrix, psd, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def top_instance(name, rename):
    """An instance line of the analog top with its nets renamed, so a deck
    connects a block exactly as the top does."""
    lines = []
    for line in (ROOT / "circuits" / "doura.sp").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == name:
            nets = [rename.get(net, net) for net in words[1:-1]]
            return " ".join([words[0], *nets, words[-1]]), nets
    raise BenchError(f"the analog top has no instance {name}")


def band_sources(setup, band):
    lines = []
    for bit in range(6):
        level = setup.vdd if band >> bit & 1 else 0
        lines.append(f"vband{bit}  band{bit}_d  0  {level}")
        lines.append(f"rband{bit}  band{bit}_d  band{bit}  {LOGIC_R}")
    return "\n".join(lines)


def ring_netlist(setup, band, vctrl, supply_ac=False):
    """Ring and its buffer as in the top, vctrl held at vmid.

    vctrl is held by a source. Left on the filter alone, a foot kick would
    couple into vctrl and leave a frequency step where a phase step is read.
    The buffer's own loads (prescaler, retimer, output buffer) are left off:
    at tt they moved the ring's frequency by less than 0.1 ppm and nearly
    tripled the CPU time.
    """
    ac = " ac 1" if supply_ac else ""
    return f"""
* supplies and controls
vdd    vdd     0  dc {setup.vdd}{ac}
vctl   vctrl   0  {vctrl}
ven    en_d    0  {setup.vdd}
ren    en_d    en {LOGIC_R}
{band_sources(setup, band)}

* ring and buffer as in the top
{top_instance("xvco", {"vss": "0"})[0]}
{blocks.vfix_drive(setup)}
{top_instance("xvcobuf", {"vss": "0"})[0]}
cwph0  ph0     0  {{cwire}}
cwph1  ph1     0  {{cwire}}
cwph2  ph2     0  {{cwire}}
cwdiv  clk_div 0  {{cwire}}
cwrt   clk_rt  0  {{cwire}}
cwoc   clk_oc  0  {{cwire}}
"""


def pwl(points):
    body = "\n".join(f"+ {at:.7e} {value:.6e}" for at, value in points)
    return f"pwl(\n{body}\n+ )"


def kick_source(name, node, kicks):
    points = [(0.0, 0.0)]
    for target, charge, at in kicks:
        if target != node:
            continue
        peak = 2 * charge / KICK_WIDTH
        points += [(at - KICK_WIDTH / 2, 0.0), (at, peak), (at + KICK_WIDTH / 2, 0.0)]
    return f"{name}  0  {'xvco.foot' if node == 'foot' else node}  {pwl(points)}"


RING_SAVE = ("v(ph0)", "v(ph1)", "v(ph2)", "v(xvco.foot)", "@n.xvco.np0[ids]", "@n.xvco.nn0[ids]",
             "i(vdd)")


def ring_kick_deck(setup, band, vctrl, kicks, stop):
    vectors = " ".join(RING_SAVE)
    return setup.head("ring impulse sensitivity", top=False) + ring_netlist(setup, band, vctrl) + f"""
* charge kicks
{kick_source("ikick", "ph0", kicks)}
{kick_source("ifoot", "foot", kicks)}

* a low ph0 at the start kicks the ring out of its balance point
.ic v(ph0)=0

.control
save {vectors}
tran {STEP} {stop} 0 {STEP}
set wr_singlescale
set wr_vecnames
wrdata ring.txt {vectors}
.endc
.end
"""


def noise_commands(sense, frequency, names, others, stem):
    vectors = " ".join(f"onoise_{name} onoise_{name}_1overf" for name in names)
    checked = " ".join(f"onoise_{name} onoise_{name}_1overf" for name in others)
    return f"""noise v({sense}) vdd dec 2 {FLICKER_HZ:g} {SLOPE_HZ:g} 1
setplot noise1
wrdata {stem}_low.txt {vectors} onoise_spectrum
destroy all
noise v({sense}) vdd lin 1 {frequency:.6e} {frequency:.6e} 1
setplot noise1
wrdata {stem}_high.txt {vectors} {checked} onoise_spectrum
destroy all
"""


def ring_noise_deck(setup, band, vctrl, bias, frequency):
    """Noise at each bias point with ph0, ph1, ph2 and the foot held.

    The holding sources take the noise current of every device into their
    node, and a unit transresistance turns it into the output voltage.
    """
    first = bias[0]
    by_sense = {sense: [name for name, (_, nodes) in RING_SOURCES.items()
                        if next(iter(nodes)) == sense] for sense in SENSES}
    steps = []
    for point, levels in enumerate(bias):
        steps.append("\n".join(f"alter {source} dc={levels[node]:.6f}"
                               for node, source in (("ph0", "vhold0"), ("ph1", "vhold1"),
                                                    ("ph2", "vhold2"), ("foot", "vholdf"))))
        for sense in SENSES:
            others = [name for name in COVERED[sense] if name not in by_sense[sense]]
            steps.append(noise_commands(f"sense_{sense}", frequency, by_sense[sense], others,
                                        f"bias{point}_{sense}"))
    control = "\n".join(steps)
    return setup.head("ring noise at bias points", top=False) + \
        ring_netlist(setup, band, vctrl, supply_ac=True) + f"""
* bias point holders
vhold0  ph0        0  {first['ph0']:.6f}
vhold1  ph1        0  {first['ph1']:.6f}
vhold2  ph2        0  {first['ph2']:.6f}
vholdf  xvco.foot  0  {first['foot']:.6f}
hsense0 sense_ph0  0  vhold0 1
hsensef sense_foot 0  vholdf 1

.options sparse
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

def pick_band(params):
    """Band whose frequency at vmid lies nearest the target."""
    vmid = params.vmid
    return min(range(64), key=lambda band: abs(params.frequency(band, vmid) - TARGET_HZ))


def read_noise(path, names):
    """Per-source PSDs (A^2/Hz) from a noise wrdata file: total and 1/f part by source."""
    frequency, columns = wave.read_wrdata(path)
    result = {}
    for name in names:
        total = columns.get(f"onoise_{name}")
        flicker = columns.get(f"onoise_{name}_1overf")
        if total is None or flicker is None:
            raise BenchError(f"{path.name}: no noise of {name}")
        result[name] = (total ** 2, flicker ** 2)
    if "onoise_spectrum" not in columns:
        raise BenchError(f"{path.name}: no output noise")
    return frequency, result, columns["onoise_spectrum"] ** 2


def ring_sources(folder):
    """White (at the ring frequency) and flicker (at FLICKER_HZ) PSD of every
    ring source at every bias point, and the flicker exponent."""
    sources = {name: {"role": role, "nodes": nodes_of, "white": [], "flicker": []}
               for name, (role, nodes_of) in RING_SOURCES.items()}
    unlisted = []
    flicker_low = flicker_high = 0.0
    for point in range(BIAS_POINTS):
        for sense in SENSES:
            names = [name for name, (_, nodes_of) in RING_SOURCES.items()
                     if next(iter(nodes_of)) == sense]
            others = [name for name in COVERED[sense] if name not in names]
            low_f, low, _ = read_noise(folder / f"bias{point}_{sense}_low.txt", names)
            _, high, total = read_noise(folder / f"bias{point}_{sense}_high.txt", names + others)
            at_flicker = int(np.argmin(abs(low_f - FLICKER_HZ)))
            at_slope = int(np.argmin(abs(low_f - SLOPE_HZ)))
            for name in names:
                white = float(high[name][0][0] - high[name][1][0])
                sources[name]["white"].append(max(white, 0.0))
                sources[name]["flicker"].append(float(low[name][1][at_flicker]))
                flicker_low += low[name][1][at_flicker]
                flicker_high += low[name][1][at_slope]
            listed = sum(float(high[name][0][0]) for name in names + others)
            unlisted.append(1 - listed / float(total[0]))
    if max(unlisted) > UNLISTED_LIMIT:
        raise BenchError(f"ring: {max(unlisted):.1%} of the noise at a held node comes from "
                         "sources that are not listed")
    exponent = math.log10(flicker_low / flicker_high) / math.log10(SLOPE_HZ / FLICKER_HZ)
    return sources, exponent


def ring_noise(setup, params):
    band = pick_band(params)
    vctrl = params.vmid
    period = 1 / params.frequency(band, vctrl)
    start = SETTLE_CYCLES * period
    kicks = kick_plan(start, period)
    stop = kicks[-1][2] + CYCLES_PER_KICK * period

    # transient with kicks
    spice.run(setup, "ring", ring_kick_deck(setup, band, vctrl, kicks, stop), stop, "ring.txt")
    t, columns = wave.read_wrdata(setup.folder / "ring.txt")
    phases_of = [columns[f"v({node})"] for node in ("ph0", "ph1", "ph2")]
    level = setup.vdd / 2
    period, phases, sensitivity, residual = extract_isf(t, phases_of, level, kicks,
                                                        start - period / 4)
    nodes = np.array([node for node, _, _ in kicks])
    charges = np.array([charge for _, charge, _ in kicks])
    slope = linearity(kicks, sensitivity, phases)
    if abs(slope - 1) > LINEAR_LIMIT:
        raise BenchError(f"ring: doubled kicks give {slope:.3f} of the single kicks' shift, "
                         f"not linear within {LINEAR_LIMIT:.0%}")

    # bias points over the last cycle before the kicks
    rises = edges.crossings(t, phases_of[0], level, "rise")
    rises = rises[rises < start - period / 4]
    bias_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias_times = rises[-2] + bias_phase * period
    bias = [{node: float(np.interp(at, t, columns[f"v({name})"]))
             for node, name in (("ph0", "ph0"), ("ph1", "ph1"), ("ph2", "ph2"),
                                ("foot", "xvco.foot"))} for at in bias_times]
    into_node = -columns["@n.xvco.np0[ids]"] - columns["@n.xvco.nn0[ids]"]
    q_max = charge_swing(t, into_node, phases_of[0], rises[-3], period)
    power = -setup.vdd * mean_between(t, columns["i(vdd)"], rises[-4], rises[-1])

    # device noise at the bias points
    frequency = 1 / period
    spice.run(setup, "ring_noise", ring_noise_deck(setup, band, vctrl, bias, frequency))
    sources, exponent = ring_sources(setup.folder)

    return {
        "band": band,
        "vctrl": float(vctrl),
        "frequency": float(frequency),
        "q_max": q_max,
        "power": float(power),
        "isf": {
            node: {"phase": [float(p) for p in phases[nodes == node]],
                   "sensitivity": [float(s) for s in sensitivity[nodes == node]],
                   "charge": [float(c) for c in charges[nodes == node]]}
            for node in ("ph0", "foot")
        },
        "kick_linearity": slope,
        "edge_residual": residual,
        "bias_phase": [float(p) for p in bias_phase],
        "bias": bias,
        "sources": sources,
        "flicker_exponent": exponent,
    }


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------

def pump_deck(setup, vmid, state):
    """Code 3 with out held at vmid, both switches to out or both to dump."""
    vdd = setup.vdd
    up, dn = (vdd, vdd) if state == "on" else (0, 0)
    code = "\n".join(f"vicp{bit}  icp{bit}_d  0  {vdd if PUMP_CODE >> bit & 1 else 0}\n"
                     f"ricp{bit}  icp{bit}_d  icp{bit}  {LOGIC_R}" for bit in range(PUMP_BITS))
    bias, bias_nets = top_instance("xbias", {"vss": "0"})
    pump, _ = top_instance("xcp", {"vss": "0", "vctrl": "out"})
    loads = "\n".join(f"cw{net}  {net}  0  {{cwire}}" for net in bias_nets
                      if net not in ("en", "vdd", "0"))
    return setup.head(f"pump noise, switches {state}", top=False) + f"""
vdd    vdd     0  dc {vdd} ac 1
ven    en_d    0  {vdd}
ren    en_d    en {LOGIC_R}
{code}
vhold0 hold0_d 0  0
vhold1 hold1_d 0  0
rhold0 hold0_d hold0 {LOGIC_R}
rhold1 hold1_d hold1 {LOGIC_R}

* steering inputs through the PFD's output resistance
vup    up_d    0  {up}
vupb   upb_d   0  {vdd - up}
vdn    dn_d    0  {dn}
vdnb   dnb_d   0  {vdd - dn}
rup    up_d    up  {LOGIC_R}
rupb   upb_d   upb {LOGIC_R}
rdn    dn_d    dn  {LOGIC_R}
rdnb   dnb_d   dnb {LOGIC_R}

* bias and pump as in the top
{bias}
{pump}
{loads}
vout   out     0  {vmid:.6f}
hsense sense   0  vout 1

.options sparse
.control
set wr_singlescale
set wr_vecnames
noise v(sense) vdd dec 2 {FLICKER_HZ:g} {SLOPE_HZ:g}
setplot noise1
wrdata pump_{state}.txt onoise_spectrum
destroy all
op
print i(vout)
.endc
.end
"""


def pump_noise(setup, params):
    result = {"code": PUMP_CODE,
              "current": float((params.pump_up[PUMP_CODE] + params.pump_dn[PUMP_CODE]) / 2),
              "on_time": float(params.pfd_reset)}
    for state in ("on", "off"):
        text = spice.run(setup, f"pump_{state}", pump_deck(setup, params.vmid, state))
        frequency, columns = wave.read_wrdata(setup.folder / f"pump_{state}.txt")
        white, flicker = white_and_flicker(frequency, columns["onoise_spectrum"] ** 2)
        result[f"{state}_white"] = white
        result[f"{state}_flicker"] = flicker
        result[f"{state}_current"] = abs(spice.printed(text, "i(vout)"))
    return result


# ----------------------------------------------------------------------------
# DTC
# ----------------------------------------------------------------------------

DTC_NODES = ("xdtc.inb", "xdtc.ramp", "xdtc.outb", "fb")


def dtc_netlist(setup, code):
    """The DTC as in the top: driven by the retimer, loading the PFD and sampler."""
    vdd = setup.vdd
    bits = "\n".join(f"vc{bit}  c{bit}  0  {vdd if code >> bit & 1 else 0}" for bit in range(7))
    rename = {"vss": "0", "clk_rt": "clk", "ref": "0", "t5": "vdd",
              **{f"t{bit}": "0" for bit in range(5)}}
    return f"""
* As in the dtc bench, the retimer's floating storage node starts high and
* gmin is raised so that the operating point converges at 0 C.
.option gmin=1e-10 gminsteps=0
.ic v(xrt.qb)=0.6
vsup   vdd     0  dc {vdd} ac 1

* VCO clock and divider output through source impedances
vclk   clksrc  0  pulse(0 {vdd} 0 15p 15p 47.5p 125p)
rclk   clksrc  clkr  {{1k*rfac}}
npck1  clkb    clkr  vdd  vdd  pmos_lvt l=20n nfin=2
nnck1  clkb    clkr  0    0    nmos_lvt l=20n nfin=2
npck2  clk     clkb  vdd  vdd  pmos_lvt l=20n nfin=3
nnck2  clk     clkb  0    0    nmos_lvt l=20n nfin=3
vdiv   divsrc  0  pulse(0 {vdd} 50p 20p 20p 1.5n 3.2n)
rdiv   divsrc  divr  {{1k*rfac}}
npdv1  divb    divr  vdd  vdd  pmos_lvt l=20n nfin=2
nndv1  divb    divr  0    0    nmos_lvt l=20n nfin=2
npdv2  div     divb  vdd  vdd  pmos_lvt l=20n nfin=2
nndv2  div     divb  0    0    nmos_lvt l=20n nfin=2
cwclkr clkr    0  {{cwire}}
cwclkb clkb    0  {{cwire}}
cwclk  clk     0  {{cwire}}
cwdivr divr    0  {{cwire}}
cwdivb divb    0  {{cwire}}
cwdiv  div     0  {{cwire}}
{top_instance("xrt", rename)[0]}
cwdin  div_clk 0  {{cwire}}

* code
{bits}

* DTC and its loads as in the top, ref held low and the sampler trim at mid code
{top_instance("xdtc", rename)[0]}
{top_instance("xpfd", rename)[0]}
{top_instance("xbbpd", rename)[0]}
cwfb   fb      0  {{cwire}}
cwerly early   0  {{cwire}}
cwup   up      0  {{cwire}}
cwupb  upb     0  {{cwire}}
cwdn   dn      0  {{cwire}}
cwdnb  dnb     0  {{cwire}}
"""


def dtc_edge_deck(setup, code, stop):
    vectors = " ".join(f"v({node})" for node in DTC_NODES)
    return setup.head("DTC edge for the noise bias points", top=False) + dtc_netlist(setup, code) + f"""
.control
save {vectors}
tran {DTC_STEP} {stop} 0 {DTC_STEP}
set wr_singlescale
set wr_vecnames
wrdata dtc_edge.txt {vectors}
.endc
.end
"""


def dtc_noise_deck(setup, code, points):
    """One noise run a node, with every DTC node held at its value as that node crosses.

    The holding current is printed at the crossing and 1 mV above it, for the
    node's own restoring conductance.
    """
    holders = "\n".join(f"vh{index}  {node}  0  0" for index, node in enumerate(DTC_NODES[1:]))
    senses = "\n".join(f"hs{index}  sense{index}  0  vh{index} 1" for index in range(len(DTC_NODES) - 1))
    steps = []
    for index, levels in enumerate(points):
        steps += [f"alter vh{other} dc={levels[node]:.6f}" for other, node in enumerate(DTC_NODES[1:])]
        steps.append(f"alter vinb dc={levels['xdtc.inb']:.6f}")
        steps.append(f"""noise v(sense{index}) vsup dec 2 {FLICKER_HZ:g} {SLOPE_HZ:g}
setplot noise1
wrdata dtc_noise{index}.txt onoise_spectrum
destroy all
op
let held = i(vh{index})
print held
alter vh{index} dc={levels[DTC_NODES[index + 1]] + BUMP:.6f}
op
let bumped = i(vh{index})
print bumped
destroy all""")
    control = "\n".join(steps)
    netlist = dtc_netlist(setup, code).replace(".ic v(xrt.qb)=0.6\n", "")
    return setup.head("DTC noise at the crossings", top=False) + netlist + f"""
* PFD's ref buffer, with ref held low
* Without it the operating point fails at tt and ss (timestep too small in
* the transient start), since gmin stepping is off for the retimer.
.nodeset v(xpfd.refb)={setup.vdd} v(xpfd.refi)=0

* bias point holders
vinb   xdtc.inb  0  0
{holders}
{senses}

.options sparse
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def dtc_noise(setup, params):
    code = min(DTC_CODES - 1, math.ceil(1 / TARGET_HZ / params.dtc_lsb()))
    stop = DTC_LEAD + DTC_MARGIN * params.dtc_delay[code]
    spice.run(setup, "dtc_edge", dtc_edge_deck(setup, code, stop), stop, "dtc_edge.txt")
    t, columns = wave.read_wrdata(setup.folder / "dtc_edge.txt")
    vdd = setup.vdd
    wave_of = {node: columns[f"v({node})"] for node in DTC_NODES}

    def first(node, level, edge, after=0.0):
        times = edges.crossings(t, wave_of[node], level, edge)
        times = times[times > after]
        if times.size == 0:
            raise BenchError(f"dtc: {node} never crosses {level:.3f} V ({edge})")
        return float(times[0])

    # crossing of each node and the start of its move
    start = first("xdtc.inb", vdd / 2, "fall")
    outb_cross = first("xdtc.outb", vdd / 2, "fall", start)
    threshold = float(np.interp(outb_cross, t, wave_of["xdtc.ramp"]))
    out_cross = first("fb", vdd / 2, "rise", start)
    crossings = {
        "xdtc.ramp": (first("xdtc.ramp", threshold, "rise", start), start),
        "xdtc.outb": (outb_cross, first("xdtc.outb", (1 - EDGE_START) * vdd, "fall", start)),
        "fb":        (out_cross, first("fb", EDGE_START * vdd, "rise", start)),
    }
    points = [{node: float(np.interp(crossings[sense][0], t, wave_of[node])) for node in DTC_NODES}
              for sense in DTC_NODES[1:]]
    deck = dtc_noise_deck(setup, code, points)
    try:
        text = spice.run(setup, "dtc_noise", deck)
    except BenchError:
        # With the ramp held at its crossing, fb sits near vdd/2 and drives the
        # PFD's fb buffer and flip-flop through their high-gain points. At ss
        # the operating point then needs gmin stepping, which the other corners
        # run without, so the deck is run again with it.
        text = spice.run(setup, "dtc_noise", deck.replace(" gminsteps=0\n", "\n", 1))
    held = [float(value) for value in re.findall(r"(?m)^held\s*=\s*(\S+)", text)]
    bumped = [float(value) for value in re.findall(r"(?m)^bumped\s*=\s*(\S+)", text)]
    if len(held) != len(points) or len(bumped) != len(points):
        raise BenchError(f"dtc: {len(held)} and {len(bumped)} holding currents printed, "
                         f"{len(points)} expected")

    stages = {}
    for index, sense in enumerate(DTC_NODES[1:]):
        frequency, columns = wave.read_wrdata(setup.folder / f"dtc_noise{index}.txt")
        white, flicker = white_and_flicker(frequency, columns["onoise_spectrum"] ** 2)
        moment, began = crossings[sense]
        slope = float(np.interp(moment, t, np.gradient(wave_of[sense], t)))
        conductance = abs(bumped[index] - held[index]) / BUMP
        window_white, window_flicker = node_window(moment - began, held[index], slope, conductance)
        stages[sense.split(".")[-1]] = {
            "white": white, "flicker": flicker, "current": abs(held[index]),
            "slope": slope, "conductance": conductance, "window": moment - began,
            "window_white": window_white, "window_flicker": window_flicker,
            "jitter": ramp_jitter(white, window_white, held[index]),
        }
    jitter = math.sqrt(sum(stage["jitter"] ** 2 for stage in stages.values()))
    flicker = sum((stage["window_flicker"] / stage["current"]) ** 2 * stage["flicker"]
                  for stage in stages.values())
    return {"code": code, "threshold": threshold, "stages": stages,
            "jitter": jitter, "flicker": flicker}


# ----------------------------------------------------------------------------
# Noise field
# ----------------------------------------------------------------------------

def measure_noise(setup, params):
    """The corner file's noise field, from ngspice runs of the IP's own blocks."""
    began = time.process_time()
    cpu = setup.cpu
    noise = {
        "source": ("ngspice .noise and transient runs of the schematic; flicker from "
                   "BSIM-CMG's default coefficients, since the kit's model cards carry none"),
        "ring": ring_noise(setup, params),
        "pump": pump_noise(setup, params),
        "dtc": dtc_noise(setup, params),
        "r1": {"resistance": float(params.r1), "temperature": float(setup.temp) + KELVIN,
               "psd": 4 * BOLTZMANN * (float(setup.temp) + KELVIN) * float(params.r1)},
        "reference": {"frequency": float(params.f_ref), **REFERENCE},
        "flicker_hz": FLICKER_HZ,
    }
    noise["cpu_s"] = setup.cpu - cpu + time.process_time() - began
    return noise


# ----------------------------------------------------------------------------
# Hand run
# ----------------------------------------------------------------------------

def corner_loops(params):
    """Loop settings the corner allows: every band in use at its two end ratios,
    the pump codes the K_vco count picks there, and both ends of its K_vco."""
    from model import analysis
    from model.loop_math import Loop
    loops = []
    for band in analysis.bands_in_use(params):
        served = analysis.ratios_served(params, band, analysis.default_ratios())
        if not served:
            continue
        low, high = analysis.acquisition_range(params, band)
        slopes = analysis.slope_range(params, band, low, high)
        for ratio in sorted({served[0], served[-1]}):
            for difference in analysis.count_differences(params, band, ratio):
                current = analysis.pump_current(params, analysis.pump_code(difference))
                loops += [Loop(current, params.r1, params.c1, params.c2, kvco, ratio)
                          for kvco in slopes]
    if not loops:
        raise BenchError(f"{params.corner}: no loop setting found")
    return loops


def print_jitter(noise, loops):
    from model import noise as model
    loop, report = model.worst_loop(noise, loops)
    offsets = np.array([1e6, 10e6])
    for scale, key in ((1, "kit_flicker"), (model.MARGIN_FLICKER, "flicker_x10")):
        free = model.dbc(model.ring_phase_noise(noise["ring"], offsets, noise["flicker_hz"], scale))
        print(f"{key}_ring_free_dbc_hz = {free[0]:.1f} at 1 MHz, {free[1]:.1f} at 10 MHz")
    print(f"worst_loop = icp {loop.icp * 1e6:.2f} uA, K_vco {loop.kvco / 1e9:.3f} GHz/V, "
          f"N {loop.n:.4f}, R1 {loop.r1 / 1e3:.2f} kOhm, C1 {loop.c1 * 1e12:.2f} pF, "
          f"C2 {loop.c2 * 1e12:.3f} pF")
    for scale, key in ((1, "kit_flicker"), (model.MARGIN_FLICKER, "flicker_x10")):
        spectra = model.phase_noise_by_source(noise, loop, offsets, scale)
        for name in model.SOURCES:
            level = model.dbc(spectra[name])
            print(f"{key}_{name}_dbc_hz = {level[0]:.1f} at 1 MHz, {level[1]:.1f} at 10 MHz, "
                  f"{report[key][name] * 1e15:.1f} fs")
        print(f"{key}_total_fs = {report[key]['total'] * 1e15:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    parser.add_argument("--params", required=True, help="corner parameter file of the blocks")
    parser.add_argument("--out", help="run folder, build/noise/CORNER by default")
    args = parser.parse_args()
    from model.params import CornerParams
    params = CornerParams.load(args.params)
    setup = spice.Setup(args.corner, out=args.out or f"build/noise/{args.corner}")
    noise = measure_noise(setup, params)
    (setup.folder / "noise.json").write_text(json.dumps(noise, indent=1))
    ring = noise["ring"]
    print(f"ring_band = {ring['band']}")
    print(f"ring_frequency_ghz = {ring['frequency'] / 1e9:.4f}")
    print(f"ring_q_max_fc = {ring['q_max'] * 1e15:.2f}")
    print(f"ring_and_buffer_power_mw = {ring['power'] * 1e3:.3f}")
    print(f"kick_linearity = {ring['kick_linearity']:.4f}")
    print(f"pump_on_white_a2_hz = {noise['pump']['on_white']:.3e}")
    print(f"dtc_jitter_fs = {noise['dtc']['jitter'] * 1e15:.2f}")
    print(f"cpu_s = {noise['cpu_s']:.1f}")
    print_jitter(noise, corner_loops(params))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"noise runs failed: {error}", file=sys.stderr)
        sys.exit(1)
