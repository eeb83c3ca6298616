#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Whole-loop bench on transistors with the logic acting
# ----------------------------------------------------------------------------
"""Runs the whole Doura loop at one corner and prints its lock figures.

Under signoff the corner comes from SIGNOFF_* and the cells from
$SIGNOFF_NETLIST. By hand, --corner builds both from the kit and circuits/.
"""

import argparse
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
import loop_settle  # noqa: E402
import slow_bench  # noqa: E402
import spice  # noqa: E402
from measure import counts, edges, lock, residue, supply, wave  # noqa: E402
from model import analysis  # noqa: E402
from model import replay as model_replay  # noqa: E402
from model.params import CornerParams, table_lsb  # noqa: E402
from spice import BenchError  # noqa: E402

# ----------------------------------------------------------------------------
# Frequency plan and lock rule
# ----------------------------------------------------------------------------

F_REF = 312.5e6
T_REF = 1 / F_REF
N_INT, K, M = 25, 3, 5
F_OUT = (N_INT + K / M) * F_REF
T_VCO = 1 / F_OUT

PHASE_STEP = 10e-12       # fb leads ref by this much at the start
LOCK_CYCLES = 32          # reference cycles judged at the end
PHASE_BAND = 2e-12        # |fb - ref| allowed over those cycles
DRIFT_LIMIT = 1e-12       # phase drift allowed across those cycles
PROBE_EDGES = 9           # fb edges that the reference follows at start
SETTLE = 0.43e-6          # settling run from the first reference edge
LOGIC_R = "1k"            # output resistance of the logic's drivers
STEP = 2.5e-12            # largest time step, 50 a VCO cycle
WHOLE_RUN = ("tt",)       # corners where the whole settling run fits its minutes
CHECK_CYCLES = 10         # cycles of the short transistor check elsewhere
REPLAY_SKIP = 1           # reference cycles left out of the replay at the start

# Whole-loop runs: largest step, integration method, further ngspice
# options (None keeps the defaults) and the ring's ammeters
Settings = namedtuple("Settings", "step method options ammeters")

# The pin residue follows Newton's tolerance more than the truncation
# error, so trtol rises as reltol falls and the steps stay near the
# default's. Figures at tt, trap 2.5 ps, ring current onto vctrl and vfix
# less its operating point, and CPU a simulated ns:
#   default             0.74 to 1.43 nA   9.0 to 17.4 nA   3.6 s
#   reltol=2e-4 trtol=35     0.004 nA          5.3 nA       5.4 s
#   reltol=1e-4 trtol=70     0.15 nA           1.96 nA      7.6 s
#   reltol=1e-4              0.14 nA           1.48 nA      9.5 s
#   reltol=5e-5 trtol=140   -0.04 nA           1.40 nA      8.9 s
# The options hold for the whole run. The ring's frequency moves with
# reltol, so a change before the judged cycles is a frequency step that
# the loop is still tracking through them.
OPTIONS = "reltol=2e-4 trtol=35"
SETTINGS = Settings(STEP, "trap", OPTIONS, True)

# The whole tt run at OPTIONS did not finish within the bench's 60 minutes
# in CI once the T-switch preset and the pump's matching loop were in, so
# it runs at ngspice's own tolerance. The pin check then fails it as
# unconverged, and its figures stay in the log.
WHOLE_OPTIONS = None

# Ring pin currents over whole VCO cycles
PINS = ("vctrl", "vfix")
AMMETERS = {pin: f"i(v.xdut.vring_{pin})" for pin in PINS}
VCTRL_TOLERANCE = 1e-9    # 0.3 ps of phase at a 10 uA pump
VFIX_SHIFT = 1e6          # ring frequency that the held vfix may move, Hz
HELD_PROBE = 100e-9       # current pushed into the held vfix either way

# Start-up. The logic is clocked fast for its first cycles, so the reset
# hold at vmid is released within about 0.1 ns and barely moves the preset
# vctrl; the oscillator starts afterwards, and vctrl is let go CLAMP_LEAD
# before the first reference edge.
BURST_PERIOD = 10e-12
BURST_CYCLES = 40
EN_AT = 1e-9
CLAMP_LEAD = 0.3e-9

# Pump code rule of the logic (analysis.pump_code), with D the difference of
# the div_clk counts over KVCO_WINDOW reference cycles at vmid + vdd/14 and
# vmid - vdd/14
KVCO_WINDOW = 512


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def transient(setup, name, deck, end_time):
    """Run a deck that writes NAME.txt and return its waveforms."""
    spice.run(setup, name, deck, end_time)
    return wave.read_wrdata(setup.folder / f"{name}.txt")


def rising(t, columns, name, vdd):
    return edges.crossings(t, columns[name], vdd / 2, "rise")


# ----------------------------------------------------------------------------
# Presets: band, vctrl for 8.0 GHz, local K_vco, pump code, DTC gain
# ----------------------------------------------------------------------------

def vco_deck(setup, band, vctrl, loaded=True):
    vdd = setup.vdd
    counters = LOADS if loaded else ""
    return setup.head("oscillator preset") + f"""
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20p 0 40p {vdd})
vctl vctrl 0 {vctrl}
{spice.bits("band", band, 6, vdd)}
vmc mc 0 0
vp p 0 0
vtr trim 0 {vdd}
xvco vctrl vfix band0 band1 band2 band3 band4 band5 en ph0 ph1 ph2 vdd 0 vco
{blocks.vfix_drive(setup)}
xbuf ph0 clk_div clk_rt clk_oc vdd 0 vcobuf
xpre clk_div mc pre_out vdd 0 prescaler
xrt p clk_rt q vdd 0 retime
xout clk_oc p p p p p trim out vdd 0 outbuf
{counters}
.control
save v(clk_rt)
tran 1p 4n 0 1p uic
set wr_singlescale
set wr_vecnames
wrdata vco.txt v(clk_rt)
.endc
.end
"""


