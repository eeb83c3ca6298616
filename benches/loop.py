#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Whole-loop bench on transistors with the logic acting
# ----------------------------------------------------------------------------
"""Runs the whole Doura loop at one corner and prints its lock figures.

Under signoff the corner comes from SIGNOFF_* and the cells from
$SIGNOFF_NETLIST. By hand, --corner builds both from the kit and circuits/.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import counts, edges, lock, wave  # noqa: E402

# ----------------------------------------------------------------------------
# Frequency plan and lock rule
# ----------------------------------------------------------------------------

F_REF = 312.5e6
T_REF = 1 / F_REF
N_INT, K, M = 25, 3, 5
F_OUT = (N_INT + K / M) * F_REF
T_VCO = 1 / F_OUT

PHASE_STEP = 15e-12       # fb leads ref by this much at the start
LOCK_CYCLES = 32          # reference cycles judged at the end
PHASE_BAND = 8e-12        # |fb - ref| allowed over those cycles
PROBE_EDGES = 20          # fb edges that the reference follows at start
EN_AT = 40e-9             # logic programmed with the analog held off
SETTLE = 1.2e-6           # settling run after the first reference edge
LOGIC_R = "1k"            # output resistance of the logic's drivers
STEP = 2.5e-12            # largest time step, 50 a VCO cycle
WHOLE_RUN = ("tt",)       # corners where the whole settling run fits its minutes
CHECK_CYCLES = 10         # cycles of the short transistor check elsewhere

BLOCKS = ["bias", "vco", "vcobuf", "prescaler", "pcounter", "scounter", "retime", "dtc",
          "pfd", "cp", "lpf", "vwin", "bbpd", "outbuf", "dccdet", "dcccmp"]

CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0),
    "ss": ("SS", 0.665, 105, 1.2),
    "ff": ("FF", 0.735, 0, 0.8),
}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner, cells and ngspice
# ----------------------------------------------------------------------------

class Setup:
    def __init__(self, args):
        if os.environ.get("SIGNOFF_HEADER") and not args.corner:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.folder = Path(args.out or f"build/loop/{args.corner}").resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.corner = args.corner or "tt"
            models, self.vdd, temp, spread = CORNERS[self.corner]
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            self.header = (f".include {pdk}/asap7/models/ngspice/7nm_{models}.pm\n"
                           f".option seed=1\n.temp {temp}\n.param vdd={self.vdd}\n"
                           f".param rfac={spread} cfac={spread} cwire=0.15e-15\n")
            self.cells = "".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in BLOCKS
                                 if (ROOT / "circuits" / f"{name}.sp").exists())
            init = self.folder / "init"
            init.mkdir(exist_ok=True)
            (init / ".spiceinit").write_text(
                f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
            os.environ["SPICE_USERINIT_DIR"] = str(init)
        asked = [name for name in (args.behavioural or "").split(",") if name]
        self.behavioural = [name for name in asked if not name.startswith("-") and name != "all"]
        if "all" in asked:
            self.behavioural = [name for name in BLOCKS if name != "lpf"]
        self.behavioural = [name for name in self.behavioural if f"-{name}" not in asked]
        (self.folder / "header.sp").write_text(self.header)
        (self.folder / "cells.sp").write_text(self.stand_ins() + self.cells)

    def stand_ins(self):
        """Behavioural blocks go first, since ngspice keeps a subcircuit's first definition."""
        if not self.behavioural:
            return ""
        text = (ROOT / "benches/behavioural/models.sp").read_text()
        kept = [line for line in text.splitlines() if line.lower().startswith(".model")]
        for name in self.behavioural:
            found = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends {name}\b", text)
            if not found:
                raise BenchError(f"no behavioural model of {name}")
            kept.append(found[0])
        build = ROOT / "build/behavioural"
        subprocess.run(["bash", str(ROOT / "benches/behavioural/build.sh"), str(build)], check=True,
                       stdout=subprocess.DEVNULL)
        for library in build.glob("*.so"):
            target = self.folder / library.name
            if not target.exists():
                target.symlink_to(library)
        return "\n".join(kept) + "\n"


