# ----------------------------------------------------------------------------
# loop_settle.py   Settling run with fitted oscillator and divider
# ----------------------------------------------------------------------------
"""Called by the loop bench at corners where the whole transistor settling run
does not fit its minutes. `bench` is the loop bench module itself, which gives
the start, the stimulus, the preset ratio and the lock rule.
"""

import re
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

import blocks  # noqa: E402
import spice  # noqa: E402
from measure import edges, lock, residue, wave  # noqa: E402
from measure.checks import increasing, series  # noqa: E402
from spice import BenchError  # noqa: E402

# ----------------------------------------------------------------------------
# Model and run settings
# ----------------------------------------------------------------------------

MODEL = ROOT / "benches/behavioural/oscillator_divider.sp"
WRAPPER = ROOT / "benches/loop_ctrl.sv"

EDGE = 1.0e-3             # tanh width of the retimer's qb edge, in divided cycles
GUARD = 50e-12            # guard period around each divided edge, for steps near 2.5 ps
GUARD_OPENS = -0.015      # that window, in divided cycles from the edge
GUARD_AFTER_FALL = 0.04   # and after the falling edge
FINE_GUARD = 10e-12       # guard period on the rising edges of div_clk and fb
FINE_OPENS = -0.003
FINE_CLOSES = 0.004
MAX_STEP = 60e-12         # largest time step, between the guarded windows
COUNT_TOLERANCE = 0.01    # VCO cycles a divided count may stray from a whole number
FLAG_LOAD = "100k"        # load on logic outputs that drive no block here

# Nodes of the bench's idle state that belong to the fitted model here
FITTED_NODES = ("xdut.xrt.", "xdut.xvcobuf.", "xdut.clk_")

# Logic ports whose nets carry another name in the analog top
NET_NAMES = {"ref_clk": "ref_logic", "vwin_low": "low", "vwin_high": "high",
             "code": "c", "bbtrim": "t", "dcc_os": "o"}

# Logic outputs that drive a block of this deck
DRIVEN = ("p", "s", "c", "icp", "hold", "t")
CODE_BITS = [f"v(a_c{bit})" for bit in range(7)]

RUN = "fitted oscillator and divider; bias, pfd, cp, lpf, vwin, dtc and bbpd on transistors"

Settled = namedtuple("Settled", "figures cycles")


# ----------------------------------------------------------------------------
# Tuning law
# ----------------------------------------------------------------------------

def tuning_voltages(vdd):
    """vctrl points of the bench's tuning runs: vmid and vmid -+ vdd/14."""
    return [vdd / 2 - vdd / 14, vdd / 2, vdd / 2 + vdd / 14]


def fit_tuning(points, centre):
    """Polynomial f(vctrl) about centre through (vctrl, Hz) points.

    Four or more points give a cubic, three a quadratic, by least squares.
    Returns the coefficients f0..f3, highest unused ones zero. Fails on fewer
    than three points, a repeated or non-finite value, or a frequency that
    does not rise with vctrl.
    """
    pairs = sorted(points)
    if len(pairs) < 3:
        raise ValueError(f"{len(pairs)} tuning points, at least 3 needed")
    vctrl = increasing("tuning vctrl", [v for v, _ in pairs], minimum=3)
    frequency = series("tuning frequency", [f for _, f in pairs], minimum=3)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency does not rise with vctrl")
    if not np.isfinite(centre):
        raise ValueError("centre is not finite")

    degree = min(3, len(pairs) - 1)
    x = vctrl - centre
    coefficients = np.polynomial.polynomial.polyfit(x, frequency, degree)
    slope = np.polynomial.polynomial.polyval(np.linspace(x[0], x[-1], 101),
                                             np.polynomial.polynomial.polyder(coefficients))
    if np.any(slope <= 0):
        raise ValueError("fitted tuning law turns over inside its points")
    return tuple(float(c) for c in np.pad(coefficients, (0, 4 - len(coefficients))))


