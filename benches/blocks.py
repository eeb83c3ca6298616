#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# blocks.py   Block measurements that set the loop model
# ----------------------------------------------------------------------------
"""measure_corner(setup) runs every block deck at one corner and returns the
model's corner parameters. By hand:

    build/venv/bin/python benches/blocks.py --corner tt --write model/corners/tt.json
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import spice  # noqa: E402
from measure import cycle, edges, impedance, pump, threshold, timing, wave  # noqa: E402
from spice import BenchError  # noqa: E402

# ----------------------------------------------------------------------------
# Frequency plan and drive
# ----------------------------------------------------------------------------

F_REF   = 312.5e6
T_REF   = 1 / F_REF
F_LOW   = 6.25e9
F_HIGH  = 8.0e9
LOGIC_R = "1k"          # the logic's output resistance, as in the loop bench
REF_R   = "200"         # reference source impedance, as in the loop bench
EDGE    = 20e-12        # source edges
PYTHON  = "build/venv/bin/python"

# Oscillator
COARSE_BANDS = (0, 32, 63)
STEPS        = 50       # time steps a VCO cycle, at least
MAX_STEP     = 2.5e-12  # ngspice loses the kit's devices at longer steps
PERIODS      = 8        # periods timed at each point
SETTLE       = 1.0      # cycles dropped after each vctrl step
INNER        = (-0.11, -0.05, 0.0, 0.05, 0.11)    # vctrl points about vmid, V
MARGIN       = 0.005    # grid beyond the window thresholds, V
PRIOR_BAND0  = (45e-12, 115e-12)     # first guesses only: band 0 period,
PRIOR_SPAN   = (3.6, 4.3)            # band 63 over band 0 in period,
PRIOR_SLOPE  = 0.3                   # the local tuning slope over f, 1/V,
PRIOR_RANGE  = 0.2                   # and its mean over the window
MIDDLE       = 1 + INNER.index(0.0)                # grid index of vmid

# Divider, DTC and sampler
DIVIDER_P, DIVIDER_S = 6, 1         # N = 19, the shortest count, for a short run
DIVIDER_STOP = 2.05e-9   # past the first whole div_clk pulse
DTC_CODES    = 128
DTC_STEPS    = (3e-12, 2e-12)   # the second where ngspice gives up on the first
DTC_CAP      = 1.2e-9
TRIM_CODES   = 64
PUMP_BITS    = 4
PUMP_CODES   = 1 << PUMP_BITS
HOLD_WORDS   = 4


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def ports(setup, cell):
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", setup.cells)
    if not found:
        raise BenchError(f"no subcircuit {cell} among the cells")
    return found[1].replace("\n+", " ").split()


def instance(setup, name, cell, **nets):
    """Instance line with every port on the net of its own name unless given.

    Ports are read from the cell itself, so a port added to a block moves
    into place by name. vss goes to ground.
    """
    names = ports(setup, cell)
    unknown = set(nets) - set(names)
    if unknown:
        raise BenchError(f"{cell} has no port {', '.join(sorted(unknown))}")
    nets.setdefault("vss", "0")
    return f"{name} " + " ".join(str(nets.get(port, port)) for port in names) + f" {cell}"


def driven(net, value):
    """A logic input: a source behind the logic's output resistance."""
    return f"v{net} {net}_src 0 {value}\nr{net} {net}_src {net} {LOGIC_R}"


def word(name, value, width, vdd):
    return "\n".join(driven(f"{name}{bit}", vdd if value >> bit & 1 else 0) for bit in range(width))


def slow_preset(setup):
    """vfix of the held slow path at this corner, from an operating point of its preset cell."""
    deck = setup.head("slow path preset", top=False) + f"""
vdd vdd 0 {setup.vdd}
vhold hold 0 {setup.vdd}
xpre hold rep vdd 0 slow_preset
.control
op
print v(rep)
.endc
.end
"""
    if getattr(setup, "vfix_preset", None) is None:
        setup.vfix_preset = spice.printed(spice.run(setup, "slow_preset", deck), "v(rep)")
    return setup.vfix_preset


def vfix_drive(setup):
    """vfix held by the slow path's own preset cell and integrating capacitor.

    The capacitor keeps the foot's swing, coupled through Nfix, off vfix as
    in the top. It starts charged to the preset, so no run waits for it.
    """
    found = re.search(r"(?m)^Cint\s+vfix\s+vss\s+(\{[^}]*\})", (ROOT / "circuits" / "slow.sp").read_text())
    if not found:
        raise BenchError("circuits/slow.sp: no integrating capacitor Cint on vfix")
    return (f"vvfix vfix_hold 0 {setup.vdd}\n"
            "xvfix vfix_hold vfix vdd 0 slow_preset\n"
            f"cvfix vfix 0 {found[1]}\n"
            f".ic v(vfix)={slow_preset(setup):.6g}")


def wires(*nets):
    return "\n".join(f"Cw{net} {net} 0 {{cwire}}" for net in nets)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def staircase(levels, starts, ramp=5e-12):
    """PWL holding levels[k] from starts[k], with short ramps between."""
    points = [(0.0, levels[0])]
    for level, previous, start in zip(levels[1:], levels, starts[1:]):
        points += [(start, previous), (start + ramp, level)]
    return pwl(points)


def control(*lines):
    return ".control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(lines) + "\n.endc\n.end\n"


def reached(setup, name, end):
    """Waveform of one run, which must reach its end time."""
    t, columns = wave.read_wrdata(setup.folder / name)
    if t[-1] < end * 0.999:
        raise BenchError(f"{name}: stopped at {t[-1]:.4g} s before {end:.4g} s")
    return t, columns


def rising(t, v, vdd):
    return edges.crossings(t, v, vdd / 2, "rise")


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def ring_and_loads(setup):
    """The ring with its buffer, prescaler, retimer and output buffer, as in the top."""
    vdd = setup.vdd
    return f"""{instance(setup, "xvco", "vco", p0="ph0", p1="ph1", p2="ph2")}
{instance(setup, "xbuf", "vcobuf", **{"in": "ph0", "out_div": "clk_div", "out_rt": "clk_rt", "out_clk": "clk_oc"})}
{instance(setup, "xpre", "prescaler", clk="clk_div", out="pre_out")}
{instance(setup, "xrt", "retime", d="div", clk="clk_rt", q="div_clk")}
{instance(setup, "xout", "outbuf", **{"in": "clk_oc", "out": "clk_out"})}
{driven("mc", 0)}
{driven("div", 0)}
{word("trim", 32, 6, vdd)}
Cload clk_out 0 100f"""


def vco_circuit(setup, band, vctrl):
    """The tuning deck's circuit, vctrl on a source of the given value or PWL."""
    vdd = setup.vdd
    return setup.head(f"oscillator band {band}", top=False) + f"""
.option gmin=1e-10 gminsteps=0 noopiter
vdd vdd 0 {vdd}
vctl vctrl 0 {vctrl}
{driven("en", vdd)}
{word("band", band, 6, vdd)}

* ring, buffer and its loads, as in the loop
{ring_and_loads(setup)}
{vfix_drive(setup)}
{wires("ph0", "ph1", "ph2", "clk_div", "clk_rt", "clk_oc", "pre_out", "div_clk")}

* a low ph0 at the operating point starts the ring at full swing
.ic v(ph0)=0
"""


def vco_deck(setup, band, levels, starts, stop, step):
    return vco_circuit(setup, band, staircase(levels, starts)) + control(
        "save clk_rt", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "wrdata vco.txt clk_rt")


def ring(setup, band, levels, bounds):
    """Frequency at each vctrl level, given (fastest, slowest) expected periods.

    Each level is held for the settling cycle and the timed periods of its
    slowest expected cycle, at a step for the fastest. Where a guess leaves
    too few periods or too coarse a step, the run is made once more with the
    periods it measured.
    """
    vdd = setup.vdd
    for _ in range(2):
        holds = [(SETTLE + PERIODS + 1) * slowest for _, slowest in bounds]
        starts = np.concatenate(([0.0], np.cumsum(holds)[:-1]))
        stop = float(np.sum(holds))
        step = min(min(fastest for fastest, _ in bounds) / STEPS, MAX_STEP)
        spice.run(setup, "vco", vco_deck(setup, band, levels, starts, stop, step),
                  end_time=stop, data="vco.txt")
        t, columns = reached(setup, "vco.txt", stop)
        clock = rising(t, columns["clk_rt"], vdd)

        found, seen = [], []
        for start, hold, (_, slowest) in zip(starts, holds, bounds):
            settled = clock[(clock > start + SETTLE * slowest) & (clock < start + hold)]
            seen.append(float(np.mean(np.diff(settled))) if settled.size > 2 else math.nan)
            try:
                found.append(timing.window_frequency(settled, settled[0], settled[-1], PERIODS))
            except (ValueError, IndexError):
                found.append(math.nan)
        if all(math.isfinite(f) and 1 / f >= STEPS * step * 0.999 for f in found):
            return found
        if not all(math.isfinite(period) for period in seen):
            raise BenchError(f"band {band}: the ring ran too slowly to time at every level")
        bounds = [(0.97 * period, 1.03 * period) for period in seen]
    raise BenchError(f"band {band}: no run timed {PERIODS} periods at {STEPS} steps a cycle")


# ----------------------------------------------------------------------------
# Ring pin currents
# ----------------------------------------------------------------------------

# A pin's only DC path into the ring is the gate of its one device, so the
# figure is that device's gate current at operating points over one running
# cycle, averaged. A transient's own mean of the pin current is mostly the
# integration's residue, because the gate carries about 200 uA of
# displacement current each edge and the solver's tolerance leaves nA in
# the mean (tt, 105 C, vfix over 80 cycles: 18 nA at trap 2.5 ps, -41 nA at
# Gear-2, 1.25 ps and reltol 1e-5). The run instead records the devices' own
# tunnelling components, whose cycle mean must match the operating points.
PIN_DEVICES    = {"vctrl": "Nctl", "vfix": "Nfix"}
GATE_PARTS     = ("igs", "igd", "igcs", "igcd", "igbs", "igbd")
PIN_SETTLE     = 6e-9       # ring run before the first cycle used
PIN_CYCLES     = 8          # cycles run after it
PIN_POINTS     = 40         # operating points a cycle
PIN_CLOSE      = 1e-3       # largest move of a terminal over a cycle or the run, V
PARTS_LIMIT    = 0.02       # operating points against the run's own components, relative
STOPPED_LIMIT  = 0.01       # device alone against the stopped ring, relative
PICOAMP        = 1e-12      # floor of both
START_APART    = False      # every ring run from a separate start, for a tight reltol set outside