def ngspice(setup, name, deck, end_time):
    """Run one deck in the bench folder; fail unless it reached end_time."""
    path = setup.folder / f"{name}.sp"
    path.write_text(deck)
    log = setup.folder / f"{name}.log"
    before = os.times()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    text = log.read_text(errors="replace")
    bad = re.search(r"(?m)^.*(Error|ERROR|aborted|Timestep too small|Fatal).*$", text)
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[0].strip() if bad else done.returncode}); see {log}")
    if "d_cosim" in deck and "loop_ctrl: preset entry" not in text:
        raise BenchError(f"{name}: the logic never made its preset entry; see {log}")
    data = setup.folder / f"{name}.txt"
    t, columns = wave.read_wrdata(data)
    if t[-1] < end_time * 0.999:
        raise BenchError(f"{name}: stopped at {t[-1]:.4g} s before {end_time:.4g} s; see {log}")
    return t, columns, cpu


def deck_head(setup, title):
    return (f"* {title}, {setup.corner}\n"
            f".include header.sp\n.include cells.sp\n.include {ROOT}/circuits/doura.sp\n"
            f".option method=trap\n")


def bits(name, value, width, vdd):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0}"
                     for bit in range(width))


def frequency(t, v, vdd, skip):
    rising = edges.crossings(t, v, vdd / 2, "rise")
    rising = rising[rising > skip]
    if len(rising) < 4:
        raise BenchError("the oscillator did not run")
    return edges.frequency(rising)


# ----------------------------------------------------------------------------
# Presets: band and vctrl for 8.0 GHz, DTC gain
# ----------------------------------------------------------------------------

def vco_deck(setup, band, vctrl):
    vdd = setup.vdd
    return deck_head(setup, "oscillator preset") + f"""
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20p 0 40p {vdd})
vctl vctrl 0 {vctrl}
{bits("band", band, 6, vdd)}
vmc mc 0 0
vp p 0 0
vtr trim 0 {vdd}
xvco vctrl band0 band1 band2 band3 band4 band5 en ph0 ph1 ph2 vdd 0 vco
xbuf ph0 clk_div clk_rt clk_oc vdd 0 vcobuf
xpre clk_div mc pre_out vdd 0 prescaler
xrt p clk_rt q vdd 0 retime
xout clk_oc p p p p p trim out vdd 0 outbuf
.control
save v(clk_rt)
tran 1p 5n uic
set wr_singlescale
set wr_vecnames
wrdata vco.txt v(clk_rt)
.endc
.end
"""


def vco_frequency(setup, band, vctrl, known={}):
    if (band, vctrl) not in known:
        # the band bank's switch nodes start at 0 V under uic and settle in about 1.5 ns
        t, columns, _ = ngspice(setup, "vco", vco_deck(setup, band, vctrl), 5e-9)
        known[band, vctrl] = frequency(t, columns["v(clk_rt)"], setup.vdd, 2.5e-9)
    return known[band, vctrl]


def preset_band(setup):
    """Binary search of the band at vctrl = vdd/2, as the band search does."""
    vmid = setup.vdd / 2
    low, high = vco_frequency(setup, 0, vmid), vco_frequency(setup, 63, vmid)
    rising = high > low
    lo, hi = 0, 63
    while hi - lo > 1:
        mid = (lo + hi) // 2
        above = vco_frequency(setup, mid, vmid) > F_OUT
        if above == rising:
            hi = mid
        else:
            lo = mid
    best = min((lo, hi), key=lambda band: abs(vco_frequency(setup, band, vmid) - F_OUT))
    return best