def tuning_frequency(coefficients, centre, vctrl):
    return np.polynomial.polynomial.polyval(np.asarray(vctrl) - centre, coefficients)


# ----------------------------------------------------------------------------
# Logic wrapper ports
# ----------------------------------------------------------------------------

PORT = re.compile(r"^\s*(input|output)\s+(?:logic|wire|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*$")


def wrapper_ports(text):
    """Bit-level inputs and outputs of the wrapper, in port order, buses MSB first."""
    header = re.search(r"(?s)\bmodule\s+loop_ctrl\s*\((.*?)\);", text)
    if not header:
        raise ValueError("no module loop_ctrl header")
    ports = {"input": [], "output": []}
    for line in header[1].splitlines():
        line = line.split("//")[0]
        if not line.strip():
            continue
        found = PORT.match(line)
        if not found:
            raise ValueError(f"unparsed port line {line.strip()!r}")
        direction, high, low, name = found.groups()
        if high is None:
            ports[direction].append((name, None))
            continue
        if int(low) != 0 or int(high) < int(low):
            raise ValueError(f"port {name}: range [{high}:{low}] not handled")
        ports[direction] += [(name, bit) for bit in range(int(high), -1, -1)]
    if not ports["input"] or not ports["output"]:
        raise ValueError("wrapper has no inputs or no outputs")
    return ports["input"], ports["output"]


def net_name(port, bit):
    base = NET_NAMES.get(port, port)
    return base if bit is None else f"{base}{bit}"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def logic_lines(setup, chosen, bench, wrapper=WRAPPER):
    """d_cosim instance, bridges, drivers and loads, as the loop bench wires them."""
    vdd = setup.vdd
    try:
        inputs, outputs = wrapper_ports(Path(wrapper).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"logic wrapper {wrapper}: {error}") from error
    inputs = [net_name(*port) for port in inputs]
    outputs = [net_name(*port) for port in outputs]
    known = {"ref_logic", "div_clk", "rst_n", "early", "dcc_q", "low", "high"}
    if set(inputs) - known:
        raise BenchError(f"logic inputs with no source in the settling deck: {sorted(set(inputs) - known)}")

    args = " ".join(f'"+{key}={value}"' for key, value in
                    (("nint", bench.N_INT), ("k", bench.K), ("m", bench.M), ("band", chosen["band"]),
                     ("icp", chosen["icp"]), ("g", chosen["g"]), ("bbtrim", 32),
                     ("window", bench.LOCK_CYCLES)))
    digital_in = " ".join("d_" + net for net in inputs)
    digital_out = " ".join("d_" + net for net in outputs)
    loads = []
    for net in outputs:
        if re.fullmatch(rf"(?:{'|'.join(DRIVEN)})\d+", net):
            loads.append(f"r{net} a_{net} {net} {bench.LOGIC_R}")
        else:
            loads.append(f"r{net} a_{net} 0 {FLAG_LOAD}")
    return f"""
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p)
.model logic d_cosim simulation="ivlng" delay=10p sim_args=["loop_ctrl.vvp" {args}]
ain [{" ".join(inputs)}]
+ [{digital_in}] to_logic
actrl [{digital_in}]
+ [{digital_out}] logic
aout [{digital_out}]
+ [{" ".join("a_" + net for net in outputs)}] from_logic
""" + "\n".join(loads) + "\n"


