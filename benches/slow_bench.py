#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# slow_bench.py   Range, gain, load and preset settling of the slow path
# ----------------------------------------------------------------------------
"""Under signoff the corner comes from SIGNOFF_*. By hand:

    build/venv/bin/python benches/slow_bench.py --corner ss --temp 105
"""

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402
from measure import edges, wave  # noqa: E402
from spice import BenchError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TEMPS       = (0.0, 105.0)
TARGET      = 8.0e9
BANDS       = 64
COUNT       = 128       # reference cycles of one band-search count
SPARE       = 4 / 3
VCTRL_SPAN  = 0.05      # V either side of vmid for K_vco
VDD_STEP    = 0.01      # V either side of the corner's vdd for K_vdd
GRID        = 0.025     # V, vfix step of the range sweep
GAIN_FLOOR  = 0.1       # a step gaining under this share of the preset's K_fix ends the range
SWING_SHARE = 0.5       # the transconductor saturates where its drive falls to this share
DRIVE       = 0.15      # V of vctrl - vmid that steers the whole tail
GM_STEP     = 0.005     # V either side of vmid for gm
SEEDS       = range(1, 21)
SIGMA_RUNS  = 3         # offset budget in standard deviations

# preset driver and released load
F_REF        = 312.5e6
BIAS_CYCLES  = 65       # reference cycles from reset to the first search count
SETTLE_BAND  = 1e-4     # V from the preset
SETTLE_STEP  = 0.1e-9
SETTLE_STOP  = 400e-9
RELEASE_AT   = 300e-9
SETTLE_AGREE = 1e-9     # s between the step and half-step settling times
LOAD_LIMIT   = 1.4e-9   # A, what 50 mV of vctrl offset holds at about 28 pA/mV

# ring runs
STOP        = 2.4e-9
SEARCH_STOP = 4.0e-9    # band search runs reach the slowest bands
STEP        = 2e-12
SETTLE      = 0.6e-9    # the uic start and the foot settle within this
MIN_PERIODS = 4

Run = namedtuple("Run", "temp band vctrl vfix supply")
TEMP_LINE = re.compile(r"(?m)^Doing analysis at TEMP = (\S+)")


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def analysis_temps(text):
    """Temperatures of every analysis that ngspice reported in a log."""
    try:
        return [float(value) for value in TEMP_LINE.findall(text)]
    except ValueError:
        raise ValueError("unparsed temperature in the log") from None


def check_temps(text, expected):
    """The log must show one analysis at each expected temperature, in order."""
    found = analysis_temps(text)
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        raise ValueError(f"analyses ran at {found} C, expected {list(expected)} C")


def ring_frequency(t, v, level, settle=SETTLE, minimum=MIN_PERIODS):
    """Mean frequency over whole periods after settle, rise to rise."""
    rises = edges.crossings(t, v, level, "rise")
    rises = rises[rises > settle]
    if rises.size < minimum + 1:
        raise ValueError(f"{rises.size} rising edges after {settle:.3g} s, {minimum + 1} needed")
    return (rises.size - 1) / (rises[-1] - rises[0])


def printed_values(text, key):
    """Values of every 'key name value' line, by name; a garbled line raises."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        if len(words) != 3:
            raise ValueError(f"unparsed line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise ValueError(f"unparsed line {line!r}") from None
        if words[1] in values or not math.isfinite(value):
            raise ValueError(f"repeated or non-finite {key} {words[1]}")
        values[words[1]] = value
    return values


def swing_limit(volts, currents, preset, share=SWING_SHARE):
    """Farthest vfix from the preset, on the side the current drives, where
    the transconductor still gives share of its drive at the preset."""
    volts, currents = np.asarray(volts, float), np.asarray(currents, float)
    if volts.size < 3 or volts.shape != currents.shape or np.any(np.diff(volts) <= 0):
        raise ValueError("the swing sweep needs rising vfix values")
    if not np.all(np.isfinite(currents)) or not volts[0] < preset < volts[-1]:
        raise ValueError("the swing sweep must hold finite currents and the preset")
    drive = float(np.interp(preset, volts, currents))
    if drive == 0:
        raise ValueError("no drive at the preset")
    strong = currents / drive >= share
    index = int(np.searchsorted(volts, preset))
    if drive > 0:
        weak = np.nonzero(~strong[index:])[0]
        return float(volts[index + weak[0] - 1]) if weak.size else float(volts[-1])
    weak = np.nonzero(~strong[:index])[0]
    return float(volts[weak[-1] + 1]) if weak.size else float(volts[0])


def usable_range(volts, freqs, start, direction, floor):
    """Frequency moved from vfix = start towards direction (+1 up, -1 down).

    The walk follows the grid outward from start and ends at its last point,
    or before the first step whose gain in Hz/V falls under floor, or before
    a point where the ring ran too slowly to time (nan).
    """
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    if volts.size < 2 or volts.shape != freqs.shape or np.any(np.diff(volts) <= 0):
        raise ValueError("the range sweep needs rising vfix values, one frequency each")
    if np.any(np.isinf(freqs)):
        raise ValueError("infinite frequency in the range sweep")
    if direction not in (1, -1) or not volts[0] <= start <= volts[-1] or floor <= 0:
        raise ValueError("start outside the sweep, or no direction or floor")
    f_start = float(np.interp(start, volts, freqs))
    if not math.isfinite(f_start):
        raise ValueError(f"no frequency at the start, {start:.4f} V")
    path = volts[volts > start] if direction > 0 else volts[volts < start][::-1]
    last_v, last_f = start, f_start
    for v in path:
        f = float(freqs[volts == v][0])
        if not math.isfinite(f) or direction * (f - last_f) / abs(v - last_v) < floor:
            break
        last_v, last_f = v, f
    return abs(last_f - f_start)


def budget(drift, step, frequency, kvco, offset_3sigma, leak_offset):
    """The issue's need (drift and half a band step, with a third to spare) and
    the review's fuller need (drift, a band step and a count, the offsets)."""
    values = (drift, step, frequency, kvco, offset_3sigma, leak_offset)
    if not all(math.isfinite(value) for value in values) or min(step, frequency, kvco) <= 0:
        raise ValueError("budget terms must be finite, with a positive step, frequency and K_vco")
    need = SPARE * (abs(drift) + step / 2)
    full = abs(drift) + step + frequency / COUNT + kvco * (abs(offset_3sigma) + abs(leak_offset))
    return need, full