def pin_devices(setup):
    """Name, drain, gate, source and bulk nets, model and sizes of each pin's device."""
    body = re.search(r"(?ims)^\.subckt\s+vco\b.*?^\.ends", setup.cells)
    if not body:
        raise BenchError("no subcircuit vco among the cells")
    found = {}
    for pin, name in PIN_DEVICES.items():
        line = re.search(rf"(?im)^({name})\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)([^;\n]*)", body[0])
        if not line:
            raise BenchError(f"vco: no device {name}")
        nets = [net.lower() for net in line.group(2, 3, 4, 5)]
        if nets[1] != pin:
            raise BenchError(f"vco: the gate of {name} is on {nets[1]}, not {pin}")
        found[pin] = {"name": line[1], "nets": nets, "model": line[6], "sizes": line[7].split(),
                      "parts": [f"@n.xvco.{line[1].lower()}[{part}]" for part in GATE_PARTS]}
    return found


def ring_net(setup, net):
    """The ring deck's vector of a net of the vco cell, or None for ground."""
    renamed = {"p0": "ph0", "p1": "ph1", "p2": "ph2", "vfix": "vfix_ring", "vss": None}
    if net in [port.lower() for port in ports(setup, "vco")]:
        net = renamed.get(net, net)
        return None if net is None else f"v({net})"
    return f"v(xvco.{net})"


def pin_vectors(setup, devices):
    """Vectors of the pin devices' terminals in the ring deck, ground left out."""
    return sorted({ring_net(setup, net) for device in devices.values() for net in device["nets"]} - {None})


def metered_ring(setup, band, vctrl):
    """The tuning deck with the ring's vfix pin on its own meter.

    The deck's start value of vfix becomes a first guess only, so the
    operating point finds the preset cell's own point at the run's
    temperature. Held at the corner's preset, vfix would drift at another
    temperature (tt, 105 C: 0.09 mV/ns).
    """
    deck = vco_circuit(setup, band, f"{vctrl:.6f}")
    ring_line = "xvco vctrl vfix "
    if deck.count(ring_line) != 1:
        raise BenchError("ring currents: the tuning deck does not hold one ring on vfix")
    deck = deck.replace(ring_line, "vfixm vfix vfix_ring 0\nxvco vctrl vfix_ring ")
    deck, count = re.subn(r"(?m)^\.ic v\(vfix\)=", ".nodeset v(vfix)=", deck)
    if count != 1:
        raise BenchError("ring currents: no start value of vfix in the tuning deck")
    return deck


def first_row(path):
    """Every vector's first value in a wrdata file of all vectors, by name.

    A name written twice keeps its first column.
    """
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from error
    if len(lines) < 2 or len(lines[0]) != len(lines[1]):
        raise BenchError(f"{path}: no first row under the header")
    try:
        values = [float(value) for value in lines[1]]
    except ValueError as error:
        raise BenchError(f"{path}: unparsed first row") from error
    found = {}
    for name, value in zip(lines[0], values):
        found.setdefault(name, value)
    return found


def ring_start(setup, band, vctrl, temp, step, name):
    """Every node of the ring's operating point with ph0 held low, at ngspice's
    default tolerance.

    It starts a ring run at a tight reltol, whose own operating point does
    not converge (tt, 25 C, band 23: none at 1e-4 or below), and it is the
    stopped ring whose pin currents check the devices taken alone.
    """
    deck = metered_ring(setup, band, vctrl) + control(
        f"option temp={temp:g}", f"tran {step:.4e} {step:.4e} 0 {step:.4e}", f"wrdata {name}.txt all")
    spice.run(setup, name, deck)
    found = first_row(setup.folder / f"{name}.txt")
    for vector in ("vctl#branch", "vfixm#branch"):
        if vector not in found:
            raise BenchError(f"{name}.txt: no {vector}")
    return found


def ring_run_deck(setup, band, vctrl, vfix, temp, stop, step, reltol, saved, start, data):
    """The metered ring run, from its own operating point or, where start is
    given, from every node of start with vfix replaced where given and at
    reltol where given."""
    deck = metered_ring(setup, band, vctrl)
    begin = ""
    if start is not None:
        deck = re.sub(r"(?m)^\.(ic|nodeset) .*\n", "", deck)
        nodes = {name: value for name, value in start.items() if "#" not in name and name != "time"}
        if vfix is not None:
            nodes.update(vfix=vfix, vfix_ring=vfix)
        deck += "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(nodes.items())) + "\n"
        begin = " uic"
    if reltol is not None:
        deck += f".option reltol={reltol:g}\n"
    return deck + control(f"option temp={temp:g}", f"save {' '.join(saved)}",
                          f"tran {step:.4e} {stop:.4e} 0 {step:.4e}{begin}", f"wrdata {data} {' '.join(saved)}")


def ring_run(setup, band, vctrl, vfix=None, temp=None, cycles=PIN_CYCLES, step=None, reltol=None,
             name="ring_pins", apart=False):
    """The running ring from its stopped operating point, cycles whole cycles after PIN_SETTLE.

    The step is the tuning deck's unless given. A run at a given vfix or
    reltol, or with apart or START_APART set, starts from a separate
    operating point at the default reltol (ring_start). Such a start settles
    about 0.14 % slower than the ring's own (tt, band 16, 6 to 45 ns), which
    moves no pin current. Returns the waveform, the cycle edges, the devices
    and the stopped ring (its pin currents by pin and its terminals by
    vector).
    """
    temp = setup.temp if temp is None else temp
    step = MAX_STEP if step is None else step
    devices = pin_devices(setup)
    vectors = pin_vectors(setup, devices)
    saved = ["clk_rt", "i(vctl)", "i(vfixm)", *vectors]
    saved += [part for device in devices.values() for part in device["parts"]]
    stop = PIN_SETTLE + (cycles + 2) * 1.3 / F_HIGH
    step = min(step, 1 / F_HIGH / STEPS)
    start = None
    if vfix is not None or reltol is not None or apart or START_APART:
        start = ring_start(setup, band, vctrl, temp, step, f"{name}_start")
    data = f"{name}.txt"
    spice.run(setup, name, ring_run_deck(setup, band, vctrl, vfix, temp, stop, step, reltol, saved, start,
                                         data), end_time=stop, data=data)
    t, columns = reached(setup, data, stop)
    clock = rising(t, columns["clk_rt"], setup.vdd)
    clock = clock[clock > PIN_SETTLE]
    if clock.size < cycles + 1:
        raise BenchError(f"ring currents: {max(clock.size - 1, 0)} cycles after the settling, "
                         f"{cycles} needed")

    # a source's branch current flows into it from its positive node
    if start is None:
        start = {"vctl#branch": columns["i(vctl)"][0], "vfixm#branch": columns["i(vfixm)"][0],
                 **{vector[2:-1]: columns[vector][0] for vector in vectors}}
    stopped = {"vctrl": start["vctl#branch"], "vfix": -start["vfixm#branch"]}
    for vector in vectors:
        if vector[2:-1] not in start:
            raise BenchError(f"{name}_start.txt: no {vector[2:-1]}")
        stopped[vector] = start[vector[2:-1]]
    return t, columns, clock[:cycles + 1], devices, stopped


def terminal_volts(setup, devices, values):
    """(drain, gate, source, bulk) of each pin's device from vectors' values."""
    return {pin: tuple(0.0 if ring_net(setup, net) is None else float(values[ring_net(setup, net)])
                       for net in device["nets"]) for pin, device in devices.items()}