def guards(vdd):
    """Step guards: sines on capacitors, switched on where edges must be resolved.

    Large steps into a DTC or PFD edge stop the run with "timestep too small",
    and a uniform small step costs twice the CPU. Each guard is a sine and a
    cosine on two capacitors, so the step control holds the step near a fixed
    size while the guard is on and lets it grow up to the largest step
    elsewhere. The coarse guard runs from just before each divided edge to
    just after its falling edge, which covers the DTC delay and the PFD reset.
    The fine one covers the rising edges of div_clk and fb, which set the
    phase error, and the rise of en, which starts the divided phase.
    """
    window = "(v(psi) - nint(v(psi)))"

    def opened(start, end, width):
        return f"0.5*(tanh(({window} - {start})/{width}) - tanh(({window} - {end})/{width}))"

    def bump(node):
        level = f"min(max(v({node})/{vdd}, 0), 1)"
        return f"4*{level}*(1 - {level})"

    closes = f"(3/v(xosc.word_a) + {GUARD_AFTER_FALL})"
    lines = ["* step guards",
             f"Bcoarse coarse 0 V = {opened(GUARD_OPENS, closes, 0.01)}",
             f"Bfine fine 0 V = max(max({opened(FINE_OPENS, FINE_CLOSES, 0.001)}, "
             f"{bump('fb')}*{opened(-0.02, 0.1, 0.005)}), {bump('en')})"]
    for name, period in (("coarse", GUARD), ("fine", FINE_GUARD)):
        for wave_name in ("sin", "cos"):
            node = f"{name}_{wave_name}"
            lines += [f"B{node} {node} 0 V = 0.1*v({name})*{wave_name}(2*pi*time/{period})",
                      f"C{node} {node} 0 1p"]
    return "\n".join(lines) + "\n"


def settle_deck(setup, chosen, law, bench, name, stop, reference, forced=None, save=(),
                step=MAX_STEP, wrapper=WRAPPER, method="trap"):
    vdd = setup.vdd
    centre, coefficients, sources, phase0 = law
    f0, f1, f2, f3 = coefficients
    vctrl = chosen["vctrl"]
    # the idle state of the PFD and the DTC as the bench sets it; the
    # buffer and the retimer are inside the fitted model here
    idle = " ".join(f"v({node.removeprefix('xdut.')})={vdd if high else 0}"
                    for node, high in bench.IDLE if not node.startswith(FITTED_NODES))
    if forced is None:
        start = f".ic v(vctrl)={vctrl} v(osc_vctrl)={vctrl} v(xlpf.zero)={vctrl} {idle}"
    else:
        start = f"vforce vctrl 0 {forced}\n.ic v(osc_vctrl)={forced} {idle}"
    vectors = " ".join(save)
    head = setup.head("settling loop, fitted oscillator and divider", top=False)
    if method != "trap":
        if ".option method=trap" not in head:
            raise BenchError("the deck head sets no trapezoidal rule to replace")
        head = head.replace(".option method=trap", f".option method={method}")
    return head + f"""\
.include {MODEL}

* The oscillator, its buffer, the prescaler, both counters and the retimer
* are the fitted model. The output buffer and the duty-cycle blocks are not
* in the loop and are left out, so dcc_q is tied low.

vdd vdd 0 {vdd}

* start: reset and program the logic, then run the analog
vrst rst_n 0 pwl(0 {vdd} 2p {vdd} 3p 0 6p 0 7p {vdd})
ven en_src 0 pwl(0 0 {bench.EN_AT} 0 {bench.EN_AT + 20e-12} {vdd})
ren en_src en 1k
vlogic ref_logic 0 {bench.logic_clock(stop, vdd)}
vdccq dcc_q 0 0

* reference through its source impedance
vref ref_src 0 {reference}
rref ref_src ref 200

* logic
{logic_lines(setup, chosen, bench, wrapper)}
* references and vctrl presets
xbias   en ibcp ibdcc vlo vml vmid vmh vhi vdd 0  bias

* oscillator and divider, with an ammeter on the control device's gate
vosc_vctrl vctrl osc_vctrl 0
xosc    osc_vctrl en p0 p1 p2 p3 s0 s1 div_clk psi theta foot tail vdd 0  oscillator_divider
+ v0={centre} f0={f0} f1={f1} f2={f2} f3={f3} edge={EDGE} start={phase0} threshold={vdd / 2}
vfoot   foot 0 {sources["foot"]}
vtail   tail 0 {sources["tail"]}
ileak   0 vctrl {sources["leak"]}

{guards(vdd)}
* residue cancellation
xdtc    div_clk c0 c1 c2 c3 c4 c5 c6 fb vdd 0  dtc

* phase detection and pump
xpfd    ref fb up upb dn dnb vdd 0  pfd
xcp     up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vml vmid vmh ibcp vctrl vdd 0  cp
xlpf    vctrl 0  lpf
xvwin   vctrl vlo vhi low high vdd 0  vwin
xbbpd   ref fb t0 t1 t2 t3 t4 t5 early vdd 0  bbpd

* wire loads of the analog top on these nets
Cwup    up      0 {{cwire}}
Cwupb   upb     0 {{cwire}}
Cwdn    dn      0 {{cwire}}
Cwdnb   dnb     0 {{cwire}}
Cwib    ibcp    0 {{cwire}}
Cwibd   ibdcc   0 {{cwire}}
Cwvlo   vlo     0 {{cwire}}
Cwvmid  vmid    0 {{cwire}}
Cwvhi   vhi     0 {{cwire}}
Cwvml   vml     0 {{cwire}}
Cwvmh   vmh     0 {{cwire}}

{start}
""" + spice.transient(name, vectors, stop, step)