def crossover(gm, kfix, capacitance, kvco):
    """Slow path's crossover: gm K_fix / (2 pi C K_vco)."""
    if not all(math.isfinite(value) and value > 0 for value in (gm, kfix, capacitance, kvco)):
        raise ValueError("crossover terms must be positive")
    return gm * kfix / (2 * math.pi * capacitance * kvco)


def settling_time(t, v, target, band=SETTLE_BAND):
    """Time after which v stays within band of target; inf if it ends outside."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.shape != v.shape or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise ValueError("the settling run needs rising times and finite values")
    outside = np.nonzero(np.abs(v - target) > band)[0]
    if not outside.size:
        return float(t[0])
    if outside[-1] == t.size - 1:
        return math.inf
    i = outside[-1]
    edge = target + math.copysign(band, v[i] - target)
    return float(t[i] + (edge - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def range_ends(volts, freqs, starts, need):
    """vfix at which the ring has moved by need below the lowest start and
    above the highest, along the curve; a side the curve cannot reach takes
    its last point."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    keep = np.isfinite(freqs)
    volts, freqs = volts[keep], freqs[keep]
    if volts.size < 2 or np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise ValueError("the range curve needs rising vfix and rising frequency")
    if not need > 0 or not volts[0] <= min(starts) <= max(starts) <= volts[-1]:
        raise ValueError("starts outside the curve, or no need")
    low = float(np.interp(min(starts), volts, freqs)) - need
    high = float(np.interp(max(starts), volts, freqs)) + need
    return (float(np.interp(low, freqs, volts, left=volts[0])),
            float(np.interp(high, freqs, volts, right=volts[-1])))


def worst_load(nominal, gate, shifted, centred):
    """Largest |current| from vfix into the released path's driver and the
    ring's Nfix gate, with the follower's offset moved each way.

    nominal and gate are by end; shifted holds (minus, plus) by end, and
    centred the same driver at the nominal offset.
    """
    if sorted(nominal) != sorted(gate) or sorted(nominal) != sorted(shifted) \
            or sorted(nominal) != sorted(centred) or not nominal:
        raise ValueError("load terms must cover the same range ends")
    worst = 0.0
    for end in nominal:
        if len(shifted[end]) != 2:
            raise ValueError(f"end {end}: two shifted currents needed")
        for current in shifted[end]:
            total = nominal[end] + gate[end] + current - centred[end]
            if not math.isfinite(total):
                raise ValueError(f"end {end}: non-finite load")
            worst = max(worst, abs(total))
    return worst


def offset_driver(text, name, offset):
    """The driver cell with its follower replaced by an ideal one at offset
    volts (a number, or a parameter in braces)."""
    body = re.search(r"(?ims)^\.subckt\s+slow_driver\s.*?^\.ends\s+slow_driver\s*$", text)
    if not body:
        raise BenchError("circuits/slow.sp: no subcircuit slow_driver")
    cell, count = re.subn(r"(?im)^Xfol\s+vfix\s+mid\s.*$",
                          f"Efol   mid   shift vfix  vss   1\nVshift shift vss   {offset if isinstance(offset, str) else format(offset, '.6e')}", body[0])
    if count != 1:
        raise BenchError("slow_driver: no follower Xfol from vfix to mid")
    return re.sub(r"(?im)^(\.subckt|\.ends)\s+slow_driver\b", rf"\1 {name}", cell)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def cint(setup):
    """The integrating capacitor at this corner, farads."""
    found = re.search(r"(?m)^Cint\s+vfix\s+vss\s+\{([0-9.]+)p\*cfac\}",
                      (ROOT / "circuits" / "slow.sp").read_text())
    if not found:
        raise BenchError("circuits/slow.sp: no Cint on vfix in p*cfac")
    return float(found[1]) * 1e-12 * setup.cfac