# The counters and the top's wire loads move the ring by about 0.06 %, which
# matters for vctrl but not for the band.
LOADS = """xpcnt pre_out p p p p div vdd 0 pcounter
xscnt pre_out div p p smc vdd 0 scounter
cwph0 ph0 0 {cwire}
cwph1 ph1 0 {cwire}
cwph2 ph2 0 {cwire}
cwdiv clk_div 0 {cwire}
cwrt clk_rt 0 {cwire}
cwoc clk_oc 0 {cwire}
cwpre pre_out 0 {cwire}"""


def vco_frequency(setup, band, vctrl, loaded=True, known={}):
    key = (band, round(vctrl, 6), loaded, blocks.slow_preset(setup))
    if key not in known:
        # the band bank's switch nodes start at 0 V under uic and settle in about 1.5 ns
        t, columns = transient(setup, "vco", vco_deck(setup, band, vctrl, loaded), 4e-9)
        rises = rising(t, columns, "v(clk_rt)", setup.vdd)
        rises = rises[rises > 2.5e-9]
        if len(rises) < 4:
            raise BenchError(f"band {band}, vctrl {vctrl:.3f} V: the oscillator did not run")
        known[key] = edges.frequency(rises)
    return known[key]


def preset_band(setup):
    """Binary search of the band at vctrl = vdd/2; a higher code is slower."""
    vmid = setup.vdd / 2
    lo, hi = 0, 63
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if vco_frequency(setup, mid, vmid, loaded=False) > F_OUT:
            lo = mid
        else:
            hi = mid
    return min((lo, hi), key=lambda band: abs(vco_frequency(setup, band, vmid, False) - F_OUT))


def tuning_points(setup, band):
    """f at the hold presets vmid - vdd/14, vmid and vmid + vdd/14."""
    volts = setup.vdd / 2 + np.array([-1, 0, 1]) * setup.vdd / 14
    hertz = np.array([vco_frequency(setup, band, v) for v in volts])
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with vctrl")
    return volts, hertz


def preset_vctrl(setup, band, volts, hertz):
    """vctrl for 8.0 GHz on the parabola through the three points. The
    reference takes the probe's own period, so what error is left here is no
    frequency step."""
    curve = np.polynomial.Polynomial.fit(volts, hertz, 2)
    roots = [root.real for root in (curve - F_OUT).roots()
             if abs(root.imag) < 1e-9 and 0.15 <= root.real <= setup.vdd - 0.15]
    if not roots:
        raise BenchError(f"band {band}: 8.0 GHz lies outside the window")
    return min(roots, key=lambda root: abs(root - setup.vdd / 2))


def pump_code(slope, vdd, ratio=N_INT + K / M):
    """The logic's rule, applied to the counts that the slope would give."""
    difference = KVCO_WINDOW * slope * (vdd / 7) / (ratio * F_REF)
    return analysis.pump_code(difference)


def presets(setup):
    """Band, vctrl, pump code, G and the pump's compensation voltage, with vfix
    where the held preset settles.

    In the top the preset reaches vfix through the slow path's switch, and
    the running ring's current onto vfix moves it off the preset cell's own
    operating point (about 0.5 mV at tt). The path settles there long before
    settling starts, so the presets are taken twice: once at the preset
    cell's point, to find the ring's current, and again at the settled vfix.
    """
    band = preset_band(setup)
    volts, hertz = tuning_points(setup, band)
    vctrl = preset_vctrl(setup, band, volts, hertz)
    current = blocks.ring_currents(setup, band, vctrl)["vfix"]
    own = blocks.slow_preset(setup)
    setup.vfix_preset = blocks.held_vfix(setup, vctrl, current)
    print(f"preset_vfix_own_v = {own:.6f}")
    print(f"preset_vfix_ring_na = {current * 1e9:.2f}")
    print(f"preset_vfix_v = {setup.vfix_preset:.6f}")

    band = preset_band(setup)
    volts, hertz = tuning_points(setup, band)
    slope = (hertz[2] - hertz[0]) / (volts[2] - volts[0])
    vctrl = preset_vctrl(setup, band, volts, hertz)
    # G as calibration leaves it: the model's target, T_vco over the mean
    # LSB of the DTC's code table, which drives the DTC as the retimer does
    gain = T_VCO / table_lsb(blocks.dtc(setup)["dtc_delay"])
    chosen = {"band": band, "icp": pump_code(slope, setup.vdd), "g": int(round(gain * 256)),
              "vctrl": vctrl, "tuning": (volts, hertz), "vfix": blocks.slow_preset(setup),
              "rep": own}
    chosen["pump_zero"] = pump_zero(setup, chosen["icp"], vctrl)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_kvco_local_ghz_per_v = {slope / 1e9:.3f}")
    print(f"preset_icp_code = {chosen['icp']}")
    print(f"preset_dtc_gain_codes = {gain:.2f}")
    print(f"preset_pump_zero_v = {chosen['pump_zero']:.5f}")
    print(f"preset_cpu_s = {setup.cpu:.1f}")
    sys.stdout.flush()
    return chosen


# ----------------------------------------------------------------------------
# Whole loop
# ----------------------------------------------------------------------------

CONTROL = ["band5", "band4", "band3", "band2", "band1", "band0", "p3", "p2", "p1", "p0", "s1", "s0",
           "c6", "c5", "c4", "c3", "c2", "c1", "c0", "icp3", "icp2", "icp1", "icp0", "t5", "t4", "t3", "t2", "t1", "t0",
           "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "o4", "o3", "o2", "o1", "o0", "hold1", "hold0",
           "dcc_az", "dcc_clk", "locked", "lol", "cal_fail", "search_fail", "slow_hold"]

# Status flags and the logic's slow_hold see a light load. The top's slow_hold
# is tied high, because this bench keeps the slow path at its preset.
FLAGS = ("locked", "lol", "cal_fail", "search_fail", "slow_hold")
TOP_PORTS = ("ref en band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 s0 s1 c0 c1 c2 c3 c4 c5 c6 "
             "icp0 icp1 icp2 icp3 hold0 hold1 slow_held t0 t1 t2 t3 t4 t5 trim0 trim1 trim2 trim3 trim4 trim5 "
             "dcc_az dcc_clk o0 o1 o2 o3 o4 div_clk fb early low high dcc_q vctrl clk_out vdd 0")