def settle_run(setup, chosen, law, bench, name, stop, reference, **options):
    deck = settle_deck(setup, chosen, law, bench, name, stop, reference, **options)
    return bench.logic_run(setup, name, deck, stop)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def whole_cycles(t, psi):
    """Times where the divided phase psi crosses each whole number."""
    t = increasing("t", t, minimum=2)
    psi = series("psi", psi, minimum=2)
    if t.size != psi.size:
        raise ValueError(f"t has {t.size} samples, psi {psi.size}")
    if np.any(np.diff(psi) < 0):
        raise ValueError("psi falls")
    marks = np.arange(np.floor(psi[0]) + 1, np.floor(psi[-1]) + 1)
    if marks.size < 2:
        raise ValueError("psi crosses fewer than two whole cycles")
    return np.interp(marks, psi, t)


def divided_counts(t, theta, crossings):
    """VCO cycles in each divided cycle, and the largest distance from a whole count.

    theta is the VCO phase in cycles, crossings the times of the divided edges.
    """
    t = increasing("t", t, minimum=2)
    theta = series("theta", theta, minimum=2)
    if t.size != theta.size:
        raise ValueError(f"t has {t.size} samples, theta {theta.size}")
    crossings = increasing("divided edges", crossings, minimum=2)
    if crossings[0] < t[0] or crossings[-1] > t[-1]:
        raise ValueError("divided edge outside the waveform")
    cycles = np.diff(np.interp(crossings, t, theta))
    whole = np.rint(cycles)
    return whole.astype(int), float(np.max(np.abs(cycles - whole)))


def codes_at(t, bits, times, vdd):
    """Word on the bit lines (bit 0 first) at each time."""
    t = increasing("t", t, minimum=2)
    times = series("times", times)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample time outside the waveform")
    code = np.zeros(times.size, dtype=int)
    for bit, line in enumerate(bits):
        line = series(f"bit {bit}", line, minimum=2)
        if line.size != t.size:
            raise ValueError(f"bit {bit} has {line.size} samples, t {t.size}")
        level = np.interp(times, t, line)
        if np.any(np.abs(level - vdd / 2) < vdd / 4):
            raise ValueError(f"bit {bit} is mid-rail at a sample time")
        code += (level > vdd / 2).astype(int) << bit
    return code