def preset_deck(setup, temps, supplies):
    """Preset at each temperature, and at each supply at the last temperature."""
    lines = []
    for temp in temps:
        lines += [f"option temp={temp:g}", "op", "let value = v(rep)", f"echo slow_preset t{temp:g} $&value"]
    for supply in supplies:
        lines += [f"alter vdd dc = {supply:.6g}", "op", "let value = v(rep)",
                  f"echo slow_preset_vdd v{supply:.6g} $&value"]
    return setup.head("slow path preset", top=False) + f"""
vdd vdd 0 {setup.vdd}
vhold hold 0 {setup.vdd}
xpre hold rep vdd 0 slow_preset
.control
{chr(10).join(lines)}
.endc
.end
"""


def ring_deck(setup, runs, stop=STOP):
    """One uic transient a run, each written to ring_K.txt."""
    vdd = setup.vdd
    bank_ic = " ".join(f"v(xvco.xbank{stage}.x{bit})={{(1-b{bit})*vs}}"
                       for stage in range(3) for bit in range(6))
    control = ["set wr_singlescale", "set wr_vecnames"]
    for number, run in enumerate(runs):
        control += [f"alterparam vs = {run.supply:.6g}", f"alterparam vc = {run.vctrl:.6g}",
                    f"alterparam vf = {run.vfix:.6g}"]
        control += [f"alterparam b{bit} = {run.band >> bit & 1}" for bit in range(6)]
        control += ["reset", f"option temp={run.temp:g}", "save v(ph0)",
                    f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e} uic",
                    f"wrdata ring_{number}.txt v(ph0)", "destroy all"]
    bits = "\n".join(f"vband{bit} band{bit}_src 0 {{b{bit}*{vdd}}}\nrband{bit} band{bit}_src band{bit} "
                     f"{blocks.LOGIC_R}" for bit in range(6))
    return setup.head("slow path ring runs", top=False) + f"""
.param vs={vdd} vc={vdd / 2} vf={vdd / 2} b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* the ring alone on vs; vfix stands for the path's capacitor, which is far
* stiffer than the foot's coupling at these frequencies
vring vdd_ring 0 {{vs}}
vdd vdd 0 {vdd}
vctl vctrl 0 {{vc}}
vvfix vfix 0 {{vf}}
{blocks.driven("en", vdd)}
{bits}

* ring, buffer and its loads, as in the top
{blocks.instance(setup, "xvco", "vco", p0="ph0", p1="ph1", p2="ph2", vdd="vdd_ring")}
{blocks.instance(setup, "xbuf", "vcobuf", **{"in": "ph0", "out_div": "clk_div", "out_rt": "clk_rt", "out_clk": "clk_oc"})}
{blocks.instance(setup, "xpre", "prescaler", clk="clk_div", out="pre_out")}
{blocks.instance(setup, "xrt", "retime", d="div", clk="clk_rt", q="div_clk")}
{blocks.instance(setup, "xout", "outbuf", **{"in": "clk_oc", "out": "clk_out"})}
{blocks.driven("mc", 0)}
{blocks.driven("div", 0)}
{blocks.word("trim", 32, 6, vdd)}
Cload clk_out 0 {{100f*cfac}}
{blocks.wires("ph0", "ph1", "ph2", "clk_div", "clk_rt", "clk_oc", "pre_out", "div_clk", "vfix")}

* the ring starts near its mid level and every bank node at its bit's level
.ic v(ph0)={{vs/2-0.05}} v(ph1)={{vs/2}} v(ph2)={{vs/2+0.05}} v(en)={vdd}
.ic {bank_ic}
.control
{chr(10).join(control)}
.endc
.end
"""


