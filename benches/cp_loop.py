#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cp_loop.py   Stability of the pump's matching loop
# ----------------------------------------------------------------------------
"""Loop gain of the pump's matching loop at vctrl from 3/14 to 11/14 of vdd,
as the top instances the pump. By hand:

    build/venv/bin/python benches/cp_loop.py --corner ff --vdd 0.735 --temp 0
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
import spice  # noqa: E402
from measure import loopgain, wave  # noqa: E402
from spice import BenchError  # noqa: E402

# vctrl in fourteenths of vdd, the window's ends at 3 and 11
FRACTIONS = range(3, 12)
MIDDLE    = 7
CODE      = 3
SWEEP     = "ac dec 40 1e4 1e10"

# The loop is opened at the gate of Npinj. A source in series with the gate
# closes it at DC and injects at AC, and T = -v(actl)/v(gate). The gate's
# few fF load actl far less than the compensation does, so T is barely moved.
INJECTOR = "Npinj"
OPENED   = "gate_open"

# Source stepping alone finds the idle PFD's held state in about a second,
# but can miss a point. The deck then runs again with gmin stepping, at one
# to two CPU minutes.
QUICK   = "gmin=1e-10 gminsteps=0 noopiter"
STEPPED = "gmin=1e-10"


def opened_pump(cells):
    """The pump's subcircuit as cp_opened, with the loop opened at the injector's gate."""
    found = re.findall(r"(?ms)^\.subckt\s+cp\s.*?^\.ends\b[^\n]*", cells)
    if len(found) != 1:
        raise BenchError(f"{len(found)} subcircuits cp among the cells, one expected")
    text = found[0]
    pattern = rf"(?m)^({INJECTOR}\s+\S+\s+)actl(\s)"
    text, count = re.subn(pattern, rf"\g<1>{OPENED}\g<2>", text)
    if count != 1:
        raise BenchError(f"cp: {count} devices {INJECTOR} with their gate on actl, one expected")
    text = re.sub(r"^\.subckt\s+cp\s", ".subckt cp_opened ", text)
    text = re.sub(r"(?m)^\.ends\b[^\n]*", f"vopen {OPENED} actl dc 0 ac 1\n.ends cp_opened", text)
    return text


def loop_deck(setup, vdd, options=QUICK):
    sweeps = []
    for fraction in FRACTIONS:
        sweeps += [f"alter vctl dc = {vdd * fraction / 14:.6f}",
                   SWEEP,
                   f"let gain = -v(xcp.actl)/v(xcp.{OPENED})",
                   f"wrdata loop_{fraction}.txt real(gain) imag(gain)",
                   "destroy all"]
    pump = blocks.instance(setup, "xcp", "cp", ibias="ibcp", out="vctrl").rsplit(" ", 1)[0]
    return setup.head("pump matching loop", top=False) + f"""
.option {options}
{opened_pump(setup.cells)}
vdd vdd 0 {vdd}
vctl vctrl 0 dc {vdd / 2:.6f}

* bias, idle PFD, pump at code {CODE} and released, filter on out
{blocks.driven("en", vdd)}
{blocks.instance(setup, "xbias", "bias")}
vref ref_src 0 0
rref ref_src ref {blocks.REF_R}
vfb fb_src 0 0
rfb fb_src fb {blocks.REF_R}
{blocks.instance(setup, "xpfd", "pfd")}
{pump} cp_opened
{blocks.word("icp", CODE, blocks.PUMP_BITS, vdd)}
{blocks.word("hold", 0, 2, vdd)}
{blocks.instance(setup, "xlpf", "lpf", out="vctrl")}
{blocks.wires("ref", "fb", "up", "upb", "dn", "dnb", "ibcp", "ibdcc", "vlo", "vml", "vmid", "vmh", "vhi")}
""" + blocks.control(*sweeps)


def measure(setup, vdd):
    """Margins at every fraction of the window, by fraction."""
    try:
        spice.run(setup, "loop", loop_deck(setup, vdd))
    except BenchError as error:
        print(f"operating point missed, rerun with gmin stepping: {error}")
        spice.run(setup, "loop_stepped", loop_deck(setup, vdd, STEPPED))
    found = {}
    for fraction in FRACTIONS:
        f, columns = wave.read_wrdata(setup.folder / f"loop_{fraction}.txt")
        try:
            found[fraction] = loopgain.margins(f, columns["real(gain)"] + 1j * columns["imag(gain)"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"loop_{fraction}.txt: {error}") from None
    if found[MIDDLE].phase_deg is None:
        raise BenchError(f"the loop gain stays below one at vmid ({found[MIDDLE].low_gain_db:.1f} dB)")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="hand run at tt, ss or ff, outside signoff")
    parser.add_argument("--vdd", type=float, help="supply of a hand run, the corner's by default")
    parser.add_argument("--temp", type=float, help="temperature of a hand run, the corner's by default")
    parser.add_argument("--out", help="run folder, build/cp_loop/CORNER by default")
    args = parser.parse_args()

    setup = spice.Setup(args.corner, out=args.out or f"build/cp_loop/{args.corner or 'tt'}", temp=args.temp)
    vdd = args.vdd or setup.vdd
    found = measure(setup, vdd)

    print(f"{'vctrl/vdd':>9}  {'margin deg':>10}  {'crossover MHz':>13}  {'gain margin dB':>14}  {'low f gain dB':>13}")
    for fraction, point in found.items():
        margin = "none" if point.phase_deg is None else f"{point.phase_deg:.1f}"
        crossover = "none" if point.crossover_hz is None else f"{point.crossover_hz / 1e6:.1f}"
        print(f"{fraction:>6}/14  {margin:>10}  {crossover:>13}  {point.gain_db:>14.1f}  {point.low_gain_db:>13.1f}")
    fraction, worst = loopgain.least(found.items())
    print(f"margin_deg = {worst.phase_deg:.2f}")
    print(f"margin_vctrl_v = {vdd * fraction / 14:.4f}")
    print(f"crossover_mhz = {worst.crossover_hz / 1e6:.2f}")
    gain_margin = min(point.gain_db for point in found.values())
    if gain_margin != float("inf"):
        print(f"gain_margin_db = {gain_margin:.2f}")
    print(f"ngspice CPU {setup.cpu:.1f} s at {setup.corner}, {vdd} V, {setup.temp} C")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"cp_loop failed: {error}", file=sys.stderr)
        sys.exit(1)