def cycle_table(ref, error, divided, counted, codes):
    """Per reference edge: the divided edge behind its fb edge, that cycle's count and code.

    divided are the divided edge times, counted[k] the count of the cycle that
    ends at divided[k + 1], and codes[k] the DTC code at divided[k]. The first
    divided edge ends no whole cycle, so its count is given as -1.
    """
    ref = increasing("reference edges", ref)
    error = series("phase errors", error)
    divided = increasing("divided edges", divided, minimum=2)
    if error.size != ref.size:
        raise ValueError(f"{ref.size} reference edges, {error.size} errors")
    if len(counted) != divided.size - 1 or len(codes) != divided.size:
        raise ValueError("counts or codes do not match the divided edges")
    index = np.searchsorted(divided, ref + error, side="right") - 1
    if np.any(index < 0):
        raise ValueError("fb edge before the first divided edge")
    count = np.concatenate([[-1], np.asarray(counted)])[index]
    return count, np.asarray(codes)[index]


# ----------------------------------------------------------------------------
# Ring and divider start
# ----------------------------------------------------------------------------

def start_deck(setup, chosen, bench, stop):
    vdd = setup.vdd
    return setup.head("ring and divider start", top=False) + f"""\
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 {bench.EN_AT} 0 {bench.EN_AT + 20e-12} {vdd})
ren en_src en 1k
vctl vctrl 0 {chosen["vctrl"]}
{spice.bits("band", chosen["band"], 6, vdd)}
{spice.bits("p", 6, 4, vdd)}
{spice.bits("s", 2, 2, vdd)}
vtr trim 0 {vdd}
xvco    vctrl vfix band0 band1 band2 band3 band4 band5 en ph0 ph1 ph2 vdd 0  vco
{blocks.vfix_drive(setup)}
xvcobuf ph0 clk_div clk_rt clk_oc vdd 0  vcobuf
xpre    clk_div mc pre_out vdd 0  prescaler
xpcnt   pre_out p0 p1 p2 p3 div vdd 0  pcounter
xscnt   pre_out div s0 s1 mc vdd 0  scounter
xrt     div clk_rt div_clk vdd 0  retime
vz z 0 0
xout    clk_oc z z z z z trim out vdd 0  outbuf
Cwph0   ph0     0 {{cwire}}
Cwph1   ph1     0 {{cwire}}
Cwph2   ph2     0 {{cwire}}
Cwdiv   clk_div 0 {{cwire}}
Cwrt    clk_rt  0 {{cwire}}
Cwoc    clk_oc  0 {{cwire}}
Cwmc    mc      0 {{cwire}}
Cwpre   pre_out 0 {{cwire}}
Cwdv    div     0 {{cwire}}
.control
save v(xvco.foot) v(xvco.tail) v(clk_rt) v(div_clk)
* a 2 ps largest step stopped at ff when en rose ("Timestep too small")
tran 1p {stop} 0 1p uic
set wr_singlescale
set wr_vecnames
wrdata ring_start.txt v(xvco.foot) v(xvco.tail) v(clk_rt) v(div_clk)
.endc
.end
"""


def cycle_means(t, v, marks):
    """Mean of v over each interval between successive marks, at its middle."""
    t = increasing("t", t, minimum=2)
    v = series("v", v, minimum=2)
    marks = increasing("marks", marks, minimum=2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples, v {v.size}")
    if marks[0] < t[0] or marks[-1] > t[-1]:
        raise ValueError("mark outside the waveform")
    grid = np.union1d(t[(t > marks[0]) & (t < marks[-1])], marks)
    level = np.interp(grid, t, v)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)])
    means = np.diff(np.interp(marks, grid, area)) / np.diff(marks)
    return (marks[1:] + marks[:-1]) / 2, means