def transconductor_deck(setup, preset, band, sweep_step=0.005):
    """Released slow path with vfix forced: balance, gm, tail, swing and power.

    The ring's Nfix gate sits on its own source at the same level, at the
    ring's operating point, so its gate leakage is read apart from the path.
    """
    vdd, mid = setup.vdd, setup.vdd / 2
    levels = [("balance", mid), ("minus", mid - GM_STEP), ("plus", mid + GM_STEP),
              ("low", mid - DRIVE), ("high", mid + DRIVE)]
    lines = []
    for name, level in levels:
        lines += [f"alter vctl dc = {level:.6g}", "op", "let value = i(vvfix)",
                  f"echo slow_current {name} $&value"]
        if name == "balance":
            lines += ["let value = -i(vdd)", "echo slow_supply released $&value",
                      "let value = i(vgate)", "echo slow_current gate $&value"]
    for name, level in (("low", mid - DRIVE), ("high", mid + DRIVE)):
        lines += [f"alter vctl dc = {level:.6g}",
                  f"dc vvfix 0.05 {vdd - 0.05:.4f} {sweep_step}",
                  f"wrdata swing_{name}.txt i(vvfix)", "destroy all"]
    lines += [f"alter vctl dc = {mid:.6g}", f"alter vhold dc = {vdd}", "op",
              "let value = -i(vdd)", "echo slow_supply held $&value"]
    return setup.head("slow path transconductor", top=False) + f"""
vdd vdd 0 {vdd}
vctl vctrl 0 {mid}
vmid vmid 0 {mid}
vhold hold 0 0
vvfix vfix 0 {preset:.6g}
xslow vctrl vmid hold vfix vdd 0 slow

* ring at its operating point, Nfix's gate on vgate
vring vdd_ring 0 {vdd}
vgate gate 0 {preset:.6g}
{blocks.driven("en", vdd)}
{blocks.word("band", band, 6, vdd)}
{blocks.instance(setup, "xvco", "vco", p0="ph0", p1="ph1", p2="ph2", vfix="gate", vdd="vdd_ring")}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(lines)}
.endc
.end
"""


def seeded_copies(cell):
    """The cell of circuits/slow.sp once for every seed, renamed cell_mSEED."""
    text = (ROOT / "circuits" / "slow.sp").read_text()
    copies = []
    for seed in SEEDS:
        drawn = mismatch.apply(text, seed, only=[cell])
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\s+{cell}\s*$", drawn)
        if not found:
            raise BenchError(f"circuits/slow.sp: no subcircuit {cell}")
        copies.append(re.sub(rf"(?im)^(\.subckt|\.ends)\s+{cell}\b", rf"\1 {cell}_m{seed}", found[0]))
    return copies


def mismatch_deck(setup, preset):
    """Every seed's copy of the released path, vfix forced, at vmid and vmid + GM_STEP."""
    copies, instances = seeded_copies("slow"), []
    for seed in SEEDS:
        instances.append(f"xs{seed} vctrl vmid hold vfix{seed} vdd 0 slow_m{seed}\n"
                         f"vvfix{seed} vfix{seed} 0 {preset:.6g}")
    mid = setup.vdd / 2
    lines = []
    for name, level in (("balance", mid), ("plus", mid + GM_STEP)):
        lines += [f"alter vctl dc = {level:.6g}", "op"]
        for seed in SEEDS:
            lines += [f"let value = i(vvfix{seed})", f"echo slow_seed_{name} s{seed} $&value"]
    return setup.head("slow path mismatch", top=False) + f"""
{chr(10).join(copies)}
vdd vdd 0 {setup.vdd}
vctl vctrl 0 {mid}
vmid vmid 0 {mid}
vhold hold 0 0
{chr(10).join(instances)}
.control
{chr(10).join(lines)}
.endc
.end
"""


def settle_deck(setup):
    """The slow block from an empty capacitor with hold high, released at
    RELEASE_AT, at the step and at half of it, against the block benches'
    preset cell. The ring is stopped, so only its Nfix gate sits on vfix."""
    vdd, mid = setup.vdd, setup.vdd / 2
    control = ["op", "let value = v(preset)", "echo slow_settle preset $&value",
               "let value = v(xslow.rep)", "echo slow_settle source $&value",
               "let value = -i(vdd)", "echo slow_settle held_supply $&value",
               "set wr_singlescale", "set wr_vecnames"]
    for number, step in enumerate((SETTLE_STEP, SETTLE_STEP / 2)):
        control += [f"tran {step:.4e} {SETTLE_STOP:.4e} 0 {step:.4e} uic",
                    f"wrdata settle_{number}.txt v(vfix)", "destroy all"]
    return setup.head("slow path preset settling", top=False) + f"""
.option reltol=1e-5 vntol=1e-8
vdd vdd 0 {vdd}
vctl vctrl 0 {mid}
vmid vmid 0 {mid}
vhold hold_src 0 pwl(0 {vdd} {RELEASE_AT:.4e} {vdd} {RELEASE_AT + 50e-12:.4e} 0)
rhold hold_src hold {blocks.LOGIC_R}
xslow vctrl vmid hold vfix vdd 0 slow

* the block benches' preset, held throughout
vref vdd_ref 0 {vdd}
vhref hold_ref 0 {vdd}
xref hold_ref preset vdd_ref 0 slow_preset

* stopped ring on its own supply
vring vdd_ring 0 {vdd}
{blocks.driven("en", 0)}
{blocks.word("band", 0, 6, vdd)}
{blocks.instance(setup, "xvco", "vco", p0="ph0", p1="ph1", p2="ph2", vdd="vdd_ring")}
.control
{chr(10).join(control)}
.endc
.end
"""