CODE_BITS = [f"v(c{bit})" for bit in range(7)]

# Idle state of the PFD, the retimer's output and the DTC with div_clk low
# and code 0.
# From a plain uic start these nodes rise from 0 V, fb then glitches high
# before the ring runs, and the PFD holds dn until the first reference edge.
IDLE = [("xdut.xpfd.armu", 1), ("xdut.upb", 1), ("xdut.up", 0), ("xdut.xpfd.armd", 1),
        ("xdut.xpfd.qbd", 1), ("xdut.dn", 0), ("xdut.dnb", 1), ("xdut.xpfd.both", 0),
        ("xdut.xpfd.rstb", 1), ("xdut.xpfd.rst", 0), ("div_clk", 0),
        # the PFD's input buffers with ref and fb low
        ("xdut.xpfd.refb", 1), ("xdut.xpfd.refi", 0), ("xdut.xpfd.fbb", 1), ("xdut.xpfd.fbi", 0),
        # the buffer's outputs high with the ring stopped, and the retimer
        # evaluated with d low, so that no clock edge reaches it at the start
        ("xdut.xvcobuf.mid", 1), ("xdut.xvcobuf.drv", 0), ("xdut.clk_rt", 1), ("xdut.clk_div", 1),
        ("xdut.clk_oc", 1), ("xdut.xrt.xp", 1), ("xdut.xrt.x", 1), ("xdut.xrt.y", 0),
        ("xdut.xrt.yn", 0), ("xdut.xrt.qb", 1), ("xdut.xrt.qn", 0),
        ("xdut.xdtc.inb", 1), ("xdut.xdtc.ramp", 0), ("xdut.xdtc.outb", 1), ("fb", 0),
        # the DTC's line drivers at code 0: each line's swing couples onto the ramp
        *[(f"xdut.xdtc.cb{bit}", 1) for bit in range(7)],
        *[(f"xdut.xdtc.line{bit}", 0) for bit in range(7)]]


def logic_clock(stop, vdd, rise=2e-12):
    """ref_clk of the logic: a fast burst for reset and the first writes, then T_REF."""
    points = [(0.0, 0.0)]
    at = BURST_PERIOD
    for _ in range(BURST_CYCLES):
        points += [(at, 0.0), (at + rise, vdd), (at + BURST_PERIOD / 2, vdd),
                   (at + BURST_PERIOD / 2 + rise, 0.0)]
        at += BURST_PERIOD
    at += T_REF / 2
    while at < stop:
        points += [(at, 0.0), (at + 20e-12, vdd), (at + T_REF / 2, vdd), (at + T_REF / 2 + 20e-12, 0.0)]
        at += T_REF
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def ammeter_top(text, ports):
    """The top's text with an ammeter on each of the ring's tuning pins.

    ports are the vco cell's ports in order. Each ammeter is a 0 V source
    from the net to the ring's pin, so its branch current flows into the pin.
    """
    rings = re.findall(r"(?im)^x\w+\s[^\n]*\svco[ \t]*$", text)
    if len(rings) != 1:
        raise BenchError(f"the top holds {len(rings)} one-line instances of vco, one expected")
    words = rings[0].split()
    nets = words[1:-1]
    if len(nets) != len(ports) or any(pin not in ports for pin in PINS):
        raise BenchError("the ring's instance in the top does not match the ports of vco")
    lines = []
    for pin in PINS:
        index = ports.index(pin)
        lines.append(f"vring_{pin} {nets[index]} ring_{pin} 0")
        nets[index] = f"ring_{pin}"
    lines.append(" ".join([words[0], *nets, words[-1]]))
    return text.replace(rings[0], "\n".join(lines))


def probed_top(setup):
    """A copy of the top in the run folder with the ring's ammeters, so the
    top itself stays as it is."""
    text = ammeter_top((ROOT / "circuits/doura.sp").read_text(), blocks.ports(setup, "vco"))
    path = setup.folder / "doura_probed.sp"
    path.write_text(text)
    return path


def loop_head(setup, title, settings):
    head = setup.head(title, top=False)
    if ".option method=trap\n" not in head:
        raise BenchError("the deck head sets no trapezoidal rule to replace")
    options = [f"method={settings.method}"]
    if settings.method == "gear":
        options.append("maxord=2")
    elif settings.method != "trap":
        raise BenchError(f"integration method {settings.method!r}, trap or gear expected")
    if settings.options:
        options.append(settings.options)
    head = head.replace(".option method=trap\n", f".option {' '.join(options)}\n")
    top = probed_top(setup) if settings.ammeters else ROOT / "circuits/doura.sp"
    return head + f".include {top}\n"


def pump_zero(setup, code, vctrl):
    """Voltage of the pump's compensation node with the pump at rest at its
    code and vctrl, from an operating point, as the leakage deck holds it."""
    vdd = setup.vdd
    deck = setup.head("pump at rest", top=False) + f"""
.option gmin=1e-10 gminsteps=0 noopiter
vdd vdd 0 {vdd}
vctl vctrl 0 {vctrl}
{blocks.idle_pump(setup, vdd, code)}
{blocks.wires("ref", "fb", "up", "upb", "dn", "dnb", "ibcp", "ibdcc", "vlo", "vml", "vmid", "vmh", "vhi")}
""" + blocks.control("op", "let zero = v(xcp.zero)", 'echo "pump_zero = $&zero"')
    zero = spice.printed(spice.run(setup, "pump_zero", deck), "pump_zero")
    if not 0 < zero < vdd:
        raise BenchError(f"pump_zero: zero at {zero!r} V lies outside the supply")
    return zero