def ring_start(setup, chosen, bench):
    """Foot and tail of the ring, and the first divided edge, from the ring's own start.

    The ring's control device couples the foot into vctrl: the foot charges
    while en is low and drops when the ring starts, which moves vctrl by a
    few millivolts. The model drives the same device from these waveforms,
    sampled every 20 ps until the ring runs and then averaged over each VCO
    period. The counters start from the state that uic leaves them in, so
    their first edge also sets where the model's phase starts.
    """
    stop = bench.EN_AT + 1.8e-9
    spice.run(setup, "ring_start", start_deck(setup, chosen, bench, stop), stop)
    t, columns = wave.read_wrdata(setup.folder / "ring_start.txt")
    vco = edges.crossings(t, columns["v(clk_rt)"], setup.vdd / 2, "rise")
    vco = vco[vco > bench.EN_AT]
    divided = edges.crossings(t, columns["v(div_clk)"], setup.vdd / 2, "rise")
    divided = divided[divided > bench.EN_AT]
    if len(vco) < 4 or not len(divided):
        raise BenchError("ring_start: the ring or the divider did not start")
    sources = {}
    for name in ("foot", "tail"):
        early = np.arange(0.0, vco[0], 20e-12)
        middles, means = cycle_means(t, columns[f"v(xvco.{name})"], vco)
        times = np.concatenate([early, middles])
        levels = np.concatenate([np.interp(early, t, columns[f"v(xvco.{name})"]), means])
        sources[name] = "pwl(" + " ".join(f"{x:.6e} {y:.6g}" for x, y in zip(times, levels)) + ")"
    return sources, divided[0]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def tuning_law(setup, chosen, frequency):
    """Fit through the bench's own tuning points in the preset band.

    A point at the preset vctrl is not added, because neighbouring runs of
    the oscillator bench scatter by about 300 ppm, and a cubic through four
    such points bends more than the ring does.
    """
    if "tuning" in chosen:
        points = list(zip(*(np.asarray(values, dtype=float) for values in chosen["tuning"])))
    else:
        points = [(v, frequency(v)) for v in tuning_voltages(setup.vdd)]
    try:
        coefficients = fit_tuning(points, chosen["vctrl"])
    except ValueError as error:
        raise BenchError(f"tuning fit: {error}") from error
    return chosen["vctrl"], coefficients, sorted(points)


def start_phase(first_divided, en_at, frequency, reset=20):
    """psi at time zero that puts the model's first divided edge where the ring's was.

    psi starts when en crosses mid-rail, 10 ps into its 20 ps ramp.
    """
    if not first_divided > en_at or not frequency > 0:
        raise ValueError("first divided edge before en, or no frequency")
    cycles = (first_divided - en_at - 10e-12) * frequency / reset
    return float(np.ceil(cycles) - cycles)


def launching(divided, fb):
    """The divided edge that each fb edge follows, within one DTC delay."""
    divided = increasing("divided edges", divided, minimum=1)
    fb = increasing("fb edges", fb)
    index = np.searchsorted(divided, fb) - 1
    if np.any(index < 0) or np.any(fb - divided[np.maximum(index, 0)] > 0.6e-9):
        raise ValueError("an fb edge without a divided edge just before it")
    return index


def reference_period(intervals, counted, n_int, k, m, reset=20):
    """Reference period from the probe's intervals at the reset count.

    Until the ratio reaches the div_clk side the divider counts reset with
    code 0, so those intervals time the ring itself. The first is left out,
    because the ring is still starting.
    """
    intervals = series("probe intervals", intervals, minimum=2)
    counted = np.asarray(counted)
    if counted.shape != intervals.shape:
        raise ValueError(f"{intervals.size} intervals, {counted.size} counts")
    at_reset = counted == reset
    at_reset[0] = False
    if np.count_nonzero(at_reset) < 2 or counted[-1] not in (n_int, n_int + 1):
        raise ValueError(f"counts {counted.tolist()} do not show the reset count and then the ratio")
    ring = reset / np.mean(intervals[at_reset])
    return (n_int + k / m) / ring