def load_deck(setup, ends, band):
    """Released driver with vfix forced to each range end: its current, its
    follower's offset, every seed's follower offset, and the running ring's
    Nfix gate current at the ring's operating point."""
    vdd = setup.vdd
    copies, instances = seeded_copies("slow_follower"), []
    for seed in SEEDS:
        instances.append(f"xf{seed} vseed fo{seed} nbias vdd 0 slow_follower_m{seed}")
    lines = []
    for name, level in zip(("low", "high"), ends):
        lines += [f"alter vvfix dc = {level:.6g}", f"alter vvseed dc = {level:.6g}",
                  f"alter vgate dc = {level:.6g}", "op",
                  "let value = -i(vvfix)", f"echo slow_load_driver {name} $&value",
                  "let value = -i(vgate)", f"echo slow_load_gate {name} $&value",
                  "let value = v(xdrv.mid) - v(vfix)", f"echo slow_load_offset {name} $&value"]
        for seed in SEEDS:
            lines += [f"let value = v(fo{seed}) - v(vseed)", f"echo slow_load_seed_{name} s{seed} $&value"]
    return setup.head("slow path released load", top=False) + f"""
{chr(10).join(copies)}
vdd vdd 0 {vdd}
vvfix vfix 0 {ends[0]:.6g}
{blocks.driven("hold", 0)}
xref nbias vdd 0 slow_reference
xpre hold rep vdd 0 slow_source
xdrv hold rep nbias vfix vdd 0 slow_driver

* every seed's follower on its own source, off vfix's meter
vvseed vseed 0 {ends[0]:.6g}
{chr(10).join(instances)}

* ring at its operating point, Nfix's gate on vgate
vring vdd_ring 0 {vdd}
vgate gate 0 {ends[0]:.6g}
{blocks.driven("en", vdd)}
{blocks.word("band", band, 6, vdd)}
{blocks.instance(setup, "xvco", "vco", p0="ph0", p1="ph1", p2="ph2", vfix="gate", vdd="vdd_ring")}
.control
{chr(10).join(lines)}
.endc
.end
"""