def loop_deck(setup, chosen, name, stop, reference, release=None, save=(), settings=SETTINGS):
    vdd = setup.vdd
    args = " ".join(f'"+{key}={value}"' for key, value in
                    (("nint", N_INT), ("k", K), ("m", M), ("band", chosen["band"]),
                     ("icp", chosen["icp"]), ("g", chosen["g"]), ("bbtrim", 32),
                     ("window", LOCK_CYCLES)))
    drivers = "\n".join(f"r{line} a_{line} {line} {LOGIC_R}" for line in CONTROL if line not in FLAGS)
    flags = "\n".join(f"r{line} a_{line} 0 100k" for line in FLAGS)
    vctrl = chosen["vctrl"]
    start = ".ic " + " ".join(f"v({node})={vdd if high else 0}" for node, high in IDLE)
    start += f"\n.ic v(vctrl)={vctrl} v(xdut.xlpf.zero)={vctrl}"
    start += f"\n.ic v(xdut.vfix)={chosen['vfix']:.6g} v(xdut.xslow.rep)={chosen['rep']:.6g}"
    # Ccomp, from the matching loop's amplifier output to vdd through Rcomp,
    # is the pump's slow store: from 0 V the amplifier slewed it for 40 to
    # 80 ns (pump and bias alone, ff to ss), and the down sources ran weak
    # through most of the run started in lock. Under uic the supply's node
    # starts at 0 V too and its step lifts Ccomp's far end, so zero starts
    # at its operating point less vdd. The rest of the pump powers up with
    # the bias cell at en, which took 18 to 32 ns alone.
    start += f"\n.ic v(xdut.xcp.zero)={chosen['pump_zero'] - vdd:.6g}"
    if settings.ammeters:
        # Under uic a pin node without its own start sits at 0 V, and the
        # ammeter then charges the ring's gate from vfix's capacitor at the
        # first step, which moved the probe's ring by 10 MHz at tt.
        start += (f"\n.ic v(xdut.ring_vctrl)={vctrl} v(xdut.ring_vfix)={chosen['vfix']:.6g}")

    # The ring starts from a symmetric state, every phase high, where the
    # least difference between two decks moves its first edge by a cycle.
    # vctrl is therefore clamped at its preset through the ring's start in
    # every run, so the probe and the runs after it start alike, and is let
    # go at release, or never in the probe.
    let_go = stop + 1e-9 if release is None else release
    start += f"""
vpreset preset 0 {vctrl}
vclamp clamp 0 pwl(0 {vdd} {let_go} {vdd} {let_go + 10e-12} 0)
sclamp vctrl preset clamp 0 preset_clamp
.model preset_clamp sw vt={vdd / 2} vh=0 ron=10 roff=1e15"""
    vectors = " ".join(save)
    control = spice.transient(name, vectors, stop, settings.step)
    return loop_head(setup, "whole loop", settings) + f"""
vdd vdd 0 {vdd}

* start: reset and program the logic, then run the analog
vrst rst_n 0 pwl(0 {vdd} 2p {vdd} 3p 0 6p 0 7p {vdd})
ven en_src 0 pwl(0 0 {EN_AT} 0 {EN_AT + 20e-12} {vdd})
ren en_src en 1k
vlogic ref_logic 0 {logic_clock(stop, vdd)}

* reference through its source impedance
vref ref_src 0 {reference}
rref ref_src ref 200

* logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p)
.model logic d_cosim simulation="ivlng" delay=10p sim_args=["loop_ctrl.vvp" {args}]
ain [ref_logic div_clk rst_n early dcc_q low high]
+ [d_ref d_div d_rst d_early d_dccq d_low d_high] to_logic
actrl [d_ref d_div d_rst d_early d_dccq d_low d_high]
+ [{" ".join("d_" + line for line in CONTROL)}] logic
aout [{" ".join("d_" + line for line in CONTROL)}]
+ [{" ".join("a_" + line for line in CONTROL)}] from_logic
{drivers}
{flags}
vslow slow_held_src 0 {vdd}
rslow slow_held_src slow_held {LOGIC_R}

xdut {TOP_PORTS} doura

{start}
""" + control


def loop_run(setup, chosen, name, stop, reference, **options):
    return logic_run(setup, name, loop_deck(setup, chosen, name, stop, reference, **options), stop)


def logic_run(setup, name, deck, stop):
    """Run a deck with the logic in d_cosim, which must make its preset entry."""
    if not (setup.folder / "loop_ctrl.vvp").exists():
        raise BenchError(f"{setup.folder}/loop_ctrl.vvp is missing; the bench compiles the logic first")
    before = setup.cpu
    spice.run(setup, name, deck, stop)
    text = (setup.folder / f"{name}.log").read_text(errors="replace")
    if "loop_ctrl: preset entry" not in text:
        raise BenchError(f"{name}: the logic never made its preset entry; see {name}.log")
    t, columns = wave.read_wrdata(setup.folder / f"{name}.txt")
    return t, columns, setup.cpu - before