def probe(setup, chosen, law, bench, phase_step, step=MAX_STEP, wrapper=WRAPPER):
    """fb edges of the model with vctrl forced at its preset and no reference,
    and the reference period, by the loop bench's own rule."""
    stop = bench.EN_AT + (bench.PROBE_EDGES + 1) * bench.T_REF + 2e-9
    t, columns, cpu = settle_run(setup, chosen, law, bench, "settle_probe", stop, "0",
                                 forced=chosen["vctrl"], save=("v(fb)", "v(psi)", "v(theta)"),
                                 step=step, wrapper=wrapper)
    fb = edges.crossings(t, columns["v(fb)"], setup.vdd / 2, "rise")
    fb = fb[fb > bench.EN_AT][:bench.PROBE_EDGES + 1]
    if len(fb) < bench.PROBE_EDGES + 1:
        raise BenchError(f"settle_probe: only {len(fb)} fb edges")
    try:
        divided = whole_cycles(t, columns["v(psi)"])
        counted, stray = divided_counts(t, columns["v(theta)"] * 1e3, divided)
        if stray > COUNT_TOLERANCE:
            raise ValueError(f"a divided count strays {stray:.4f} VCO cycles from a whole number")
        index = launching(divided, fb)
        counted = np.array([counted[first:last].sum() for first, last in zip(index[:-1], index[1:])])
        period = reference_period(np.diff(fb), counted, bench.N_INT, bench.K, bench.M)
    except ValueError as error:
        raise BenchError(f"settle_probe: {error}") from error
    return fb[:-1] + phase_step, period, counted, cpu


def settle(setup, chosen, bench, frequency=None, phase_step=None, cycles=None, band=None,
           duration=None, step=MAX_STEP, wrapper=WRAPPER):
    """Settling run on the fitted model; returns Settled(figures, cycles).

    The tuning law is fitted to chosen["tuning"], the bench's (vctrl, Hz)
    points in the preset band. Without them frequency(vctrl) is asked for
    those points, and it defaults to the bench's own cached runs. The phase
    step, lock cycles, phase band and duration default to the bench's
    settings, and wrapper is the source of the logic's wrapper that the bench
    compiled.
    """
    vdd = setup.vdd
    phase_step = bench.PHASE_STEP if phase_step is None else phase_step
    cycles = bench.LOCK_CYCLES if cycles is None else cycles
    band = bench.PHASE_BAND if band is None else band
    duration = bench.SETTLE if duration is None else duration
    if frequency is None:
        def frequency(vctrl):
            return bench.vco_frequency(setup, chosen["band"], vctrl)

    # fit, ring start, probe, then the run
    before = setup.cpu
    centre, coefficients, points = tuning_law(setup, chosen, frequency)
    sources, first_divided = ring_start(setup, chosen, bench)
    # the running ring's current onto vctrl, which the fitted model lacks
    leak = bench.blocks.ring_leak(setup, chosen["band"], chosen["vctrl"])["vctrl_leak"]
    sources["leak"] = f"{leak:.6e}"
    try:
        phase0 = start_phase(first_divided, bench.EN_AT, coefficients[0])
    except ValueError as error:
        raise BenchError(f"ring_start: {error}") from error
    law = (centre, coefficients, sources, phase0)
    model_cpu = setup.cpu - before
    first, period, probe_counts, probe_cpu = probe(setup, chosen, law, bench, phase_step, step,
                                                    wrapper)
    stop = first[0] + duration
    reference = bench.pulse_train(first, period, stop, vdd)
    save = ("v(ref)", "v(fb)", "v(vctrl)", "v(psi)", "v(theta)", "v(a_locked)", "i(vosc_vctrl)",
            *CODE_BITS)
    started = setup.cpu
    method = "trap"
    try:
        t, columns, run_cpu = settle_run(setup, chosen, law, bench, "settle", stop, reference,
                                         save=save, step=step, wrapper=wrapper)
    except BenchError as error:
        # The trapezoidal rule meets a rare edge that ngspice cannot resolve
        # (ff, 361 and 402 ns, at 30 and 60 ps largest steps); the run is
        # then repeated once with Gear integration.
        if "Timestep too small" not in str(error):
            raise
        method = "gear"
        t, columns, run_cpu = settle_run(setup, chosen, law, bench, "settle", stop, reference,
                                         save=save, step=step, wrapper=wrapper, method=method)
        run_cpu = setup.cpu - started

    cpu = {"model_cpu_s": model_cpu, "probe_cpu_s": probe_cpu, "settle_cpu_s": run_cpu}
    try:
        settled = settle_figures(vdd, t, columns, first, bench, cycles, band)
        ref = settled.cycles["ref"]
        current, vco_cycles = residue.whole_cycle_mean(t, columns["i(vosc_vctrl)"],
                                                       whole_cycles(t, columns["v(theta)"] * 1e3),
                                                       ref[-cycles - 1], ref[-1])
    except ValueError as error:
        raise BenchError(f"settle: {error}") from error
    settled.figures.update(tuning_points=", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in points),
                           kvco_preset_ghz_per_v=coefficients[1] / 1e9,
                           reference_offset_ppm=(bench.T_REF / period - 1) * 1e6,
                           probe_counts=" ".join(map(str, probe_counts)),
                           largest_step_ps=step * 1e12,
                           integration=method,
                           ring_leak_na=leak * 1e9,
                           vctrl_pin_na=(leak - current) * 1e9,
                           vctrl_pin_vco_cycles=vco_cycles,
                           cpu_s=sum(cpu.values()), **cpu)
    table = settled.cycles
    np.savetxt(setup.folder / "settle_cycles.txt",
               np.column_stack([table["ref"], table["error"], table["count"], table["code"]]),
               fmt=["%.9e", "%.6e", "%d", "%d"], header="ref_s error_s count code")
    return settled