def shifted_load_deck(setup, ends, offsets):
    """The released driver with an ideal follower at each end's offsets."""
    text = (ROOT / "circuits" / "slow.sp").read_text()
    lines = []
    for name, level in zip(("low", "high"), ends):
        for index, offset in enumerate(offsets[name]):
            lines += [f"alterparam shift = {offset:.6e}", "reset", f"alter vvfix dc = {level:.6g}", "op",
                      "let value = -i(vvfix)", f"echo slow_shifted_{name} o{index} $&value"]
    return setup.head("slow path released load, follower offset", top=False) + f"""
.param shift=0
{offset_driver(text, "slow_driver_shifted", "{shift}")}
vdd vdd 0 {setup.vdd}
vvfix vfix 0 {ends[0]:.6g}
{blocks.driven("hold", 0)}
xref nbias vdd 0 slow_reference
xpre hold rep vdd 0 slow_source
xdrv hold rep nbias vfix vdd 0 slow_driver_shifted
.control
{chr(10).join(lines)}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ring_runs(setup, runs, name, stop=STOP, may_stall=()):
    """Frequency of every run, in one deck.

    A run listed in may_stall that reaches its end with too few edges to
    time gives nan: the ring has stalled or nearly so. Any other such run fails.
    """
    text = spice.run(setup, name, ring_deck(setup, runs, stop))
    try:
        check_temps(text, [run.temp for run in runs])
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    found = []
    for number, run in enumerate(runs):
        t, columns = blocks.reached(setup, f"ring_{number}.txt", stop)
        try:
            frequency = ring_frequency(t, columns["v(ph0)"], run.supply / 2)
        except ValueError as error:
            if number not in may_stall:
                raise BenchError(f"{name} run {number} ({run}): {error}") from None
            frequency = math.nan
        found.append(frequency)
    return found


def presets(setup, other):
    temps = (other, setup.temp)
    supplies = (setup.vdd - VDD_STEP, setup.vdd + VDD_STEP)
    text = spice.run(setup, "slow_preset", preset_deck(setup, temps, supplies))
    try:
        check_temps(text, [*temps, setup.temp, setup.temp])
        by_temp = printed_values(text, "slow_preset")
        by_supply = printed_values(text, "slow_preset_vdd")
    except ValueError as error:
        raise BenchError(f"slow_preset: {error}") from None
    keys = [f"t{temp:g}" for temp in temps]
    if sorted(by_temp) != sorted(keys) or len(by_supply) != 2:
        raise BenchError("slow_preset: the deck printed the wrong presets")
    low, high = (by_supply[f"v{supply:.6g}"] for supply in supplies)
    return {temp: by_temp[key] for temp, key in zip(temps, keys)}, (high - low) / (2 * VDD_STEP)


def band_near(setup, vfix):
    """The band whose frequency at vmid lies nearest TARGET, by bisection."""
    mid = setup.vdd / 2
    known = {}

    def frequency(band):
        if band not in known:
            run = Run(setup.temp, band, mid, vfix, setup.vdd)
            known[band] = ring_runs(setup, [run], f"slow_band_{band}", SEARCH_STOP)[0]
        return known[band]

    low, high = 0, BANDS - 1
    if frequency(low) < TARGET:
        raise BenchError(f"band 0 runs below {TARGET / 1e9:.2f} GHz at vmid")
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= TARGET:
            low = middle
        else:
            high = middle
    if frequency(high) >= TARGET:
        raise BenchError(f"band {BANDS - 1} runs above {TARGET / 1e9:.2f} GHz at vmid")
    return min((low, high), key=lambda band: abs(frequency(band) - TARGET))


def transconductor(setup, preset, band):
    text = spice.run(setup, "slow_gm", transconductor_deck(setup, preset, band))
    try:
        currents = printed_values(text, "slow_current")
        supply = printed_values(text, "slow_supply")
    except ValueError as error:
        raise BenchError(f"slow_gm: {error}") from None
    if sorted(currents) != sorted(("balance", "gate", "minus", "plus", "low", "high")) or len(supply) != 2:
        raise BenchError("slow_gm: the deck printed the wrong currents")
    limits = []
    for name in ("low", "high"):
        t, columns = wave.read_wrdata(setup.folder / f"swing_{name}.txt")
        limits.append(swing_limit(t, columns["i(vvfix)"], preset))
    return {"gm": (currents["plus"] - currents["minus"]) / (2 * GM_STEP),
            "balance": currents["balance"], "gate": currents["gate"],
            "tail": (currents["high"] - currents["low"]) / 2,
            "bottom": limits[0], "top": limits[1],
            "power_released": supply["released"] * setup.vdd,
            "power_held": supply["held"] * setup.vdd}


def offsets(setup, preset):
    text = spice.run(setup, "slow_mismatch", mismatch_deck(setup, preset))
    try:
        balance = printed_values(text, "slow_seed_balance")
        plus = printed_values(text, "slow_seed_plus")
    except ValueError as error:
        raise BenchError(f"slow_mismatch: {error}") from None
    keys = [f"s{seed}" for seed in SEEDS]
    if sorted(balance) != sorted(keys) or sorted(plus) != sorted(keys):
        raise BenchError("slow_mismatch: the deck printed the wrong seeds")
    found = []
    for key in keys:
        gm = (plus[key] - balance[key]) / GM_STEP
        if not gm > 0:
            raise BenchError(f"slow_mismatch: seed {key} has no positive gm")
        found.append(-balance[key] / gm)
    return np.array(found)


def settling(setup):
    """Settling time from an empty capacitor at the step and half of it,
    the held supply current and vfix's move at release."""
    text = spice.run(setup, "slow_settle", settle_deck(setup))
    try:
        found = printed_values(text, "slow_settle")
    except ValueError as error:
        raise BenchError(f"slow_settle: {error}") from None
    if sorted(found) != ["held_supply", "preset", "source"]:
        raise BenchError("slow_settle: the deck printed the wrong values")
    times, kicks = [], []
    for number in range(2):
        t, columns = blocks.reached(setup, f"settle_{number}.txt", SETTLE_STOP)
        v = columns["v(vfix)"]
        held = t <= RELEASE_AT
        try:
            times.append(settling_time(t[held], v[held], found["preset"]))
        except ValueError as error:
            raise BenchError(f"settle_{number}.txt: {error}") from None
        kicks.append(v[-1] - float(np.interp(RELEASE_AT, t, v)))
    if all(math.isfinite(time) for time in times) and abs(times[0] - times[1]) > SETTLE_AGREE:
        raise BenchError(f"slow_settle: unconverged, {times[0] * 1e9:.2f} ns at the step and "
                         f"{times[1] * 1e9:.2f} ns at half of it")
    return {"settle": max(times), "settle_half": times[1], "preset": found["preset"],
            "source_offset": found["source"] - found["preset"],
            "held_supply": found["held_supply"], "release_step": kicks[1]}