def device_deck(setup, devices, points, temp):
    """Each pin's device alone with its four terminals on sources, an operating
    point at each bias point, printing the current out of its gate."""
    netlist = []
    for pin, device in devices.items():
        terminals = [f"{pin}_{role}" for role in "dgsb"]
        netlist += [f"v{net} {net} 0 0" for net in terminals]
        netlist.append(" ".join([device["name"], *terminals, device["model"], *device["sizes"]]))
    lines = [f"option temp={temp:g}"]
    for index, point in enumerate(points):
        for pin, volts in point.items():
            lines += [f"alter v{pin}_{role} dc = {value:.7f}" for role, value in zip("dgsb", volts)]
        lines.append("op")
        for pin in devices:
            lines += [f"let value = i(v{pin}_g)", f'echo "{pin}_{index} = $&value"']
        lines.append("destroy all")
    return (setup.head("ring pin devices at bias points", top=False) + "\n".join(netlist) + "\n"
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")


def gate_currents(setup, devices, points, temp, name):
    """Current out of each pin's gate at each bias point, A, by pin."""
    text = spice.run(setup, name, device_deck(setup, devices, points, temp))
    return {pin: np.array([spice.printed(text, f"{pin}_{index}") for index in range(len(points))])
            for pin in devices}


def agree(found, reference, share):
    return abs(found - reference) <= share * abs(reference) + PICOAMP


def ring_pin_currents(setup, band, vctrl, vfix=None, temp=None, name="ring_pins"):
    """Mean current onto vctrl and vfix from the running ring's gates, A, from operating points.

    The ring runs at band and vctrl, with vfix started at the given value
    (the preset cell's own point where None) and temp in place of the
    corner's. Each pin's device is solved alone at PIN_POINTS bias points
    over the last cycle, and its gate current averaged over the cycle. The
    cycle must close and the terminals' means must match those of the
    first cycle, so the ring has settled. The same device alone at the
    stopped ring's operating point must give the stopped ring's own pin
    current, and the cycle mean must match that of the gate's tunnelling
    components in the run.

    Returns the figure by pin, with "PIN_parts" (the run's components),
    "PIN_stopped" and "PIN_transient" (the run's own mean pin current,
    residue and all, for the record).
    """
    temp = setup.temp if temp is None else temp
    t, columns, clock, devices, stopped = ring_run(setup, band, vctrl, vfix, temp, name=name)
    vectors = pin_vectors(setup, devices)
    wanted = {vector: columns[vector] for vector in vectors}
    try:
        phases, last = cycle.bias_points(t, wanted, clock[-2], clock[-1], PIN_POINTS, PIN_CLOSE)
        _, first = cycle.bias_points(t, wanted, clock[0], clock[1], PIN_POINTS, PIN_CLOSE)
    except ValueError as error:
        raise BenchError(f"ring currents: {error}") from error
    for vector in vectors:
        moved = np.mean(last[vector]) - np.mean(first[vector])
        if abs(moved) > PIN_CLOSE:
            raise BenchError(f"ring currents: {vector} moved {moved * 1e3:.2f} mV from the first "
                             "cycle to the last, not settled")

    bias = [terminal_volts(setup, devices, {vector: last[vector][k] for vector in vectors})
            for k in range(PIN_POINTS)]
    bias.append(terminal_volts(setup, devices, stopped))
    found = gate_currents(setup, devices, bias, temp, f"{name}_devices")
    begin, end = clock[0], clock[-1]
    meter = {"vctrl": columns["i(vctl)"], "vfix": -columns["i(vfixm)"]}
    result = {}
    for pin, device in devices.items():
        figure = cycle.cycle_mean(phases, found[pin][:-1])
        parts = -sum(pump.charge(t, columns[part], begin, end) for part in device["parts"]) / (end - begin)
        if not agree(found[pin][-1], stopped[pin], STOPPED_LIMIT):
            raise BenchError(f"ring currents: {device['name']} alone gives {found[pin][-1] * 1e9:.4f} nA "
                             f"at the stopped ring's point, the ring {stopped[pin] * 1e9:.4f} nA")
        if not agree(figure, parts, PARTS_LIMIT):
            raise BenchError(f"ring currents: {device['name']} gives {figure * 1e9:.4f} nA from "
                             f"operating points, its tunnelling in the run {parts * 1e9:.4f} nA")
        result.update({pin: float(figure), f"{pin}_parts": float(parts), f"{pin}_stopped": float(stopped[pin]),
                       f"{pin}_transient": float(pump.charge(t, meter[pin], begin, end) / (end - begin))})
    return result


def ring_currents(setup, band, vctrl, temp=None):
    """Mean currents that the running ring puts onto vctrl and vfix, A, positive into the net,
    from operating points (ring_pin_currents), with the checks printed beside them.

    temp, where given, replaces the corner's temperature.
    """
    found = ring_pin_currents(setup, band, vctrl, temp=temp, name="leak_ring")
    temp = setup.temp if temp is None else temp
    for pin in PIN_DEVICES:
        print(f"# ring onto {pin} at {temp:g} C, band {band}, vctrl {vctrl:.4f} V: "
              f"{found[pin] * 1e9:.4f} nA from operating points over a cycle, "
              f"{found[pin + '_parts'] * 1e9:.4f} nA of tunnelling in the run, "
              f"{found[pin + '_stopped'] * 1e9:.4f} nA with the ring stopped")
    return found


# The ring and its loads repeat every eight ring cycles (pin currents in
# blocks of four alternate in sign), so the transient's scatter is taken
# over blocks of eight.
BOUND_BLOCK = 8


def transient_bound(setup, band, vctrl, temp=None, cycles=80, step=None, reltol=None,
                    name="ring_bound"):
    """The running ring's own mean pin currents over cycles whole cycles, A, positive into the net.

    Returns (mean, standard error) by pin, the error from the scatter of
    blocks of BOUND_BLOCK cycles.
    """
    if cycles < 2 * BOUND_BLOCK or cycles % BOUND_BLOCK:
        raise BenchError(f"transient bound: {cycles} cycles is not a whole number of blocks, at least two")
    t, columns, clock, _, _ = ring_run(setup, band, vctrl, temp=temp, cycles=cycles, step=step,
                                       reltol=reltol, name=name, apart=True)
    meter = {"vctrl": columns["i(vctl)"], "vfix": -columns["i(vfixm)"]}
    found = {}
    for pin, current in meter.items():
        means = np.array([pump.charge(t, current, clock[k], clock[k + BOUND_BLOCK])
                          / (clock[k + BOUND_BLOCK] - clock[k]) for k in range(0, cycles, BOUND_BLOCK)])
        mean = pump.charge(t, current, clock[0], clock[-1]) / (clock[-1] - clock[0])
        found[pin] = (float(mean), float(np.std(means, ddof=1) / math.sqrt(means.size)))
    return found


def ring_leak(setup, band, vctrl):
    """The ring's current onto vctrl, as the model's parameter."""
    return {"vctrl_leak": ring_currents(setup, band, vctrl)["vctrl"]}


def held_vfix(setup, vctrl, current):
    """vfix of the held slow path in the top with the ring's current onto it.

    An operating point of the whole slow block with hold high: the preset
    reaches vfix through its switch, so the ring's current moves vfix by that
    current times the switch and replica's resistance.
    """
    deck = setup.head("held slow path with the ring's current", top=False) + f"""
vdd vdd 0 {setup.vdd}
vhold hold 0 {setup.vdd}
vctl vctrl 0 {vctrl}
vmid vmid 0 {setup.vdd / 2}
xslow vctrl vmid hold vfix vdd 0 slow
iring 0 vfix {current:.6e}
.control
op
print v(vfix)
.endc
.end
"""
    return spice.printed(spice.run(setup, "held_vfix", deck), "v(vfix)")


def coarse_table(setup, vmid):
    """f at vmid for the coarse bands, each run sized from the bands before it."""
    periods = []
    for index, band in enumerate(COARSE_BANDS):
        if index == 0:
            bounds = PRIOR_BAND0
        elif index == 1:
            bounds = tuple(periods[0] * (1 + (span - 1) * band / 63) for span in PRIOR_SPAN)
        else:
            slope = (periods[-1] - periods[-2]) / (COARSE_BANDS[index - 1] - COARSE_BANDS[index - 2])
            guess = periods[-1] + slope * (band - COARSE_BANDS[index - 1])
            bounds = (0.95 * guess, 1.05 * guess)
        periods.append(1 / ring(setup, band, [vmid], [bounds])[0])
    return list(COARSE_BANDS), [1 / period for period in periods]


def period_at(bands, freqs, band):
    return float(np.interp(band, bands, 1 / np.asarray(freqs)))


def in_use(bands, freqs, low, high):
    """Bands whose range from low to high times f at vmid meets 6.25 to 8.0 GHz."""
    return [band for band in range(64)
            if high / period_at(bands, freqs, band) >= F_LOW
            and low / period_at(bands, freqs, band) <= F_HIGH]


def tuning(setup, vmid, grid, window):
    """Coarse table, and tuning curves of the first, middle and last band in use.

    The first curve is taken where the bands in use start, as a guessed
    tuning range places them, and its own shape then places the others.
    """
    bands, freqs = coarse_table(setup, vmid)
    guess = [1 + PRIOR_RANGE * (v - vmid) for v in window]
    reach = in_use(bands, freqs, *guess)
    if not reach:
        raise BenchError("no band reaches 6.25 to 8.0 GHz")

    first = reach[0]
    period = period_at(bands, freqs, first)
    guess = [period / (1 + PRIOR_SLOPE * (v - vmid)) for v in grid]
    curves = {first: ring(setup, first, grid, [(0.94 * p, 1.06 * p) for p in guess])}
    shape = np.asarray(curves[first]) / curves[first][MIDDLE]
    table = dict(zip(bands, freqs))
    table[first] = curves[first][MIDDLE]
    bands, freqs = sorted(table), [table[band] for band in sorted(table)]

    reach = in_use(bands, freqs, *np.interp(window, grid, shape))
    if not reach:
        raise BenchError("no band reaches 6.25 to 8.0 GHz")
    for band in (reach[-1], reach[len(reach) // 2]):
        if band not in curves:
            period = period_at(bands, freqs, band)
            curves[band] = ring(setup, band, grid, [(0.97 * period / r, 1.03 * period / r) for r in shape])

    # the curve bands' vmid points join the coarse table
    chosen = sorted(curves)
    table.update({band: curves[band][MIDDLE] for band in chosen})
    return {
        "vco_coarse_bands": sorted(table),
        "vco_coarse_freq": [table[band] for band in sorted(table)],
        "vco_bands": chosen,
        "vco_vctrl": list(grid),
        "vco_freq": [curves[band] for band in chosen],
    }


def vctrl_grid(vdd, vwin_low, vwin_high):
    vmid = vdd / 2
    outer = max(vdd / 2 - 0.15, 4 * vdd / 14) + MARGIN
    low = min(vmid - outer, vwin_low - MARGIN)
    high = max(vmid + outer, vwin_high + MARGIN)
    return [round(v, 6) for v in [low] + [vmid + offset for offset in INNER] + [high]]


# ----------------------------------------------------------------------------
# Divider and retimer
# ----------------------------------------------------------------------------

def divider_deck(setup):
    vdd = setup.vdd
    period = 1 / F_HIGH
    return setup.head("divider and retimer", top=False) + f"""
vdd vdd 0 {vdd}

* 8.0 GHz through a ring-sized inverter into the buffer
vclk clk_src 0 pulse(0 {vdd} 10p 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})
rclk clk_src clk_in {REF_R}
Npring ring clk_in vdd vdd pmos_lvt l=20n nfin=4
Nnring ring clk_in 0 0 nmos_lvt l=20n nfin=4

{instance(setup, "xbuf", "vcobuf", **{"in": "ring", "out_div": "clk_div", "out_rt": "clk_rt", "out_clk": "clk_oc"})}
{instance(setup, "xpre", "prescaler", clk="clk_div", out="pre_out")}
{instance(setup, "xpcnt", "pcounter", clk="pre_out")}
{instance(setup, "xscnt", "scounter", clk="pre_out")}
{instance(setup, "xrt", "retime", d="div", clk="clk_rt", q="div_clk")}
{instance(setup, "xdtc", "dtc", **{"in": "div_clk", "out": "fb"}, **{f"c{k}": "0" for k in range(7)})}
{instance(setup, "xout", "outbuf", **{"in": "clk_oc", "out": "clk_out"})}
{word("p", DIVIDER_P, 4, vdd)}
{word("s", DIVIDER_S, 2, vdd)}
{word("trim", 32, 6, vdd)}
Cload clk_out 0 100f
{wires("clk_in", "ring", "clk_div", "clk_rt", "clk_oc", "mc", "pre_out", "div", "div_clk", "fb")}
""" + control("save clk_rt div div_clk",
              f"tran 1p {DIVIDER_STOP:.4e} 0 {period / STEPS:.4e} uic",
              "wrdata divider.txt clk_rt div div_clk")


def divider(setup):
    """Retimer delay and div_clk high time from the first whole div_clk pulse.

    The TSPC nodes have no operating point, so the run starts from zero and
    the first nanosecond is not used.
    """
    vdd = setup.vdd
    spice.run(setup, "divider", divider_deck(setup), end_time=DIVIDER_STOP, data="divider.txt")
    t, columns = reached(setup, "divider.txt", DIVIDER_STOP)
    clock = rising(t, columns["clk_rt"], vdd)
    clock = clock[clock > 1e-9]
    div_rise = rising(t, columns["div"], vdd)
    up = rising(t, columns["div_clk"], vdd)
    down = edges.crossings(t, columns["div_clk"], vdd / 2, "fall")
    up = up[up > 1e-9]
    if up.size == 0 or not np.any(down > up[0]):
        raise BenchError("divider: no whole div_clk pulse after the first nanosecond")
    rise, fall = up[0], down[down > up[0]][0]

    launch = timing.launching_edge(clock, rise)
    if not np.any((div_rise < launch) & (div_rise > launch - 1 / F_HIGH)):
        raise BenchError("divider: div did not rise in the clock period before the retimer took it")
    period = float(np.mean(np.diff(clock)))
    high = (fall - rise) / period
    if abs(high - round(high)) > 0.25 or round(high) < 2:
        raise BenchError(f"divider: div_clk high for {high:.3f} VCO periods")
    return {"retime_delay": rise - launch, "div_high_cycles": high}


# ----------------------------------------------------------------------------
# DTC
# ----------------------------------------------------------------------------

def edge_driver(source, net):
    """Two inverters into net, the second of the retimer's output size.

    The source drives the first gate directly. A resistor there made a node
    of sub-ps time constant, on which ngspice gave up at steps of a few ps.
    """
    return f"""Np{net}a {net}_b {source} vdd vdd pmos_lvt l=20n nfin=2
Nn{net}a {net}_b {source} 0 0 nmos_lvt l=20n nfin=2
Np{net}b {net} {net}_b vdd vdd pmos_lvt l=20n nfin=3
Nn{net}b {net} {net}_b 0 0 nmos_lvt l=20n nfin=2
{wires(f"{net}_b", net)}"""


def dtc_deck(setup, step):
    vdd = setup.vdd
    codes = " ".join(str(code) for code in range(DTC_CODES))
    return setup.head("DTC code table", top=False) + f"""
.option gmin=1e-10 gminsteps=0 noopiter
vdd vdd 0 {vdd}
vdiv div_src 0 pwl(0 0 {EDGE:.4e} {vdd})
{edge_driver("div_src", "div_clk")}
{word("c", 0, 7, vdd)}

* DTC into the pfd and sampler, both ref inputs low as in the dtc bench
{instance(setup, "xdtc", "dtc", **{"in": "div_clk", "out": "fb"})}
{instance(setup, "xpfd", "pfd", ref="0")}
{instance(setup, "xbbpd", "bbpd", ref="0", t0="0", t1="0", t2="0", t3="0", t4="0", t5="vdd")}
{wires("fb", "up", "upb", "dn", "dnb", "early")}
""" + control(
        "save div_clk fb",
        f"foreach code {codes}",
        "  let rest = $code",
        "  let bit = 0",
        "  while bit < 7",
        "    let half = floor(rest/2)",
        f"    let level = (rest - 2*half)*{vdd}",
        "    alter vc$&bit dc = $&level",
        "    let rest = half",
        "    let bit = bit + 1",
        "  end",
        "  delete all",
        f"  stop when v(fb) > {0.9 * vdd:.4f}",
        f"  tran 1p {DTC_CAP:.4e} 0 {step:.4e}",
        "  wrdata dtc_{$code}.txt div_clk fb",
        "  destroy all",
        "end")


def dtc(setup):
    """div_clk rising to fb rising at every code, each from its own operating point.

    A code is settled at the operating point, as it is in the loop, where it
    changes on the falling edge of div_clk almost a reference period ahead
    of the edge it delays. Each run stops once fb is high. Where ngspice
    gives up on any code at the longer step, every code is run again at the
    shorter one, since the step moves the delay by a few tenths of a ps.
    The table is kept on the setup, since the loop bench takes its preset
    G from it before the model's block runs ask for it again.
    """
    if getattr(setup, "dtc_table", None) is not None:
        return {"dtc_delay": list(setup.dtc_table)}
    vdd = setup.vdd

    def complete(code):
        t, columns = wave.read_wrdata(setup.folder / f"dtc_{code}.txt")
        return t[-1] < DTC_CAP * 0.999 and columns["fb"][-1] >= 0.9 * vdd

    for name, step in zip(("dtc", "dtc_again"), DTC_STEPS):
        for code in range(DTC_CODES):
            (setup.folder / f"dtc_{code}.txt").unlink(missing_ok=True)
        try:
            spice.run(setup, name, dtc_deck(setup, step))
        except BenchError as error:
            if "Timestep too small" not in str(error) or step == DTC_STEPS[-1]:
                raise
        if all((setup.folder / f"dtc_{code}.txt").exists() and complete(code) for code in range(DTC_CODES)):
            break
    else:
        raise BenchError("dtc: fb did not rise at every code")

    delays = []
    for code in range(DTC_CODES):
        name = f"dtc_{code}.txt"
        t, columns = wave.read_wrdata(setup.folder / name)
        start = rising(t, columns["div_clk"], vdd)
        end = rising(t, columns["fb"], vdd)
        if start.size != 1 or end.size != 1:
            raise BenchError(f"{name}: {start.size} div_clk and {end.size} fb edges, one of each expected")
        delays.append(float(timing.delays(start, end)[0]))
    setup.dtc_table = delays
    return {"dtc_delay": list(delays)}


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def idle_pump(setup, vdd, code=3):
    """Bias, PFD with its inputs held low, and the pump at its code, idle and released."""
    return f"""{driven("en", vdd)}
{instance(setup, "xbias", "bias")}
vref ref_src 0 0
rref ref_src ref {REF_R}
vfb fb_src 0 0
rfb fb_src fb {REF_R}
{instance(setup, "xpfd", "pfd")}
{instance(setup, "xcp", "cp", ibias="ibcp", out="vctrl")}
{word("icp", code, PUMP_BITS, vdd)}
{word("hold", 0, 2, vdd)}"""


def vctrl_loads(setup, vdd):
    """Everything on vctrl in the top, with the pump idle and released."""
    return f"""{idle_pump(setup, vdd)}
{instance(setup, "xlpf", "lpf", out="vctrl")}
{instance(setup, "xvwin", "vwin")}
{logic_input("low")}
{logic_input("high")}
{instance(setup, "xvco", "vco", p0="ph0", p1="ph1", p2="ph2")}
{vfix_drive(setup)}
{word("band", 0, 6, vdd)}
{wires("ref", "fb", "up", "upb", "dn", "dnb", "ibcp", "ibdcc", "vlo", "vml", "vmid", "vmh", "vhi",
       "ph0", "ph1", "ph2")}"""


def logic_input(net):
    return (f"Np{net}in {net}_in {net} vdd vdd pmos_lvt l=20n nfin=1\n"
            f"Nn{net}in {net}_in {net} 0 0 nmos_lvt l=20n nfin=1")


def filter_deck(setup):
    vdd = setup.vdd
    return setup.head("loop filter admittance", top=False) + f"""
.option gmin=1e-10 gminsteps=0 noopiter
vdd vdd 0 {vdd}
vctl vctrl 0 dc {vdd / 2} ac 1
{vctrl_loads(setup, vdd)}
""" + control("ac dec 20 1k 1g",
              "let conductance = -real(i(vctl))",
              "let susceptance = -imag(i(vctl))",
              "wrdata filter.txt conductance susceptance")


def loop_filter(setup):
    """R1, C1 and C2 fitted to the admittance at vctrl, loads included.

    The ring sits at its operating point with every phase mid-rail, so the
    gate load of its vctrl device is taken there, not over a cycle.
    """
    spice.run(setup, "filter", filter_deck(setup))
    f, columns = wave.read_wrdata(setup.folder / "filter.txt")
    if f[0] > 1.001e3 or f[-1] < 0.999e9:
        raise BenchError("filter.txt: the sweep does not run from 1 kHz to 1 GHz")
    fit = impedance.fit_filter(f, columns["conductance"] + 1j * columns["susceptance"])
    return {"r1": fit.r1, "c1": fit.c1, "c2": fit.c2}


# ----------------------------------------------------------------------------
# Pump currents
# ----------------------------------------------------------------------------

# The pump's long mirrors take 6 to 12 ns to settle after a code step, so each
# current is an operating point of its own code, level and side. The PFD's
# output stage is copied at the pump's inputs and driven by static levels.
#
# Every code, side and level is held to I(3) (4 + k)/7 within 4 %, with I(3)
# the mean of up and down at code 3 and vmid. The output conductance moves
# each side by about 1.5 % between vmid and vml or vmh, and the steering
# switch's drop takes up to 2 % off the top codes. 4 % stays under the 5.3 %
# step between the two top codes, and a table read before the mirrors settle
# (down 9.4 to 10.2 uA at every code) misses it by up to 117 %.
PUMP_LAW_TOLERANCE = 0.04

# The currents go to a file of their own: in the log, ngspice's notes on
# stderr from source stepping can land inside a buffered stdout line.
PUMP_TABLE = "pump_table.txt"


def pump_drivers():
    """up, upb, dn and dnb from copies of the PFD's 2-fin output drivers."""
    lines = []
    for net in ("up", "upb", "dn", "dnb"):
        lines += [f"v{net}_in {net}_in 0 0",
                  f"Np{net}drv {net} {net}_in vdd vdd pmos_lvt l=20n nfin=2   ; as the pfd's drivers",
                  f"Nn{net}drv {net} {net}_in 0 0 nmos_lvt l=20n nfin=2     ; as the pfd's drivers"]
    return "\n".join(lines)


def pump_deck(setup, levels):
    vdd = setup.vdd
    lines = []
    for index, level in enumerate(levels):
        lines.append(f"alter vctl dc = {level:.6f}")
        for side, (up_in, upb_in, dn_in, dnb_in) in (("up", (0, vdd, vdd, 0)), ("dn", (vdd, 0, 0, vdd))):
            # a driver's input is the complement of the net it drives
            lines += [f"alter vup_in dc = {up_in}", f"alter vupb_in dc = {upb_in}",
                      f"alter vdn_in dc = {dn_in}", f"alter vdnb_in dc = {dnb_in}"]
            for code in range(PUMP_CODES):
                lines += [f"alter vicp{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(PUMP_BITS)]
                lines += ["op",
                          "let current = i(vctl)",
                          f'echo "pump_{side}_{index}_{code} = $&current" >> {PUMP_TABLE}',
                          "destroy all"]
    return setup.head("pump currents", top=False) + f"""
.option gmin=1e-10 gminsteps=0 noopiter
vdd vdd 0 {vdd}
vctl vctrl 0 {levels[0]:.6f}
{driven("en", vdd)}
{instance(setup, "xbias", "bias")}
{instance(setup, "xcp", "cp", ibias="ibcp", out="vctrl")}
{pump_drivers()}
{word("icp", 0, PUMP_BITS, vdd)}
{word("hold", 0, 2, vdd)}
{wires("up", "upb", "dn", "dnb", "ibcp", "ibdcc", "vlo", "vml", "vmid", "vmh", "vhi")}
""" + control(*lines)


def pump_currents(setup, levels):
    """Up and down currents at every code, at the hold levels vml, vmid and vmh.

    levels are the held vctrl of hold words 1 to 3. A source's branch
    current flows into it from its positive node, so up reads positive and
    down negative. Every code at every level must lie within
    PUMP_LAW_TOLERANCE of I(3) (4 + k)/7, with I(3) the mean of up and down
    at code 3 and vmid.
    """
    if len(levels) != 3 or not levels[0] < levels[1] < levels[2]:
        raise BenchError(f"pump: levels {levels} are not vml < vmid < vmh")
    written = Path(setup.folder) / PUMP_TABLE
    written.unlink(missing_ok=True)
    spice.run(setup, "pump", pump_deck(setup, levels))
    try:
        text = written.read_text()
    except OSError as error:
        raise BenchError(f"pump: no table from the deck ({error.strerror})") from None
    into = np.array([[[spice.printed(text, f"pump_{side}_{index}_{code}") for code in range(PUMP_CODES)]
                      for side in ("up", "dn")]
                     for index in range(len(levels))])
    reference = (into[1, 0, 3] - into[1, 1, 3]) / 2
    for index, name in enumerate(("vml", "vmid", "vmh")):
        try:
            misses = pump.law_errors(into[index, 0], into[index, 1], PUMP_LAW_TOLERANCE, reference)
        except ValueError as error:
            raise BenchError(f"pump at {name}: {error}") from None
        if misses:
            raise BenchError(f"pump at {name} misses I(3) (4 + k)/7 by more than "
                             f"{PUMP_LAW_TOLERANCE:.0%}: " + ", ".join(misses))
    table = into * np.array([1, -1])[None, :, None]
    slopes = (table[2] - table[0]) / (levels[2] - levels[0])
    return {
        "pump_up": table[1, 0].tolist(),
        "pump_dn": table[1, 1].tolist(),
        "pump_up_slope": slopes[0].tolist(),
        "pump_dn_slope": slopes[1].tolist(),
    }


# Fields of a corner file that the pump's own runs give, which --pump rewrites
PUMP_FIELDS = ("hold_levels", "pump_up", "pump_dn", "pump_up_slope", "pump_dn_slope",
               "pfd_reset", "pfd_offset", "pump_effective")


def measure_pump(setup):
    """The hold levels, the pump table, and the PFD and pump at code 3."""
    found = {"hold_levels": window_and_hold(setup)["hold_levels"]}
    found.update(pump_currents(setup, found["hold_levels"][1:]))
    found.update(pfd_offset(setup, leakage(setup)))
    return found


def update_pump_fields(path, setup, found, command):
    """Rewrite the pump fields of a corner file of the same corner and keep the rest.

    The file is read as plain JSON, since a table of the three-bit pump no
    longer loads. generated_by names the command behind the new fields.
    """
    from model.params import CornerParams
    data = json.loads(Path(path).read_text())
    for name in ("corner", "vdd", "temp", "rfac", "cfac", "cwire"):
        if data.get(name) != getattr(setup, name):
            raise BenchError(f"{path}: {name} is {data.get(name)!r}, the run's is {getattr(setup, name)!r}")
    marker = f"; {', '.join(PUMP_FIELDS)} from "
    data.update(found)
    data["generated_by"] = data["generated_by"].split(marker)[0] + marker + command
    CornerParams(**data).save(path)


def leak_deck(setup):
    vdd = setup.vdd
    return setup.head("pump leakage at rest", top=False) + f"""
.option gmin=1e-10 gminsteps=0 noopiter
vdd vdd 0 {vdd}
vctl vctrl 0 {vdd / 2}
{idle_pump(setup, vdd)}
{wires("ref", "fb", "up", "upb", "dn", "dnb", "ibcp", "ibdcc", "vlo", "vml", "vmid", "vmh", "vhi")}
""" + control("op", "let leak = i(vctl)", "let pulses = max(v(up), v(dn))",
              'echo "leak = $&leak"', 'echo "pfd_out = $&pulses"')


def leakage(setup):
    """Current into vctrl at vmid and code 3 with the PFD at rest."""
    text = spice.run(setup, "leak", leak_deck(setup))
    if spice.printed(text, "pfd_out") > 0.1 * setup.vdd:
        raise BenchError("leak: the PFD did not rest with up and dn low")
    return spice.printed(text, "leak")


# ----------------------------------------------------------------------------
# Window comparators and hold
# ----------------------------------------------------------------------------

def window_deck(setup):
    vdd = setup.vdd
    return setup.head("window comparator sweep", top=False) + f"""
.option gmin=1e-10 gminsteps=0 noopiter
vdd vdd 0 {vdd}
vctl vctrl 0 {vdd / 2}
{driven("en", vdd)}
{instance(setup, "xbias", "bias")}
{instance(setup, "xvwin", "vwin")}
{logic_input("low")}
{logic_input("high")}
{wires("ibcp", "ibdcc", "vlo", "vml", "vmid", "vmh", "vhi", "low", "high")}
""" + control("save low high", f"dc vctl 0.05 {vdd - 0.05:.4f} 1m", "wrdata window.txt low high")


def hold_deck(setup):
    vdd = setup.vdd
    lines = []
    for hold in range(1, HOLD_WORDS):
        lines += [f"alter vhold0 dc = {vdd if hold & 1 else 0}",
                  f"alter vhold1 dc = {vdd if hold & 2 else 0}",
                  "op",
                  "let level = v(vctrl)",
                  "let pulses = max(v(up), v(dn))",
                  f'echo "hold_{hold} = $&level"',
                  f'echo "pfd_out_{hold} = $&pulses"']
    return setup.head("vctrl hold levels", top=False) + f"""
.option gmin=1e-10 gminsteps=0 noopiter
vdd vdd 0 {vdd}
{vctrl_loads(setup, vdd)}
""" + control(*lines)


def window_and_hold(setup):
    """vwin trip points from a DC sweep, and the held vctrl at hold words 1 to 3.

    A hold level is the settled operating point of the open loop, the pump's
    buffer driving the filter and every other load on vctrl.
    """
    vdd = setup.vdd
    spice.run(setup, "window", window_deck(setup))
    sweep, columns = wave.read_wrdata(setup.folder / "window.txt")
    if sweep[0] > 0.0501 or sweep[-1] < vdd - 0.0501:
        raise BenchError("window.txt: the sweep stopped short")
    low = threshold.trip_point(sweep, columns["low"], vdd / 2)
    high = threshold.trip_point(sweep, columns["high"], vdd / 2)
    if not (columns["low"][0] > vdd / 2 > columns["low"][-1]
            and columns["high"][0] < vdd / 2 < columns["high"][-1]):
        raise BenchError("window: low or high flags the wrong side")

    text = spice.run(setup, "hold", hold_deck(setup))
    levels = [math.nan]
    for hold in range(1, HOLD_WORDS):
        if spice.printed(text, f"pfd_out_{hold}") > 0.1 * vdd:
            raise BenchError(f"hold {hold}: the PFD did not rest with up and dn low")
        levels.append(spice.printed(text, f"hold_{hold}"))
    return {"vwin_low": low, "vwin_high": high, "hold_levels": levels}


# ----------------------------------------------------------------------------
# Phase detector and sampler
# ----------------------------------------------------------------------------

# fb comes from a copy of the DTC's two restoring inverters, driven by a
# ramp as the DTC's own ramp drives them. The DTC itself remembers its last
# edge for about a nanosecond and runs up to 9 ps fast at these short
# cycles. A DC source in series with the ramp moves the fb edge by a known
# time, which the control script sets between cycles.
CYCLE       = 350e-12
RAMP        = 120e-12
RAMP_AT     = 10e-12
FB_HIGH     = 150e-12
REF_HIGH    = 100e-12
PHASE_STEP  = 2e-12     # ngspice gave up at 3 ps on a nearly balanced decision
PFD_STEP    = 1e-12     # 2 ps read the balance offset 0.07 ps low (tt)
FB_GUESS    = 12e-12    # ramp middle to fb, a first guess
OFFSET_SKEWS = (-6e-12, -2e-12, 2e-12, 6e-12)
TRIM_ORDER  = (32, 0, 63, 16, 48)
TRIM_GUESS  = 0.6e-12   # threshold step a trim code, a first guess
SEARCH_STEPS = 12       # decisions outward from a guess before giving up
RESOLUTION  = 0.15e-12  # sampler threshold bracket, as asked
GAP_LIMIT   = 0.5e-12   # and as measured at the pins
WARM_UP     = 2         # cycles before the first one used
STOP_EARLY  = 10e-12    # each cycle's pause, ahead of its end


def pulses(vdd, first, rise, high, count):
    """count pulses, one a cycle, each rising from first over rise."""
    points = [(0.0, 0.0)]
    for k in range(count):
        start = k * CYCLE + first
        points += [(start, 0.0), (start + rise, vdd), (start + rise + high, vdd),
                   (start + rise + high + EDGE, 0.0)]
    return pwl(points)


def phase_deck(setup, pump_on, cycles, script, code=3, vctrl=None):
    vdd = setup.vdd
    ref_at = RAMP_AT + RAMP / 2 + FB_GUESS - EDGE / 2
    pump_lines = ""
    if pump_on:
        pump_lines = f"""
* pump at its code, vctrl held
vctl vctrl 0 {vdd / 2 if vctrl is None else vctrl:.6f}
{instance(setup, "xbias", "bias")}
{instance(setup, "xcp", "cp", ibias="ibcp", out="vctrl")}
{word("icp", code, PUMP_BITS, vdd)}
{word("hold", 0, 2, vdd)}
{wires("ibcp", "ibdcc", "vlo", "vml", "vmid", "vmh", "vhi")}"""
    return setup.head("phase detector and sampler", top=False) + f"""
.option gmin=1e-10 gminsteps=0 noopiter
vdd vdd 0 {vdd}
{driven("en", vdd)}

* reference through its source impedance
vref ref_src 0 {pulses(vdd, ref_at, EDGE, REF_HIGH, cycles)}
rref ref_src ref {REF_R}

* fb from the DTC's restoring stages
vramp fb_ramp 0 {pulses(vdd, RAMP_AT, RAMP, FB_HIGH, cycles)}
vskew fb_src fb_ramp dc 0
Npfba fb_b fb_src vdd vdd pmos_lvt l=20n nfin=3
Nnfba fb_b fb_src 0 0 nmos_lvt l=20n nfin=3
Npfbb fb fb_b vdd vdd pmos_lvt l=20n nfin=3
Nnfbb fb fb_b 0 0 nmos_lvt l=20n nfin=3

* pfd and sampler on ref and fb
* The pfd starts at rest: with one mismatch draw the operating point found
* no solution for its keeper-held nodes.
{instance(setup, "xpfd", "pfd")}
.ic v(xpfd.armu)={vdd} v(upb)={vdd} v(up)=0 v(xpfd.armd)={vdd} v(xpfd.qbd)={vdd} v(dn)=0 v(dnb)={vdd}
{instance(setup, "xbbpd", "bbpd")}
{word("t", 32, 6, vdd)}
{logic_input("early")}
{wires("ref", "fb_b", "fb", "up", "upb", "dn", "dnb", "early")}
{pump_lines}
""" + control(*script)


def advance(limit):
    """Run on to the end of the next cycle and count it.

    Stops set before a run starts are missed after a few resumes, so each
    cycle's stop is set just before it, on a time already passed at the
    next timepoint.
    """
    return ["delete all",
            f"let until = (cycle + 1)*{CYCLE:.4e} - {STOP_EARLY:.4e}",
            "stop when time > $&until",
            "resume",
            "let cycle = cycle + 1",
            "let now = time[length(time) - 1]",
            f"if now < until or now > until + {STOP_EARLY:.4e} or cycle > {limit}",
            '  echo "error: cycle $&cycle ended at $&now"',
            "  quit 1",
            "end"]


def skew_script(vdd, stop, limit, step=None):
    """Warm-up cycles at no offset, and the skew of the last as s0.

    The first cycle leaves the operating point and runs off the steady
    skew, so it is not used.
    """
    script = [f"let until = {CYCLE - STOP_EARLY:.4e}",
              "stop when time > $&until",
              f"tran 1p {stop:.4e} 0 {PHASE_STEP if step is None else step:.4e}",
              "let cycle = 1"]
    for _ in range(WARM_UP - 1):
        script += advance(limit)
    return script + [
        f"let vhalf = {vdd / 2}",
        f"let scale = {vdd / RAMP:.6e}",
        "let tref = -1",
        "let tfb = -1",
        f"meas tran tref when v(ref)=$&vhalf rise={WARM_UP}",
        f"meas tran tfb when v(fb)=$&vhalf rise={WARM_UP}",
        "if tref < 0 or tfb < 0",
        '  echo "error: no ref or fb edge in the warm-up"',
        "  quit 1",
        "end",
        "let s0 = tfb - tref"]


def cycles_of(setup, t, columns, count):
    """Start, end and the one ref and fb edge of every cycle after the warm-up.

    A cycle is taken from one pause to the next.
    """
    vdd = setup.vdd
    ref = rising(t, columns["ref"], vdd)
    fb = rising(t, columns["fb"], vdd)
    found = []
    for k in range(WARM_UP, count):
        start, end = k * CYCLE - STOP_EARLY, min((k + 1) * CYCLE - STOP_EARLY, t[-1])
        ref_in = ref[(ref > start) & (ref < end)]
        fb_in = fb[(fb > start) & (fb < end)]
        if ref_in.size != 1 or fb_in.size != 1:
            raise BenchError(f"cycle {k} holds {ref_in.size} ref and {fb_in.size} fb edges")
        found.append((start, end, ref_in[0], fb_in[0]))
    return found


def pfd_offset(setup, leak, skews=OFFSET_SKEWS, extrapolate=False, code=3, vctrl=None):
    """PFD and pump balance point and reset overlap, at code 3 and vmid unless given.

    Cycles are shorter than a reference period, so the pump's leakage at
    rest over the rest of one is added. The tail of each cycle's falling
    edges runs into the next, which is alike.
    """
    cycles = WARM_UP + len(skews)
    stop = cycles * CYCLE
    script = skew_script(setup.vdd, stop, cycles, PFD_STEP)
    for skew in skews:
        script += [f"let volts = (s0 - ({skew:.4e}))*scale", "alter vskew dc = $&volts",
                   *advance(cycles)]
    script += ["wrdata phase.txt ref fb up dn i(vctl)"]
    spice.run(setup, "phase", phase_deck(setup, True, cycles, script, code, vctrl))

    t, columns = reached(setup, "phase.txt", stop - STOP_EARLY)
    found = cycles_of(setup, t, columns, cycles)
    current = columns["i(vctl)"]
    skews, charges, overlaps = [], [], []
    for start, end, ref_at, fb_at in found:
        charges.append(pump.charge(t, current, start, end) + leak * (T_REF - (end - start)))
        overlaps.append(pump.overlap(t, columns["up"], columns["dn"], setup.vdd / 2, start, end))
        skews.append(fb_at - ref_at)
    offset = pump.zero_crossing(skews, charges)
    if not (extrapolate or min(skews) < offset < max(skews)):
        raise BenchError(f"pfd offset {offset * 1e12:.2f} ps lies outside the skews run")
    reset = float(np.polyval(np.polyfit(skews, overlaps, 1), 0.0))

    # charge per unit of skew: the pump's current as short pulses deliver it
    effective = float(np.polyfit(skews, charges, 1)[0])
    if effective <= 0:
        raise BenchError("the pump's charge does not rise with the fb delay")
    return {"pfd_offset": offset, "pfd_reset": reset, "pump_effective": effective}


def acquisition_points(path):
    """Codes and vctrl levels that bound the acquisition range of a corner file.

    The least and greatest pump code in use, at the lowest and highest vctrl
    of any band's range (vmid less and plus half a band step) and at vmid,
    from the model's loop analysis of the file.
    """
    from model import analysis
    from model.params import CornerParams
    params = CornerParams.load(path)
    results = analysis.loop_over_bands(params)
    codes = sorted({code for result in results for code in result.codes})
    levels = (min(result.vctrl_low for result in results), params.vmid,
              max(result.vctrl_high for result in results))
    return [(code, level) for code in (codes[0], codes[-1]) for level in levels]


def acquisition_offsets(setup, path):
    """PFD and pump balance offset at the bounds of the acquisition range, on transistors.

    The offset moves with the code as well as with vctrl, so each point is a
    balance run of its own rather than the code 3 figure moved by the
    currents' mismatch.
    """
    leak = leakage(setup)
    rows = []
    for code, level in acquisition_points(path):
        found = pfd_offset(setup, leak, code=code, vctrl=level)
        rows.append((found["pfd_offset"], code, level))
    low, high = pump.offset_extremes(rows)
    return rows, low, high


def offsets_summary(corner, rows, low, high):
    lines = [f"{'code':>4}  {'vctrl, V':>8}  {'offset, ps':>10}"]
    lines += [f"{code:>4}  {level:>8.4f}  {offset * 1e12:>+10.3f}" for offset, code, level in rows]
    for name, found in (("low", low), ("high", high)):
        lines.append(f"offset_acquisition_{name}_ps = {found['offset'] * 1e12:+.3f}  "
                     f"(code {found['code']}, vctrl {found['vctrl']:.4f} V, {corner})")
    return "\n".join(lines)


def sampler_script(vdd, stop, limit, order=TRIM_ORDER, resolution=RESOLUTION):
    """Bisection on the fb skew at each trim code, one decision a cycle.

    Each code starts from a guess and steps outward until the decision
    flips, then halves the bracket down to the resolution. The thresholds
    found only steer the guesses; the figures come from the waveforms.
    """
    codes = " ".join(str(code) for code in order)
    return skew_script(vdd, stop, limit) + [
        f"compose codes values {codes}",
        "let found = codes*0",
        "let index = 0",
        "while index < length(codes)",
        "  let code = codes[index]",
        "  let rest = code",
        "  let bit = 0",
        "  while bit < 6",
        "    let half = floor(rest/2)",
        f"    let level = (rest - 2*half)*{vdd}",
        "    alter vt$&bit dc = $&level",
        "    let rest = half",
        "    let bit = bit + 1",
        "  end",

        # guess and first width
        "  let guess = 0",
        "  let width = 1e-12",
        "  if index = 1 or index = 2",
        f"    let guess = found[0] + (code - 32)*{TRIM_GUESS:.4e}",
        "  end",
        "  if index > 2",
        "    let guess = found[1] + (found[0] - found[1])*code/32",
        "    if code > 32",
        "      let guess = found[0] + (found[2] - found[0])*(code - 32)/31",
        "    end",
        "    let width = 0.4e-12",
        "  end",

        # one decision at the guess, then outward until it flips
        "  let skew = guess",
        "  let have_low = 0",
        "  let have_high = 0",
        "  let steps = 0",
        "  while have_low = 0 or have_high = 0",
        "    let volts = (s0 - skew)*scale",
        "    alter vskew dc = $&volts",
        *["  " + line for line in advance(limit)],
        "    let steps = steps + 1",
        f"    if steps > {SEARCH_STEPS}",
        '      echo "error: no flip near the guess at trim $&code"',
        "      quit 1",
        "    end",
        "    let decision = v(early)[length(time) - 1]",
        "    if decision > vhalf",
        "      let low = skew",
        "      let have_low = 1",
        "      let skew = skew + width",
        "    else",
        "      let high = skew",
        "      let have_high = 1",
        "      let skew = skew - width",
        "    end",
        "  end",

        # halve the bracket
        f"  while high - low > {resolution:.4e}",
        "    let skew = (low + high)/2",
        "    let volts = (s0 - skew)*scale",
        "    alter vskew dc = $&volts",
        *["  " + line for line in advance(limit)],
        "    let decision = v(early)[length(time) - 1]",
        "    if decision > vhalf",
        "      let low = skew",
        "    else",
        "      let high = skew",
        "    end",
        "  end",
        "  let found[index] = (low + high)/2",
        "  let index = index + 1",
        "end",
        'echo "sampler_cycles = $&cycle"',
        "wrdata sampler.txt ref fb early t0 t1 t2 t3 t4 t5"]


def sampler(setup, order=TRIM_ORDER, resolution=RESOLUTION):
    """Sampler threshold at the trim codes of order, linear between them.

    order starts with 32, 0 and 63, which steer the guesses for the rest.
    """
    vdd = setup.vdd
    halvings = max(0, math.ceil(math.log2(RESOLUTION / resolution)))
    limit = WARM_UP + (SEARCH_STEPS + 2 + halvings) * len(order)
    stop = limit * CYCLE
    text = spice.run(setup, "sampler",
                     phase_deck(setup, False, limit, sampler_script(vdd, stop, limit, order, resolution)))
    used = int(spice.printed(text, "sampler_cycles"))
    t, columns = reached(setup, "sampler.txt", used * CYCLE - STOP_EARLY)

    decisions = {}
    for start, end, ref_at, fb_at in cycles_of(setup, t, columns, used):
        at = end - 1e-12
        code = sum(int(np.interp(at, t, columns[f"t{bit}"]) > vdd / 2) << bit for bit in range(6))
        early = int(np.interp(at, t, columns["early"]) > vdd / 2)
        decisions.setdefault(code, []).append((fb_at - ref_at, early))
    if sorted(decisions) != sorted(order):
        raise BenchError(f"sampler: decisions at trim codes {sorted(decisions)}")

    codes = sorted(decisions)
    found = []
    for code in codes:
        skews, early = zip(*decisions[code])
        found.append(threshold.decision_threshold(skews, early))
        gap = min(s for s, e in decisions[code] if not e) - max(s for s, e in decisions[code] if e)
        if gap > GAP_LIMIT:
            raise BenchError(f"sampler: trim {code} bracketed to {gap * 1e12:.2f} ps only")
    return {"sampler_trim": threshold.fill_codes(codes, found, TRIM_CODES).tolist()}


# ----------------------------------------------------------------------------
# Slow path and the ring's vfix, temperature and supply law
# ----------------------------------------------------------------------------

SLOW_TEMPS   = (0.0, 105.0)
SLOW_SWEEP   = 0.02      # vctrl either side of vmid in the gm sweep, V
SLOW_FIT     = 0.01      # and the part fitted for gm
SLOW_DRIVE   = 0.1       # vctrl off vmid that runs the pair to one side
SLOW_SHARE   = 0.5       # full drive current left at an output limit
SLOW_STEP    = 2e-3      # vfix step of the limit sweeps, V
HEAT_VCTRL   = (-0.1, 0.0, 0.1)    # tuning grid about vmid, V
HEAT_VFIX    = (-0.04, -0.02, 0.0, 0.04)   # grid about the preset, V, then two up to the limit
HEAT_PERIODS = 6         # periods timed at each grid point
HEAT_SPAN    = (1.15, 1.8)         # fastest and slowest period against the band's at vmid, guessed
SUPPLY_SHIFT = 0.01      # vdd either side for the supply sensitivity, V
SLOW_PROBE   = 10e-6     # current pushed into the held vfix either way, A


def slow_deck(setup, vmid):
    """The slow block released, vctrl and vfix on sources, at both temperature ends.

    vmid comes from the bias cell, as in the top. A held copy gives the
    preset at the corner's temperature. The ring's current onto vfix comes
    from running_ring_leak.
    """
    vdd = setup.vdd
    low, high = vmid - SLOW_SWEEP, vmid + SLOW_SWEEP
    lines = ["op", "let preset = v(vfix_held)", 'echo "slow_preset = $&preset"', "destroy all"]
    for index, temp in enumerate(SLOW_TEMPS):
        lines += [f"option temp={temp:g}",
                  f"dc vctl {low:.6f} {high:.6f} 1m",
                  f"wrdata slow_gm_{index}.txt i(vfx)",
                  "destroy all"]
    lines += [f"option temp={setup.temp:g}"]
    for name, shift in (("up", SLOW_DRIVE), ("down", -SLOW_DRIVE)):
        lines += [f"alter vctl dc = {vmid + shift:.6f}",
                  f"dc vfx 0 {vdd:.4f} {SLOW_STEP:g}",
                  f"wrdata slow_{name}.txt i(vfx)",
                  "destroy all"]
    return setup.head("slow path transconductance, limits and preset", top=False) + f"""
vdd vdd 0 {vdd}
vctl vctrl 0 {vmid:.6f}
vfx vfix 0 {vdd / 2:.6f}
{driven("en", vdd)}
{instance(setup, "xbias", "bias")}
{instance(setup, "xslow", "slow", hold="hold_low", vmid="vmid")}
{driven("hold_low", 0)}
{instance(setup, "xheld", "slow", hold="hold_high", vfix="vfix_held", vmid="vmid")}
{driven("hold_high", vdd)}
{wires("ibcp", "ibdcc", "vlo", "vml", "vmid", "vmh", "vhi", "vfix_held")}
""" + control(*lines)


def output_limit(sweep, current, level, rising):
    """vfix where the output current falls through level, walking away from the middle."""
    sweep, current = np.asarray(sweep), np.asarray(current)
    middle = int(np.argmin(np.abs(sweep - sweep[-1] / 2)))
    order = range(middle, sweep.size - 1) if rising else range(middle, 0, -1)
    for i in order:
        j = i + 1 if rising else i - 1
        if (current[i] - level) * (current[j] - level) <= 0 and current[i] != current[j]:
            return float(sweep[i] + (level - current[i]) * (sweep[j] - sweep[i]) / (current[j] - current[i]))
    raise BenchError(f"slow path: the output never falls to {level * 1e9:.3f} nA")


def slow_path(setup, vmid):
    """gm and offset current at both temperature ends, output limits and preset.

    Current is taken into vfix. The offset is the output current at
    vctrl = vmid (the held vmid that the loop returns to), so the pair's
    offset, the bias cell's vmid and the switches' leakage all fall in it.
    A limit is the vfix at which the output, driven hard to that side,
    keeps only SLOW_SHARE of its current at mid-supply.
    """
    text = spice.run(setup, "slow", slow_deck(setup, vmid))
    found = {"slow_gm": [], "slow_offset": []}
    for index in range(len(SLOW_TEMPS)):
        sweep, columns = wave.read_wrdata(setup.folder / f"slow_gm_{index}.txt")
        if sweep[0] > vmid - SLOW_SWEEP + 1e-4 or sweep[-1] < vmid + SLOW_SWEEP - 1e-4:
            raise BenchError(f"slow_gm_{index}.txt: the sweep stopped short")
        current = columns["i(vfx)"]
        inside = np.abs(sweep - vmid) <= SLOW_FIT + 1e-6
        gm = float(np.polyfit(sweep[inside], current[inside], 1)[0])
        found["slow_gm"].append(gm)
        found["slow_offset"].append(float(np.interp(vmid, sweep, current)))

    limits = {}
    for name, rising in (("up", True), ("down", False)):
        sweep, columns = wave.read_wrdata(setup.folder / f"slow_{name}.txt")
        if sweep[-1] < setup.vdd - SLOW_STEP * 1.001:
            raise BenchError(f"slow_{name}.txt: the sweep stopped short")
        current = columns["i(vfx)"]
        middle = float(np.interp(setup.vdd / 2, sweep, current))
        if (middle <= 0) == rising:
            raise BenchError(f"slow path: driven {name}, the output pushes vfix the wrong way")
        limits[name] = output_limit(sweep, current, SLOW_SHARE * middle, rising)
    found.update(slow_vfix_low=limits["down"], slow_vfix_high=limits["up"],
                 slow_preset=spice.printed(text, "slow_preset"))
    if not found["slow_vfix_low"] < found["slow_preset"] < found["slow_vfix_high"]:
        raise BenchError(f"slow path: preset {found['slow_preset']:.4f} V outside its limits "
                         f"{found['slow_vfix_low']:.4f} to {found['slow_vfix_high']:.4f} V")
    found["slow_cap"] = slow_capacitor(setup)
    found["slow_drive"] = slow_drive(setup, vmid)
    return found


def slow_drive(setup, vmid):
    """Resistance of the held slow path seen from vfix, ohm, from two operating points.

    The probe moves vfix by about a millivolt through the preset driver, so
    the deck tightens the tolerances that would otherwise blur it.
    """
    deck = setup.head("held slow path resistance", top=False) + f"""
.option reltol=1e-6
vdd vdd 0 {setup.vdd}
vctl vctrl 0 {vmid:.6f}
vmid vmid 0 {vmid:.6f}
{driven("hold", setup.vdd)}
{instance(setup, "xslow", "slow")}
iprobe 0 vfix {-SLOW_PROBE:.4e}
""" + control("op", "let low = v(vfix)", 'echo "drive_low = $&low"',
              f"alter iprobe dc = {SLOW_PROBE:.4e}", "op", "let high = v(vfix)", 'echo "drive_high = $&high"')
    text = spice.run(setup, "slow_drive", deck)
    ohms = (spice.printed(text, "drive_high") - spice.printed(text, "drive_low")) / (2 * SLOW_PROBE)
    if not ohms > 0:
        raise BenchError(f"held vfix moves {ohms:.4g} ohm against the current pushed into it")
    return ohms


def slow_capacitor(setup):
    """The integrating capacitor as written in the cell, times cfac."""
    body = re.search(r"(?ims)^\.subckt\s+slow\b.*?^\.ends", setup.cells)
    if not body:
        raise BenchError("no subcircuit slow among the cells")
    found = re.search(r"(?im)^Cint\s+vfix\s+\S+\s+\{([0-9.]+)p\*cfac\}", body[0])
    if not found:
        raise BenchError("slow: no Cint from vfix in pF*cfac")
    return float(found[1]) * 1e-12 * setup.cfac


def heat_deck(setup, name, band, levels, starts, stop, step, supply=None):
    """The ring as in vco_deck, with vctrl and vfix stepped together, at each temperature.

    vfix is driven through the logic's output resistance, because the
    staircase must settle within a cycle. In lock it sits on the slow
    path's 50 pF and is stiffer still.

    supply, where given, steps vdd instead and the run is made at the
    corner's temperature only.
    """
    vdd = setup.vdd
    vctrl = staircase([level[0] for level in levels], starts)
    vfix = staircase([level[1] for level in levels], starts)
    source = staircase(supply, starts) if supply else vdd
    runs = []
    temps = [setup.temp] if supply else SLOW_TEMPS
    for index, temp in enumerate(temps):
        runs += [f"option temp={temp:g}",
                 f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                 f"wrdata {name}_{index}.txt clk_rt",
                 "destroy all"]
    # The ring's operating point at ff and 105 C needs gmin stepping
    return setup.head(f"oscillator band {band} over vctrl, vfix and temperature", top=False) + f"""
.option gmin=1e-10
vdd vdd 0 {source}
vctl vctrl 0 {vctrl}
vvfix vfix_src 0 {vfix}
rvfix vfix_src vfix {LOGIC_R}
{driven("en", vdd)}
{word("band", band, 6, vdd)}

* ring, buffer and its loads, as in the loop
{ring_and_loads(setup)}
{wires("ph0", "ph1", "ph2", "clk_div", "clk_rt", "clk_oc", "pre_out", "div_clk", "vfix")}

* a low ph0 at the operating point starts the ring at full swing
.ic v(ph0)=0
""" + control("save clk_rt", *runs)


def stepped_ring(setup, name, band, levels, period, supply=None):
    """Frequency at each level of one stepped run per temperature.

    Every level is first held for the settling cycle and the timed periods
    of HEAT_SPAN's slowest guess. Where a level gives too few periods, the
    run is made once more with each level held for its own measured period,
    the longer of the temperatures.
    """
    fastest = period / HEAT_SPAN[0]
    step = min(fastest / STEPS, MAX_STEP)
    runs = 1 if supply else len(SLOW_TEMPS)
    slowest = [period * HEAT_SPAN[1]] * len(levels)
    for _ in range(2):
        holds = [(SETTLE + HEAT_PERIODS + 1) * slow for slow in slowest]
        starts = [sum(holds[:index]) for index in range(len(levels))]
        stop = sum(holds)
        spice.run(setup, name, heat_deck(setup, name, band, levels, starts, stop, step, supply),
                  end_time=stop, data=f"{name}_{runs - 1}.txt")
        tables, seen = [], [0.0] * len(levels)
        for index in range(runs):
            t, columns = reached(setup, f"{name}_{index}.txt", stop)
            clock = rising(t, columns["clk_rt"], setup.vdd)
            rows = []
            for level, (start, hold, slow) in enumerate(zip(starts, holds, slowest)):
                inside = clock[(clock > start) & (clock < start + hold)]
                if inside.size > 2:
                    seen[level] = max(seen[level], float(np.mean(np.diff(inside[1:]))))
                else:
                    seen[level] = math.inf
                settled = inside[inside > start + SETTLE * slow]
                try:
                    frequency = timing.window_frequency(settled, start, start + hold, HEAT_PERIODS)
                except ValueError:
                    rows = None
                    continue
                if rows is not None:
                    rows.append(frequency)
            tables.append(rows)
        if all(rows is not None for rows in tables):
            return tables
        if not all(math.isfinite(value) for value in seen):
            raise BenchError(f"{name}, band {band}: the ring ran too slowly to time at some level")
        slowest = [1.1 * value for value in seen]
    raise BenchError(f"{name}, band {band}: no run timed {HEAT_PERIODS} periods at every level")


def ring_heat(setup, params):
    """The ring's tuning in the band nearest 8.0 GHz over vctrl and vfix, at 0 and 105 C.

    The band is picked at vmid with vfix at its preset at the corner's
    temperature. The vfix grid is dense about the preset and then runs to
    the path's upper limit. The ring slows steeply below the preset (tt,
    0 C: 217 ps 40 mV below it against 138 ps at it), so the grid stops well
    above the path's lower limit and the model clips vfix at its lowest point.
    """
    vmid = params["hold_levels"][2]
    bands, freqs = params["vco_coarse_bands"], params["vco_coarse_freq"]
    band = min(range(64), key=lambda b: abs(1 / period_at(bands, freqs, b) - F_HIGH))
    preset, low, high = params["slow_preset"], params["slow_vfix_low"], params["slow_vfix_high"]
    vctrl = [round(vmid + shift, 6) for shift in HEAT_VCTRL]
    near = [preset + shift for shift in HEAT_VFIX]
    vfix = near + [(near[-1] + high) / 2, high]
    if near[0] <= low or near[-1] >= high:
        raise BenchError(f"heat: vfix grid {near[0]:.3f} to {near[-1]:.3f} V runs past the path's "
                         f"limits {low:.3f} to {high:.3f} V")
    levels = [(v, x) for x in vfix for v in vctrl]
    tables = stepped_ring(setup, "heat", band, levels, period_at(bands, freqs, band))

    freq = [[[rows[i * len(vctrl) + j] for j in range(len(vctrl))] for i in range(len(vfix))]
            for rows in tables]
    middle_row = vfix.index(preset)
    if abs(freq[0][middle_row][1] / freq[1][middle_row][1] - 1) < 1e-3:
        raise BenchError(f"heat: band {band} runs alike at 0 and 105 C; temperature not applied?")

    supply = [setup.vdd - SUPPLY_SHIFT, setup.vdd + SUPPLY_SHIFT]
    ends = stepped_ring(setup, "supply", band, [(vmid, preset)] * 2, period_at(bands, freqs, band),
                        supply=supply)[0]
    return {"ring_band": band, "ring_vctrl": vctrl, "ring_vfix": vfix, "ring_freq": freq,
            "ring_kvdd": (ends[1] - ends[0]) / (2 * SUPPLY_SHIFT)}


def running_ring_leak(setup, params):
    """The running ring's current onto vfix at both temperature ends (the model's slow_leak).

    Taken in the heating runs' band at vmid, with vfix at the preset cell's
    own point at each temperature.
    """
    vmid = params["hold_levels"][2]
    found = [ring_currents(setup, params["ring_band"], vmid, temp)["vfix"] for temp in SLOW_TEMPS]
    return {"slow_leak": found}


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def measure_blocks(setup, generated_by):
    """The model's block figures at the setup's corner, all but the ring's and the slow path's."""
    params = {
        "corner": setup.corner,
        "vdd": setup.vdd,
        "temp": float(setup.temp),
        "rfac": float(setup.rfac),
        "cfac": float(setup.cfac),
        "cwire": float(setup.cwire),
        "generated_by": generated_by,
        "f_ref": F_REF,
        "noise": {},
    }
    params.update(window_and_hold(setup))
    params.update(loop_filter(setup))
    params.update(dtc(setup))
    params.update(divider(setup))
    params.update(pump_currents(setup, params["hold_levels"][1:]))
    params.update(pfd_offset(setup, leakage(setup)))
    params.update(sampler(setup))
    return params


def measure_corner(setup, generated_by=None):
    """Every block figure of the loop model at the setup's corner."""
    vdd = setup.vdd
    params = measure_blocks(setup, generated_by or f"measure_corner in benches/blocks.py at {setup.corner}")
    window = (params["vwin_low"], params["vwin_high"])
    params.update(tuning(setup, vdd / 2, vctrl_grid(vdd, *window), window))
    params.update(ring_leak(setup, params["vco_bands"][len(params["vco_bands"]) // 2], vdd / 2))
    params.update(slow_path(setup, params["hold_levels"][2]))
    params.update(ring_heat(setup, params))
    params.update(running_ring_leak(setup, params))

    for name, value in params.items():
        if name in ("corner", "generated_by", "noise"):
            continue
        values = np.ravel(np.asarray(value, dtype=float))
        if not np.all(np.isfinite(values[1:] if name == "hold_levels" else values)):
            raise BenchError(f"{name}: non-finite figure")
    return params


def summary(params):
    ps, ua = 1e12, 1e6
    rows = [
        ("bands in use, curves", f"{params['vco_bands']}"),
        ("f at vmid, coarse", ", ".join(f"{b}: {f / 1e9:.3f}" for b, f in
                                        zip(params["vco_coarse_bands"], params["vco_coarse_freq"])) + " GHz"),
        ("retime delay", f"{params['retime_delay'] * ps:.2f} ps"),
        ("div_clk high", f"{params['div_high_cycles']:.3f} VCO periods"),
        ("DTC code 0, 127", f"{params['dtc_delay'][0] * ps:.2f}, {params['dtc_delay'][-1] * ps:.2f} ps"),
        ("R1, C1, C2", f"{params['r1'] / 1e3:.3f} kOhm, {params['c1'] * 1e12:.3f} pF, {params['c2'] * 1e15:.1f} fF"),
        ("pump up, dn at code 3", f"{params['pump_up'][3] * ua:.3f}, {params['pump_dn'][3] * ua:.3f} uA"),
        ("pump slopes at code 3", f"{params['pump_up_slope'][3] * ua:.3f}, {params['pump_dn_slope'][3] * ua:.3f} uA/V"),
        ("pfd reset, offset", f"{params['pfd_reset'] * ps:.2f}, {params['pfd_offset'] * ps:.3f} ps"),
        ("pump effective at code 3", f"{params['pump_effective'] * ua:.3f} uA"),
        ("ring current onto vctrl", f"{params['vctrl_leak'] * 1e9:.3f} nA"),
        ("sampler at trim 0, 32, 63", ", ".join(f"{params['sampler_trim'][c] * ps:.3f}" for c in (0, 32, 63)) + " ps"),
        ("vwin low, high", f"{params['vwin_low']:.4f}, {params['vwin_high']:.4f} V"),
        ("hold 1, 2, 3", ", ".join(f"{v:.4f}" for v in params["hold_levels"][1:]) + " V"),
    ]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


def pump_summary(found):
    ua = 1e6
    rows = [("hold 1, 2, 3", ", ".join(f"{v:.4f}" for v in found["hold_levels"][1:]) + " V")]
    for name in ("pump_up", "pump_dn", "pump_up_slope", "pump_dn_slope"):
        unit = "uA/V" if name.endswith("slope") else "uA"
        rows.append((f"{name}, {unit}", " ".join(f"{value * ua:.3f}" for value in found[name])))
    rows += [("pfd reset, offset", f"{found['pfd_reset'] * 1e12:.2f}, {found['pfd_offset'] * 1e12:.3f} ps"),
             ("pump effective at code 3", f"{found['pump_effective'] * ua:.3f} uA")]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="hand run at tt, ss or ff, outside signoff")
    parser.add_argument("--out", help="run folder, build/blocks/CORNER by default")
    parser.add_argument("--write", help="corner parameter file to write")
    parser.add_argument("--pump", metavar="FILE",
                        help="measure the pump's fields alone and rewrite them in this corner file")
    parser.add_argument("--offsets", metavar="FILE",
                        help="PFD and pump offset over this corner file's acquisition range")
    args = parser.parse_args()

    setup = spice.Setup(args.corner, out=args.out or f"build/blocks/{args.corner or 'tt'}")
    command = " ".join([PYTHON, "benches/blocks.py", *sys.argv[1:]])
    before = os.times()
    if args.offsets:
        print(offsets_summary(setup.corner, *acquisition_offsets(setup, args.offsets)))
    elif args.pump:
        found = measure_pump(setup)
        update_pump_fields(args.pump, setup, found, command)
        print(pump_summary(found))
    else:
        params = measure_corner(setup, command)
        if args.write:
            from model.params import CornerParams
            CornerParams(**params).save(args.write)
        print(summary(params))
    after = os.times()
    own = (after.user + after.system) - (before.user + before.system)
    print(f"ngspice CPU {setup.cpu:.1f} s, Python {own:.1f} s, at {setup.corner}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"block measurements failed: {error}", file=sys.stderr)
        sys.exit(1)