def settle_figures(vdd, t, columns, first, bench, cycles, band):
    """Lock figures and the per-cycle table of a settling run's waveforms."""
    # phase error at every reference edge
    ref = edges.crossings(t, columns["v(ref)"], vdd / 2, "rise")
    fb = edges.crossings(t, columns["v(fb)"], vdd / 2, "rise")
    ref = ref[(ref > first[0] - bench.T_REF / 4) & (ref < t[-1] - bench.T_REF / 2)]
    error = lock.nearest_error(ref, fb)
    if len(error) < cycles + 2:
        raise BenchError("too few reference cycles to judge lock")

    # counts of the model's divider, read from its VCO phase
    divided = whole_cycles(t, columns["v(psi)"])
    counted, stray = divided_counts(t, columns["v(theta)"] * 1e3, divided)
    if stray > COUNT_TOLERANCE:
        raise BenchError(f"settle: a divided count strays {stray:.4f} VCO cycles from a whole number")
    codes = codes_at(t, [columns[name] for name in CODE_BITS], divided, vdd)
    cycle_counts, cycle_codes = cycle_table(ref, error, divided, counted, codes)

    # lock over the last cycles
    phase = lock.phase_tail(error, cycles, band)
    wrong = lock.count_misses(cycle_counts[-cycles:], bench.N_INT, bench.K, bench.M)
    held = phase.held and wrong == 0
    figures = {
        "run": RUN,
        "locked": int(held),
        "lock_phase_error_max_ps": phase.largest * 1e12,
        "lock_phase_error_mean_ps": phase.mean * 1e12,
        "lock_count_misses": wrong,
        "lock_band_ps": band * 1e12,
        "lock_cycles": cycles,
        "start_phase_error_ps": float(error[0] * 1e12),
        "peak_phase_error_ps": float(np.max(np.abs(error)) * 1e12),
        "count_stray_cycles": stray,
        "logic_locked": int(columns["v(a_locked)"][-1] > vdd / 2),
    }
    for mark in (0.1e-6, 0.2e-6, 0.3e-6, 0.4e-6):
        index = np.searchsorted(ref, first[0] + mark)
        if index < len(error):
            figures[f"phase_error_{mark * 1e9:.0f}ns_ps"] = float(error[index] * 1e12)
    table = {"ref": ref, "error": error, "count": cycle_counts, "code": cycle_codes}
    return Settled(figures, table)