def preset_vctrl(setup, band):
    """vctrl for 8.0 GHz in the preset band, by the secant through two points."""
    v1, v2 = setup.vdd / 2 - 0.05, setup.vdd / 2 + 0.05
    f1, f2 = vco_frequency(setup, band, v1), vco_frequency(setup, band, v2)
    slope = (f2 - f1) / (v2 - v1)
    if slope <= 0:
        raise BenchError(f"band {band}: frequency does not rise with vctrl")
    vctrl = v1 + (F_OUT - f1) / slope
    if not 0.15 <= vctrl <= setup.vdd - 0.15:
        raise BenchError(f"band {band}: 8.0 GHz needs vctrl = {vctrl:.3f} V, outside the window")
    return vctrl, slope


def dtc_deck(setup, code):
    vdd = setup.vdd
    return deck_head(setup, "DTC gain") + f"""
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 100p 15p 15p 400p 1n)
rsrc src din 500
{bits("c", code, 7, vdd)}
vz z 0 0
xdtc din c0 c1 c2 c3 c4 c5 c6 fb vdd 0 dtc
xpfd z fb up upb dn dnb vdd 0 pfd
xbb z fb z z z z z z early vdd 0 bbpd
.control
save v(din) v(fb)
tran 0.2p 1.6n
set wr_singlescale
set wr_vecnames
wrdata dtc.txt v(din) v(fb)
.endc
.end
"""


def dtc_delay(setup, code):
    t, columns, _ = ngspice(setup, "dtc", dtc_deck(setup, code), 1.6e-9)
    start = edges.crossings(t, columns["v(din)"], setup.vdd / 2, "rise")
    out = edges.crossings(t, columns["v(fb)"], setup.vdd / 2, "rise")
    if len(start) < 2 or len(out) < 2:
        raise BenchError(f"DTC code {code}: no rising edge at fb")
    return out[1] - start[1]


# ----------------------------------------------------------------------------
# Whole loop
# ----------------------------------------------------------------------------

CONTROL = ["band5", "band4", "band3", "band2", "band1", "band0", "p3", "p2", "p1", "p0", "s1", "s0",
           "c6", "c5", "c4", "c3", "c2", "c1", "c0", "icp2", "icp1", "icp0", "t5", "t4", "t3", "t2", "t1", "t0",
           "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "o4", "o3", "o2", "o1", "o0", "hold1", "hold0",
           "dcc_az", "dcc_clk", "locked", "lol", "cal_fail", "search_fail"]
TOP_PORTS = ("ref en band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 s0 s1 c0 c1 c2 c3 c4 c5 c6 "
             "icp0 icp1 icp2 hold0 hold1 t0 t1 t2 t3 t4 t5 trim0 trim1 trim2 trim3 trim4 trim5 "
             "dcc_az dcc_clk o0 o1 o2 o3 o4 div_clk fb early low high dcc_q vctrl clk_out vdd 0")


def loop_deck(setup, presets, stop, reference, forced=None, save=(), step=STEP):
    vdd = setup.vdd
    band, icp, gain, vctrl = presets["band"], presets["icp"], presets["g"], presets["vctrl"]
    args = " ".join(f'"+{key}={value}"' for key, value in
                    (("nint", N_INT), ("k", K), ("m", M), ("band", band), ("icp", icp), ("g", gain),
                     ("bbtrim", 32), ("window", LOCK_CYCLES)))
    drivers = "\n".join(f"r{name} a_{name} {name} {LOGIC_R}" for name in CONTROL if name not in
                        ("locked", "lol", "cal_fail", "search_fail"))
    flags = "\n".join(f"r{name} a_{name} 0 100k" for name in ("locked", "lol", "cal_fail", "search_fail"))
    if forced is None:
        start = f".ic v(vctrl)={vctrl} v(xdut.xlpf.zero)={vctrl}"
    else:
        start = f"vforce vctrl 0 {forced}"
    vectors = " ".join(save)
    return deck_head(setup, "whole loop") + f"""
vdd vdd 0 {vdd}

* start: reset, program the logic, then run the analog
vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 4n 0 4.02n {vdd})
ven en_src 0 pwl(0 0 {EN_AT} 0 {EN_AT + 20e-12} {vdd})
ren en_src en 1k
vlogic ref_logic 0 pulse(0 {vdd} 1n 20p 20p {T_REF / 2 - 20e-12} {T_REF})

* reference through its source impedance
vref ref_src 0 {reference}
rref ref_src ref 200

* logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p)
.model logic d_cosim simulation="ivlng" delay=10p sim_args=["loop_ctrl.vvp" {args}]
ain [ref_logic div_clk rst_n early dcc_q low high]
+ [d_ref d_div d_rst d_early d_dccq d_low d_high] to_logic
actrl [d_ref d_div d_rst d_early d_dccq d_low d_high]
+ [{" ".join("d_" + name for name in CONTROL)}] logic
aout [{" ".join("d_" + name for name in CONTROL)}]
+ [{" ".join("a_" + name for name in CONTROL)}] from_logic
{drivers}
{flags}

xdut {TOP_PORTS} doura

{start}
.control
save {vectors}
tran 1p {stop} 0 {step} uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt {vectors}
.endc
.end
"""