def compile_logic(setup, sources=None):
    target = setup.folder / "loop_ctrl.vvp"
    sources = sources or [ROOT / "benches/loop_ctrl.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)], check=True)


def pulse_train(first_edges, period, stop, vdd, rise=20e-12):
    """PWL reference: rising edges at first_edges, then every period, high for half of it."""
    points = [(0.0, 0.0)]
    rises = list(first_edges)
    while rises[-1] + period < stop:
        rises.append(rises[-1] + period)
    for index, rise_at in enumerate(rises):
        following = rises[index + 1] - rise_at if index + 1 < len(rises) else T_REF
        fall_at = rise_at + min(T_REF, following) / 2
        points += [(rise_at - rise / 2, 0.0), (rise_at + rise / 2, vdd), (fall_at - rise / 2, vdd),
                   (fall_at + rise / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def launching(div, fb):
    """The div_clk edge that each fb edge follows, within one DTC delay."""
    try:
        return div[loop_settle.launching(div, fb)]
    except ValueError as error:
        raise BenchError(str(error)) from error


def probe(setup, chosen, settings=SETTINGS):
    """fb edges with vctrl clamped at its preset and no reference."""
    stop = EN_AT + (PROBE_EDGES + 1) * T_REF + 2e-9
    t, columns, cpu = loop_run(setup, chosen, "probe", stop, "0",
                               save=("v(fb)", "v(div_clk)", "v(xdut.clk_rt)"), settings=settings)
    vdd = setup.vdd

    # Edges before the oscillator starts are the uic start settling.
    fb = rising(t, columns, "v(fb)", vdd)
    fb = fb[fb > EN_AT]
    div = rising(t, columns, "v(div_clk)", vdd)
    vco = rising(t, columns, "v(xdut.clk_rt)", vdd)
    if len(fb) < PROBE_EDGES + 1:
        raise BenchError(f"probe: only {len(fb)} fb edges")
    intervals = np.diff(fb[:PROBE_EDGES + 1])
    counted = counts.count_between(vco, launching(div, fb[:PROBE_EDGES + 1]))
    try:
        period = loop_settle.reference_period(intervals, counted, N_INT, K, M)
    except ValueError as error:
        raise BenchError(f"probe: {error}") from error
    ring = (N_INT + K / M) / period
    print(f"probe_cpu_s = {cpu:.1f}")
    print(f"probe_counts = {' '.join(map(str, counted))}")
    print(f"probe_interval_error_ps = {' '.join(f'{(x - period) * 1e12:.2f}' for x in intervals)}")
    print(f"probe_ring_ghz = {ring / 1e9:.5f}")
    print(f"reference_offset_ppm = {(T_REF / period - 1) * 1e6:.1f}")
    return fb[:PROBE_EDGES] + PHASE_STEP, period, ring


# ----------------------------------------------------------------------------
# Ring pin currents
# ----------------------------------------------------------------------------

def fix_gain(setup, chosen):
    """K_fix at the loop's band, vctrl and held vfix, from the slow bench's ring runs."""
    runs = [slow_bench.Run(setup.temp, chosen["band"], chosen["vctrl"],
                           chosen["vfix"] + side * slow_bench.GRID, setup.vdd) for side in (-1, 1)]
    low, high = slow_bench.ring_runs(setup, runs, "kfix")
    return (high - low) / (2 * slow_bench.GRID)


def held_resistance(setup, vctrl):
    """Resistance of the held slow path seen from vfix, from two operating points."""
    vdd = setup.vdd
    deck = setup.head("held slow path resistance", top=False) + f"""
.option reltol=1e-6
vdd vdd 0 {vdd}
vhold hold 0 {vdd}
vctl vctrl 0 {vctrl}
vmid vmid 0 {vdd / 2}
{blocks.instance(setup, "xslow", "slow")}
ipush 0 vfix {-HELD_PROBE}
.control
set numdgt=10
op
let held_vfix_low = v(vfix)
print held_vfix_low
alter ipush dc = {HELD_PROBE}
op
let held_vfix_high = v(vfix)
print held_vfix_high
.endc
.end
"""
    text = spice.run(setup, "held_resistance", deck)
    ohms = (spice.printed(text, "held_vfix_high") - spice.printed(text, "held_vfix_low")) / (2 * HELD_PROBE)
    if not ohms > 0:
        raise BenchError(f"held vfix moves {ohms:.4g} ohm against the current pushed into it")
    return ohms


def pin_tolerances(setup, chosen, ohms=None):
    """Tolerance of each pin's residue: VCTRL_TOLERANCE on vctrl, and on vfix
    the current that moves the ring by VFIX_SHIFT through the held driver.

    ohms, where given, replaces the driver's measured resistance.
    """
    kfix = fix_gain(setup, chosen)
    source = "given"
    if ohms is None:
        ohms, source = held_resistance(setup, chosen["vctrl"]), "held slow path, operating points"
    try:
        vfix = residue.vfix_tolerance(kfix, ohms, VFIX_SHIFT)
    except ValueError as error:
        raise BenchError(f"vfix tolerance: {error}") from error
    print(f"pin_kfix_ghz_per_v = {kfix / 1e9:.3f}")
    print(f"pin_vfix_ohms = {ohms:.1f}")
    print(f"pin_vfix_ohms_from = {source}")
    return {"vctrl": VCTRL_TOLERANCE, "vfix": vfix}


def pin_operating(setup, chosen):
    """The running ring's pin currents from operating points at the loop's
    band, preset vctrl and held vfix."""
    found = blocks.ring_currents(setup, chosen["band"], chosen["vctrl"])
    operating = {pin: found[pin] for pin in PINS}
    for pin in PINS:
        print(f"pin_{pin}_operating_na = {operating[pin] * 1e9:.4g}")
    return operating


def vfix_change(t, columns, start, end):
    """Change of the held vfix over the window, the residue's effect behind the driver."""
    if "v(xdut.vfix)" not in columns:
        raise BenchError("the run saved no v(xdut.vfix)")
    vfix = columns["v(xdut.vfix)"]
    return float(np.interp(end, t, vfix) - np.interp(start, t, vfix))


def pin_currents(setup, t, columns, start, end):
    """The ring's mean current onto vctrl and vfix over the whole VCO cycles
    from start to end, and the number of cycles.

    The ammeters' branch currents flow into the ring's pins, so the current
    onto each node is their negative, as in blocks.ring_currents.
    """
    vco = rising(t, columns, "v(xdut.clk_rt)", setup.vdd)
    found = {}
    for pin in PINS:
        if AMMETERS[pin] not in columns:
            raise BenchError(f"the run saved no {AMMETERS[pin]}")
        try:
            found[pin], cycles = residue.whole_cycle_mean(t, -columns[AMMETERS[pin]], vco, start, end)
        except ValueError as error:
            raise BenchError(f"ring current onto {pin}: {error}") from error
    return found, cycles


def report_pins(prefix, setup, t, columns, window, tolerances, settings, operating=None):
    """Print the pin currents over the window beside their tolerances, the
    held vfix's change over it, and the verdict where the ring's
    operating-point currents are given.

    Returns the reasons why the run is unconverged (empty where it has
    converged), or None where no verdict was asked for.

    The trapezoidal mean of the ammeters' samples is the charge that the
    ring drew only under the trapezoidal rule. Under Gear-2 it read 27 nA
    onto vctrl and 337 nA onto vfix at tt while vctrl and vfix stayed with
    the trapezoidal run, so no pin currents are given there.
    """
    moved = vfix_change(t, columns, *window)
    print(f"{prefix}_vfix_change_uv = {moved * 1e6:.2f}")
    if settings.method != "trap":
        print(f"{prefix}_pin_currents = not measured under {settings.method}")
        if operating is None:
            return None
        print(f"{prefix}_pin_converged = 0")
        return [f"no pin currents under {settings.method}, so no verdict"]
    found, cycles = pin_currents(setup, t, columns, *window)
    for pin in PINS:
        print(f"{prefix}_{pin}_pin_na = {found[pin] * 1e9:.4g}")
        print(f"{prefix}_{pin}_pin_tol_na = {tolerances[pin] * 1e9:.3g}")
    print(f"{prefix}_pin_vco_cycles = {cycles}")
    if operating is None:
        print(f"{prefix}_pin_residue = not judged, no operating-point currents of the ring")
        return None
    try:
        residues, held = residue.judge(found, operating, tolerances)
    except ValueError as error:
        raise BenchError(f"{prefix} pin residue: {error}") from error
    reasons = residue.unconverged(residues, tolerances)
    for pin in PINS:
        print(f"{prefix}_{pin}_residue_na = {residues[pin] * 1e9:.4g}")
    print(f"{prefix}_pin_converged = {int(held and not reasons)}")
    for reason in reasons:
        print(f"{prefix}_unconverged = {reason}")
    return reasons


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def settle_figures(setup, t, columns, first_ref):
    vdd = setup.vdd
    ref = rising(t, columns, "v(ref)", vdd)
    fb = rising(t, columns, "v(fb)", vdd)
    div = rising(t, columns, "v(div_clk)", vdd)
    vco = rising(t, columns, "v(xdut.clk_rt)", vdd)

    # phase error at every reference edge
    ref = ref[(ref > first_ref - T_REF / 4) & (ref < t[-1] - T_REF / 2)]
    error = lock.nearest_error(ref, fb)
    if len(error) < LOCK_CYCLES + 2:
        raise BenchError("too few reference cycles to judge lock")

    # counts between retimed edges
    tail = div[div > t[-1] - (LOCK_CYCLES + 6) * T_REF]
    counted = counts.count_between(vco, tail)[-LOCK_CYCLES:]
    wrong = lock.count_misses(counted, N_INT, K, M)

    phase = lock.phase_tail(error, LOCK_CYCLES, PHASE_BAND)
    drift = lock.phase_drift(ref[:len(error)], error, LOCK_CYCLES, DRIFT_LIMIT)
    held = phase.held and wrong == 0
    power = lock.cycle_power(t, columns["i(vdd)"], vdd, ref, LOCK_CYCLES)

    figures = {
        "locked_transistors": int(held),
        "locked": int(held),
        "power_mw": power * 1e3,
        "lock_phase_error_max_ps": phase.largest * 1e12,
        "lock_phase_error_mean_ps": phase.mean * 1e12,
        "lock_drift_ps": drift.drift * 1e12,
        "lock_settled": int(drift.held),
        "lock_count_misses": wrong,
        "lock_band_ps": PHASE_BAND * 1e12,
        "lock_cycles": LOCK_CYCLES,
        "start_phase_error_ps": float(error[0] * 1e12),
        "peak_phase_error_ps": float(np.max(np.abs(error)) * 1e12),
        "start_vctrl_error_mv": float((np.interp(first_ref, t, columns["v(vctrl)"]) -
                                       columns["v(vctrl)"][0]) * 1e3),
    }
    for mark in (0.1e-6, 0.2e-6, 0.3e-6, 0.4e-6):
        index = np.searchsorted(ref, first_ref + mark)
        if index < len(error):
            figures[f"phase_error_{mark * 1e9:.0f}ns_ps"] = float(error[index] * 1e12)
    if "v(a_locked)" in columns:
        figures["logic_locked"] = int(columns["v(a_locked)"][-1] > vdd / 2)
    return figures, ref, error


def slice_figures(setup, t, columns, first_ref, settings, tolerances=None):
    """Phase error at every reference edge and the filter's state at the end
    of a slice, and the pin currents from its second reference edge on."""
    vdd = setup.vdd
    ref = rising(t, columns, "v(ref)", vdd)
    ref = ref[(ref > first_ref - T_REF / 4) & (ref < t[-1] - T_REF / 4)]
    if len(ref) < 3:
        raise BenchError(f"slice: {len(ref)} reference edges")
    error = lock.nearest_error(ref, rising(t, columns, "v(fb)", vdd))
    np.savetxt(setup.folder / "slice_phase.txt", np.column_stack([ref, error]), fmt="%.9e",
               header="ref edge (s), fb - ref (s)")
    print(f"slice_phase_error_ps = {' '.join(f'{e * 1e12:.3f}' for e in error)}")
    print(f"slice_end_ns = {t[-1] * 1e9:.3f}")
    print(f"slice_vctrl_end_v = {columns['v(vctrl)'][-1]:.6f}")
    print(f"slice_vctrl_last_cycle_v = {supply.mean_between(t, columns['v(vctrl)'], ref[-2], ref[-1]):.6f}")
    print(f"slice_zero_end_v = {columns['v(xdut.xlpf.zero)'][-1]:.6f}")
    if tolerances is not None:
        report_pins("slice", setup, t, columns, (ref[1], ref[-1]), tolerances, settings)


def short_check(setup, chosen, first, period, tolerances, operating, settings=SETTINGS):
    """Ten reference cycles on transistors from the probe's lock: count and correction sign.

    Returns whether both hold, the run's waveforms for the model's replay,
    and the reasons why its pin currents are unconverged.
    """
    stop = first[-1] + CHECK_CYCLES * period
    reference = pulse_train(first, period, stop, setup.vdd)
    save = ("v(ref)", "v(fb)", "v(div_clk)", "v(xdut.clk_rt)", "v(vctrl)", "v(xdut.xlpf.zero)",
            "v(xdut.vfix)", "i(vdd)", *CODE_BITS, *AMMETERS.values())
    t, columns, cpu = loop_run(setup, chosen, "check", stop, reference, release=first[0] - CLAMP_LEAD,
                               save=save, settings=settings)
    vdd = setup.vdd
    div = rising(t, columns, "v(div_clk)", vdd)
    div = div[div > first[0]]
    vco = rising(t, columns, "v(xdut.clk_rt)", vdd)
    counted = counts.count_between(vco, div)[-CHECK_CYCLES:]
    wrong = lock.count_misses(counted, N_INT, K, M)
    if len(div) < CHECK_CYCLES + 1:
        raise BenchError(f"check: {len(div)} divided edges after the first reference edge")

    # fb leads, so the pump's net charge must lower the filter's zero node,
    # which integrates it; vctrl itself carries the ring's ripple
    zero = columns["v(xdut.xlpf.zero)"]
    change = zero[-1] - np.interp(first[0], t, zero)
    print(f"check_cpu_s = {cpu:.1f}")
    print(f"check_cycles = {len(counted)}")
    print(f"check_count_misses = {wrong}")
    print(f"check_zero_change_mv = {change * 1e3:.4f}")
    print(f"check_correction_right = {int(change < 0)}")
    window = (div[-CHECK_CYCLES - 1], div[-1])
    reasons = report_pins("check", setup, t, columns, window, tolerances, settings, operating)

    # supply power over the last ten reference cycles, two whole accumulator
    # periods, given only where every count of the run is right
    if wrong == 0 and len(counted) == CHECK_CYCLES:
        ref = rising(t, columns, "v(ref)", vdd)
        power = lock.cycle_power(t, columns["i(vdd)"], vdd, ref[ref > first[0]], CHECK_CYCLES)
        print(f"power_mw = {power * 1e3:.4g}")
        print(f"power_run = whole transistor loop started in lock, last {CHECK_CYCLES} reference cycles")
    return wrong == 0 and change < 0 and len(counted) == CHECK_CYCLES, t, columns, reasons


def behavioural_settle(setup, chosen, tolerances):
    """The settling run with the fitted oscillator and divider, on its own figures.

    The fitted ring has no vfix, so only its current onto vctrl is reported.
    """
    settled = loop_settle.settle(setup, chosen, sys.modules[__name__])
    for name, value in settled.figures.items():
        if isinstance(value, float):
            print(f"settle_{name} = {value:.4g}")
        else:
            print(f"settle_{name} = {value}")
    print(f"settle_vctrl_pin_tol_na = {tolerances['vctrl'] * 1e9:.3g}")
    return settled.figures["locked"] == 1


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def replay_params(setup, chosen, ring):
    """The model's parameters from this bench's own block runs.

    The preset band's curve is scaled so that it gives the probe's ring
    frequency at the preset vctrl, because the model must start the step
    from the same frequency as the transistors.
    """
    before = setup.cpu
    params = blocks.measure_blocks(setup, f"benches/loop.py at {setup.corner}")

    band, vmid = chosen["band"], setup.vdd / 2
    params.update(blocks.ring_leak(setup, band, chosen["vctrl"]))
    grid = blocks.vctrl_grid(setup.vdd, params["vwin_low"], params["vwin_high"])
    bands, freqs = blocks.coarse_table(setup, vmid)
    volts, hertz = chosen["tuning"]
    guess = np.interp(grid, volts, 1 / hertz, left=None, right=None)
    curve = np.array(blocks.ring(setup, band, grid, [(0.9 * p, 1.15 * p) for p in guess]))
    table = dict(zip(bands, freqs))
    for _ in range(2):
        # scaled on the model's own interpolant, which is not a straight line
        table[band] = float(np.interp(vmid, grid, curve))
        params.update({"vco_coarse_bands": sorted(table),
                       "vco_coarse_freq": [table[b] for b in sorted(table)],
                       "vco_bands": [band], "vco_vctrl": list(grid), "vco_freq": [curve.tolist()]})
        model = CornerParams(**params)
        curve = curve * ring / model.frequency(band, chosen["vctrl"])
    print(f"model_measure_cpu_s = {setup.cpu - before:.1f}")
    print(f"model_kvco_ghz_per_v = {model.local_slope(band, chosen['vctrl']) / 1e9:.3f}")
    return model


def run_record(setup, t, columns, start_after):
    """Per-cycle record of a transistor run: fb edges, their codes and counts."""
    vdd = setup.vdd
    fb = rising(t, columns, "v(fb)", vdd)
    fb = fb[fb > start_after]
    div = launching(rising(t, columns, "v(div_clk)", vdd), fb)
    vco = rising(t, columns, "v(xdut.clk_rt)", vdd)
    bits = np.array([np.interp(div, t, columns[name]) > vdd / 2 for name in CODE_BITS])
    codes = (bits * (1 << np.arange(7))[:, None]).sum(axis=0)
    return fb, [int(code) for code in codes], [int(n) for n in counts.count_between(vco, div)]


def agreement(params, chosen, state, reference_edges, fb, codes, counted, transistor_error):
    """Largest cycle-by-cycle difference of the model's phase error, in % of the step.

    The model starts from the filter's state at the first reference edge of
    the transistor run, which the start-up of the blocks has moved slightly
    from the preset.
    """
    start = model_replay.Start(band=chosen["band"], vctrl=state[0], zero=state[1],
                               icp=chosen["icp"], first_fb=fb[0])
    model = model_replay.replay(params, start, reference_edges, codes, counted)
    cycles = min(len(model), len(transistor_error))
    if cycles < CHECK_CYCLES:
        raise BenchError(f"the replay paired only {cycles} cycles")
    return model_replay.largest_difference_pct(model[:cycles], transistor_error[:cycles],
                                               PHASE_STEP), model[:cycles]


def replay_run(setup, chosen, ring, t, columns, ref, error, run, params=None):
    """The model's replay of a transistor run, printed as step_error_pct.

    The replay starts at the second reference edge. The ring is still
    starting during the first reference cycle, whose period ran 1.5 ps long
    in the probe as well, and the model's ring has no start.
    """
    params = params or replay_params(setup, chosen, ring)
    ref, error = ref[REPLAY_SKIP:], error[REPLAY_SKIP:]
    fb, codes, counted = run_record(setup, t, columns, ref[0] - T_REF / 4)
    state = [float(np.interp(ref[0], t, columns[name])) for name in ("v(vctrl)", "v(xdut.xlpf.zero)")]
    difference, model = agreement(params, chosen, state, ref, fb, codes, counted, error)
    np.savetxt(setup.folder / "phase_error.txt",
               np.column_stack([ref[:len(model)], error[:len(model)], model]), fmt="%.6e",
               header="ref edge (s), transistors fb - ref (s), model fb - ref (s)")
    print(f"step_error_pct = {difference:.2f}")
    print(f"step_error_run = {run}, {len(model)} cycles from the second reference edge")
    return params


def replay_check(setup, chosen, ring, t, columns, first):
    """The model's replay of the transistor run started in lock."""
    vdd = setup.vdd
    ref = rising(t, columns, "v(ref)", vdd)
    ref = ref[(ref > first[0] - T_REF / 4) & (ref < t[-1] - T_REF / 4)]
    error = lock.nearest_error(ref, rising(t, columns, "v(fb)", vdd))
    replay_run(setup, chosen, ring, t, columns, ref, error,
               "transistor run started in lock against the model")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="hand run at tt, ss or ff, outside signoff")
    parser.add_argument("--out", help="run folder of a hand run")
    parser.add_argument("--slice", type=float, help="only time a slice of this many ns of the settling run")
    parser.add_argument("--settle", type=float, default=SETTLE * 1e6, help="settling run in us")
    parser.add_argument("--rtl", nargs="+", help="wrapper and logic sources of a hand run, in place of the project's")
    parser.add_argument("--runs", choices=("corner", "two"), default="corner",
                        help="two: the specification's two runs at any corner, as for doubled wire loads")
    parser.add_argument("--step", type=float, default=STEP * 1e12,
                        help="largest step of the whole-loop runs in ps")
    parser.add_argument("--method", choices=("trap", "gear"), default="trap",
                        help="integration of the whole-loop runs; gear is Gear-2")
    parser.add_argument("--options",
                        help="further ngspice options of the whole-loop runs, in place of the bench's own; "
                             "none keeps ngspice's defaults")
    parser.add_argument("--vfix-ohms", type=float,
                        help="resistance of the held vfix driver, in place of the measured one")
    parser.add_argument("--plain-top", action="store_true",
                        help="slices only: the top without the ring's ammeters")
    args = parser.parse_args()
    if args.plain_top and not args.slice:
        parser.error("--plain-top needs --slice")
    setup = spice.Setup(args.corner, args.out or (f"build/loop/{args.corner}" if args.corner else None))
    two_runs = (setup.corner not in WHOLE_RUN or args.runs == "two") and not args.slice
    if args.options is None:
        options = OPTIONS if two_runs else WHOLE_OPTIONS
    else:
        options = None if args.options == "none" else args.options
    settings = Settings(args.step * 1e-12, args.method, options, not args.plain_top)
    compile_logic(setup, args.rtl)

    chosen = presets(setup)
    tolerances = None if args.plain_top else pin_tolerances(setup, chosen, args.vfix_ohms)
    operating = None if args.slice else pin_operating(setup, chosen)
    first, period, ring = probe(setup, chosen, settings)
    print(f"loop_settings = {settings.method}, largest step {settings.step * 1e12:g} ps, "
          f"options {settings.options or 'default'}")

    if two_runs:
        # the specification's two runs: a transistor run started in lock,
        # and the settling run on the fitted oscillator and divider
        held, t, columns, reasons = short_check(setup, chosen, first, period, tolerances, operating,
                                                settings)
        sys.stdout.flush()
        settled = behavioural_settle(setup, chosen, tolerances)
        print(f"locked = {int(held and settled)}")
        print("locked_runs = check: whole transistor loop started in lock, 10 cycles; "
              f"settle: {loop_settle.RUN}")
        sys.stdout.flush()
        replay_check(setup, chosen, ring, t, columns, first)
        print(f"cpu_total_s = {setup.cpu:.1f}")
        return verdict("check", reasons)

    # settling run
    stop = first[0] + (args.slice * 1e-9 if args.slice else args.settle * 1e-6)
    reference = pulse_train(first, period, stop, setup.vdd)
    save = ("v(ref)", "v(fb)", "v(div_clk)", "v(xdut.clk_rt)", "v(vctrl)", "v(xdut.xlpf.zero)",
            "i(vdd)", "v(a_locked)", "v(xdut.vfix)", *CODE_BITS,
            *(AMMETERS.values() if settings.ammeters else ()))
    t, columns, cpu = loop_run(setup, chosen, "loop", stop, reference, release=first[0] - CLAMP_LEAD,
                               save=save, settings=settings)
    print(f"settle_cpu_s = {cpu:.1f}")
    print(f"settle_cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")
    if args.slice:
        slice_figures(setup, t, columns, first[0], settings, tolerances)
        print(f"cpu_total_s = {setup.cpu:.1f}")
        return 0
    figures, ref, error = settle_figures(setup, t, columns, first[0])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    window = (ref[-LOCK_CYCLES - 1], ref[-1])
    reasons = report_pins("loop", setup, t, columns, window, tolerances, settings, operating)
    sys.stdout.flush()

    # the model replays the same step
    replay_run(setup, chosen, ring, t, columns, ref, error,
               "whole transistor settling run against the model")
    print(f"cpu_total_s = {setup.cpu:.1f}")
    return verdict("loop", reasons)


def verdict(run, reasons):
    """Fail an unconverged run once its figures are printed, so the log keeps them."""
    if reasons:
        raise BenchError(f"{run} run unconverged: {'; '.join(reasons)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.CalledProcessError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