def released_load(setup, ends, band):
    """Worst static load on vfix at both range ends, with the follower's
    offset at SIGMA_RUNS standard deviations either way."""
    text = spice.run(setup, "slow_load", load_deck(setup, ends, band))
    names = ("low", "high")
    try:
        driver = printed_values(text, "slow_load_driver")
        gate = printed_values(text, "slow_load_gate")
        offset = printed_values(text, "slow_load_offset")
        seeds = {name: printed_values(text, f"slow_load_seed_{name}") for name in names}
    except ValueError as error:
        raise BenchError(f"slow_load: {error}") from None
    keys = sorted(f"s{seed}" for seed in SEEDS)
    if any(sorted(values) != sorted(names) for values in (driver, gate, offset)) \
            or any(sorted(seeds[name]) != keys for name in names):
        raise BenchError("slow_load: the deck printed the wrong values")
    spread = {name: SIGMA_RUNS * float(np.std(list(seeds[name].values()), ddof=1)) for name in names}
    offsets = {name: (offset[name] - spread[name], offset[name] + spread[name], offset[name]) for name in names}
    text = spice.run(setup, "slow_load_shifted", shifted_load_deck(setup, ends, offsets))
    try:
        found = {name: printed_values(text, f"slow_shifted_{name}") for name in names}
    except ValueError as error:
        raise BenchError(f"slow_load_shifted: {error}") from None
    if any(sorted(found[name]) != ["o0", "o1", "o2"] for name in names):
        raise BenchError("slow_load_shifted: the deck printed the wrong values")
    shifted = {name: (found[name]["o0"], found[name]["o1"]) for name in names}
    centred = {name: found[name]["o2"] for name in names}
    try:
        worst = worst_load(driver, gate, shifted, centred)
        ends_worst = {name: worst_load({name: driver[name]}, {name: gate[name]}, {name: shifted[name]},
                                       {name: centred[name]}) for name in names}
    except ValueError as error:
        raise BenchError(f"slow_load: {error}") from None
    return {"load": worst, "load_low": ends_worst["low"], "load_high": ends_worst["high"],
            "gate_low": gate["low"], "gate_high": gate["high"],
            "follower_offset": max(abs(value) for value in offset.values()),
            "follower_3sigma": max(spread.values())}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(setup):
    if setup.temp not in TEMPS:
        raise BenchError(f"the bench runs at {TEMPS} C, not {setup.temp} C")
    other = TEMPS[1] if setup.temp == TEMPS[0] else TEMPS[0]
    vdd, mid = setup.vdd, setup.vdd / 2
    preset, preset_slope = presets(setup, other)
    own = preset[setup.temp]

    band = band_near(setup, own)
    path = transconductor(setup, own, band)
    spread = offsets(setup, own)

    # range grid about the own preset, inside the transconductor's swing
    below = np.arange(own - GRID, path["bottom"] - 1e-9, -GRID)[::-1]
    above = np.arange(own + GRID, path["top"] + 1e-9, GRID)
    grid = [*below, own, *above]
    if len(below) < 1 or len(above) < 1:
        raise BenchError(f"the swing {path['bottom']:.3f} to {path['top']:.3f} V leaves no grid step")
    here = setup.temp
    runs = [Run(here, band, mid, v, vdd) for v in grid]
    runs += [Run(here, band, mid, preset[other], vdd), Run(other, band, mid, preset[other], vdd),
             Run(other, band, mid, own, vdd),
             Run(here, band, mid - VCTRL_SPAN, own, vdd), Run(here, band, mid + VCTRL_SPAN, own, vdd),
             Run(here, band, mid, own, vdd - VDD_STEP), Run(here, band, mid, own, vdd + VDD_STEP)]
    neighbours = [b for b in (band - 1, band + 1) if 0 <= b < BANDS]
    runs += [Run(here, b, mid, own, vdd) for b in neighbours]
    freqs = ring_runs(setup, runs, "slow_ring", may_stall=range(len(below)))
    curve = np.array(freqs[:len(grid)])
    at = len(grid)
    f_here_other, f_other_other, f_other_own = freqs[at:at + 3]
    f_minus, f_plus, f_vdd_low, f_vdd_high = freqs[at + 3:at + 7]
    f_neighbours = freqs[at + 7:]
    f_own = float(curve[len(below)])

    # slopes at the preset
    kfix = (curve[len(below) + 1] - curve[len(below) - 1]) / (2 * GRID)
    kvco = (f_plus - f_minus) / (2 * VCTRL_SPAN)
    kvdd = (f_vdd_high - f_vdd_low) / (2 * VDD_STEP)
    if len(neighbours) == 2:
        step = (f_neighbours[0] - f_neighbours[1]) / 2
    else:
        step = abs(f_own - f_neighbours[0])
    if not (kfix > 0 and kvco > 0 and step > 0):
        raise BenchError(f"K_fix {kfix:.3g}, K_vco {kvco:.3g} and band step {step:.3g} must be positive")

    # Ranges at this temperature, on each side of its own preset, and from the
    # other temperature's preset in the direction that the drift asks: a part
    # searched at the other end keeps that vfix on its capacitor while the die
    # reaches this one.
    floor = GAIN_FLOOR * kfix
    volts = np.array(grid + [preset[other]])
    order = np.argsort(volts)
    volts, values = volts[order], np.array([*curve, f_here_other])[order]
    range_low = usable_range(volts, values, own, -1, floor)
    range_high = usable_range(volts, values, own, 1, floor)
    drift = f_here_other - f_other_other
    direction = -1 if drift > 0 else 1
    range_needed = usable_range(volts, values, preset[other], direction, floor)
    drift_presets = abs(f_own - f_other_other)

    gm = path["gm"]
    leak = path["balance"] + path["gate"]
    offset_sigma = float(np.std(spread, ddof=1))
    need, full = budget(drift, step, f_own, kvco, SIGMA_RUNS * offset_sigma, leak / gm)
    reach = range_needed / need
    capacitance = cint(setup)

    # preset driver, and the released load over the range that the path needs
    try:
        ends = range_ends(volts, values, (own, preset[other]), need)
    except ValueError as error:
        raise BenchError(f"range ends: {error}") from None
    load = released_load(setup, ends, band)
    held = settling(setup)
    drive = blocks.slow_drive(setup, mid)

    figures = {
        "vfix_preset_v": own, "vfix_preset_other_v": preset[other],
        "band": band, "f_mhz": f_own / 1e6,
        "range_low_mhz": range_low / 1e6, "range_high_mhz": range_high / 1e6,
        "drift_mhz": drift / 1e6, "drift_presets_mhz": drift_presets / 1e6,
        "range_needed_mhz": range_needed / 1e6, "range_needed_up": int(direction > 0),
        "step_mhz": step / 1e6, "need_mhz": need / 1e6, "reach_ratio": reach,
        "reach_sides_ratio": min(range_low, range_high) / need,
        "need_full_mhz": full / 1e6, "reach_full_ratio": range_needed / full,
        "kvco_ghz_v": kvco / 1e9, "kfix_ghz_v": kfix / 1e9,
        "crossover_khz": crossover(gm, kfix, capacitance, kvco) / 1e3,
        "gm_ns": gm * 1e9, "tail_na": path["tail"] * 1e9,
        "leak_na": leak * 1e9, "gate_leak_na": path["gate"] * 1e9,
        "tail_over_leak": path["tail"] / max(abs(leak), 1e-15),
        "offset_mv": -leak / gm * 1e3, "offset_3sigma_mv": SIGMA_RUNS * offset_sigma * 1e3,
        "swing_low_v": path["bottom"], "swing_high_v": path["top"],
        "kvdd_ghz_v": kvdd / 1e9, "kvdd_held_ghz_v": (kvdd + kfix * preset_slope) / 1e9,
        "power_uw": path["power_released"] * 1e6, "power_held_uw": path["power_held"] * 1e6,
        "drive_ohm": drive, "settle_ns": held["settle"] * 1e9, "settle_half_ns": held["settle_half"] * 1e9,
        "settle_limit_ns": BIAS_CYCLES / F_REF * 1e9, "release_step_mv": held["release_step"] * 1e3,
        "source_offset_uv": held["source_offset"] * 1e6,
        "vfix_range_low_v": ends[0], "vfix_range_high_v": ends[1],
        "load_na": load["load"] * 1e9, "load_low_na": load["load_low"] * 1e9,
        "load_high_na": load["load_high"] * 1e9, "load_limit_na": LOAD_LIMIT * 1e9,
        "nfix_gate_low_na": load["gate_low"] * 1e9, "nfix_gate_high_na": load["gate_high"] * 1e9,
        "follower_offset_mv": load["follower_offset"] * 1e3,
        "follower_offset_3sigma_mv": load["follower_3sigma"] * 1e3,
        "cpu_s": setup.cpu,
    }
    return figures


def misses(figures):
    """The preset driver's settling and the released load against their limits."""
    found = []
    settle, load = figures.get("settle_ns"), figures.get("load_na")
    if settle is None or not settle * 1e-9 <= BIAS_CYCLES / F_REF:
        found.append(f"vfix settles in {settle} ns, after the {BIAS_CYCLES}-cycle bias phase")
    if load is None or not load * 1e-9 <= LOAD_LIMIT:
        found.append(f"static load on vfix {load} nA, over {LOAD_LIMIT * 1e9:g} nA")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="by hand: tt, ss or ff")
    parser.add_argument("--temp", type=float, help="by hand: 0 or 105")
    parser.add_argument("--out", help="by hand: run folder")
    args = parser.parse_args()
    try:
        setup = spice.Setup(args.corner, args.out, temp=args.temp)
        figures = measure(setup)
    except (BenchError, ValueError) as error:
        sys.exit(f"Error: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    missed = misses(figures)
    if missed:
        sys.exit("Error: " + "; ".join(missed))


if __name__ == "__main__":
    main()