def compile_logic(setup):
    target = setup.folder / "loop_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "benches/loop_ctrl.sv"),
                    *map(str, sorted((ROOT / "rtl").glob("*.sv")))], check=True)


def pulse_train(first_edges, stop, vdd, rise=20e-12):
    """PWL reference: rising edges at first_edges, then every T_REF, high for half a period."""
    points = [(0.0, 0.0)]
    rises = list(first_edges)
    while rises[-1] + T_REF < stop:
        rises.append(rises[-1] + T_REF)
    for index, rise_at in enumerate(rises):
        fall_at = rise_at + min(T_REF / 2, (rises[index + 1] - rise_at) / 2 if index + 1 < len(rises) else T_REF / 2)
        points += [(rise_at - rise / 2, 0.0), (rise_at + rise / 2, vdd), (fall_at - rise / 2, vdd),
                   (fall_at + rise / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def settle_figures(setup, t, columns, first_ref):
    vdd = setup.vdd
    ref = edges.crossings(t, columns["v(ref)"], vdd / 2, "rise")
    fb = edges.crossings(t, columns["v(fb)"], vdd / 2, "rise")
    div = edges.crossings(t, columns["v(div_clk)"], vdd / 2, "rise")
    vco = edges.crossings(t, columns["v(xdut.clk_rt)"], vdd / 2, "rise")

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
    held = phase.held and wrong == 0
    power = lock.cycle_power(t, columns["i(vdd)"], vdd, ref, LOCK_CYCLES)

    figures = {
        "locked_transistors": int(held),
        "locked": int(held),
        "power_mw": power * 1e3,
        "lock_phase_error_max_ps": phase.largest * 1e12,
        "lock_phase_error_mean_ps": phase.mean * 1e12,
        "lock_count_misses": wrong,
        "lock_band_ps": PHASE_BAND * 1e12,
        "lock_cycles": LOCK_CYCLES,
        "start_phase_error_ps": float(error[0] * 1e12),
        "peak_phase_error_ps": float(np.max(np.abs(error)) * 1e12),
    }
    for mark in (0.4e-6, 0.8e-6, 1.2e-6):
        index = np.searchsorted(ref, first_ref + mark)
        if index < len(error):
            figures[f"phase_error_{mark * 1e6:.1f}us_ps".replace(".", "u", 1)] = float(error[index] * 1e12)
    if "v(a_locked)" in columns:
        figures["logic_locked"] = int(columns["v(a_locked)"][-1] > vdd / 2)
    return figures, error


def short_check(setup, presets, first):
    """Ten reference cycles on transistors from the probe's lock: count and correction sign."""
    print(f"whole settling run not made at {setup.corner}: about an hour of CPU, more than the "
          "30 minutes a corner that the whole run may take", file=sys.stderr)
    stop = first[-1] + CHECK_CYCLES * T_REF
    reference = pulse_train(first, stop, setup.vdd)
    save = ("v(ref)", "v(fb)", "v(div_clk)", "v(xdut.clk_rt)", "v(vctrl)")
    t, columns, _ = ngspice(setup, "check", loop_deck(setup, presets, stop, reference, save=save)
                            .replace("wrdata loop.txt", "wrdata check.txt"), stop)
    vdd = setup.vdd
    div = edges.crossings(t, columns["v(div_clk)"], vdd / 2, "rise")
    vco = edges.crossings(t, columns["v(xdut.clk_rt)"], vdd / 2, "rise")
    counted = counts.count_between(vco, div[div > first[0]])[-CHECK_CYCLES:]
    wrong = lock.count_misses(counted, N_INT, K, M)

    # fb leads, so the pump must lower vctrl
    change = columns["v(vctrl)"][-1] - presets["vctrl"]
    print(f"check_cycles = {len(counted)}")
    print(f"check_count_misses = {wrong}")
    print(f"check_vctrl_change_mv = {change * 1e3:.3f}")
    print(f"check_correction_right = {int(change < 0)}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="hand run at tt, ss or ff, outside signoff")
    parser.add_argument("--out", help="run folder of a hand run")
    parser.add_argument("--behavioural", help="blocks to run as behavioural models: a comma list, all, and -name to keep one on transistors")
    parser.add_argument("--slice", type=float, help="only time a slice of this many ns of the settling run")
    parser.add_argument("--settle", type=float, default=SETTLE * 1e6, help="settling run in us")
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="largest time step in ps")
    args = parser.parse_args()
    setup = Setup(args)
    compile_logic(setup)

    # presets
    band = preset_band(setup)
    vctrl, kvco = preset_vctrl(setup, band)
    lsb = (dtc_delay(setup, 127) - dtc_delay(setup, 0)) / 127
    gain = T_VCO / lsb
    presets = {"band": band, "icp": 3, "g": int(round(gain * 256)), "vctrl": vctrl}
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"preset_dtc_gain_codes = {gain:.2f}")
    sys.stdout.flush()

    # probe: vctrl forced, reference absent, fb edges recorded
    probe_stop = EN_AT + (PROBE_EDGES + 3) * T_REF
    quiet = "0"
    t, columns, _ = ngspice(setup, "probe", loop_deck(setup, presets, probe_stop, quiet, forced=vctrl,
                                                      save=("v(fb)", "v(div_clk)", "v(xdut.clk_rt)"))
                            .replace("wrdata loop.txt", "wrdata probe.txt"), probe_stop)
    fb = edges.crossings(t, columns["v(fb)"], setup.vdd / 2, "rise")
    if len(fb) < PROBE_EDGES:
        raise BenchError(f"probe: only {len(fb)} fb edges")
    intervals = np.diff(fb[:PROBE_EDGES])
    print(f"probe_last_interval_error_ps = {(intervals[-1] - T_REF) * 1e12:.2f}")
    first = fb[:PROBE_EDGES] + PHASE_STEP

    if setup.corner not in WHOLE_RUN and not args.slice:
        return short_check(setup, presets, first)

    # settling run
    stop = first[-1] + (args.slice * 1e-9 if args.slice else args.settle * 1e-6)
    reference = pulse_train(first, stop, setup.vdd)
    save = ("v(ref)", "v(fb)", "v(div_clk)", "v(xdut.clk_rt)", "v(vctrl)", "i(vdd)", "v(a_locked)")
    t, columns, cpu = ngspice(setup, "loop", loop_deck(setup, presets, stop, reference, save=save,
                                                       step=args.step * 1e-12), stop)
    print(f"cpu_s_per_ns = {cpu / (stop * 1e9):.3f}")
    if args.slice:
        return 0
    figures, error = settle_figures(setup, t, columns, first[0])
    np.savetxt(setup.folder / "phase_error.txt", error * 1e12, fmt="%.4f")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.CalledProcessError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
