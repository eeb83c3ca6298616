#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty_mc.py   Duty bench over fixed mismatch seeds
# ----------------------------------------------------------------------------
"""Under signoff the corner and cells come from SIGNOFF_*. By hand:

    build/venv/bin/python benches/duty_mc.py --corner tt --out build/duty2/mc

Every seed gets a comparator offset run and a short run of the duty before
correction, both at fixed codes. The closed sequence then runs on the seed of
the largest |offset| and on the seed of the largest |duty error| before
correction. Where one seed holds both, the seed of the second largest |duty
error| runs as well. Ties go to the lower seed.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import argparse  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402

import duty_post  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# Mismatch is a delvtrand of 0.015 V / sqrt(nfin) on every device of these
# cells (mismatch.SIGMA_SINGLE_FIN). The ring keeps its nominal devices.
CELLS  = ("vcobuf", "outbuf", "dccdet", "dcccmp")
SEEDS  = tuple(range(1, 21))
DECK   = ROOT / "benches" / "duty.sp"
T_STOP = 1190e-9                     # end of the duty deck's run

# Duty before correction: the ring-shaped clock at trim 32 for 10 ns
BEFORE_STOP   = 10e-9
BEFORE_WINDOW = (3e-9, 10e-9)

# Comparator offset at dcc_os = 16: inp ramps 1 mV a decision through 10k
RAMP_MV = 40.0
RAMP_NS = 80.0


class McError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def duty_deck(setup, cells, wave, ring_only=False):
    """The duty deck on this seed's cells, writing its wave to wave. With
    ring_only it stops after measuring the ring's phase."""
    body = DECK.read_text().split("\n", 1)[1]
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), body)
    defaults = re.compile(r"(?m)^\.param vdd=.*\n")
    switch = re.compile(r"(?m)^let ring_only = 0$")
    if len(defaults.findall(body)) != 1 or body.count(duty_post.WAVE) != 1 \
            or len(switch.findall(body)) != 1:
        raise McError(f"{DECK} no longer holds one defaults line, one wave file and one ring_only switch")
    body = defaults.sub("", body).replace(duty_post.WAVE, wave)
    if ring_only:
        body = switch.sub("let ring_only = 1", body)
    return f"* duty deck, {setup.corner}, {cells}\n.include header.sp\n.include {cells}\n{body}"


def pulse(shape, vdd):
    """8.0 GHz pulse text of the ring's (duty, rise, fall), edges 20-80 % in seconds."""
    duty, rise, fall = shape
    if not (0.2 < duty < 0.8 and 0 < rise < 60e-12 and 0 < fall < 60e-12):
        raise McError(f"ring phase {shape} is not an 8 GHz clock")
    period = 125e-12
    edge_r, edge_f = rise / 0.6, fall / 0.6
    width = duty * period - (edge_r + edge_f) / 2
    if width < 5e-12:
        raise McError(f"ring phase {shape} leaves no pulse width")
    return f"pulse(0 {vdd} 0.2n {edge_r:.4e} {edge_f:.4e} {width:.4e} {period:.4e})"


def before_deck(setup, cells, shape, wave):
    """Output duty at trim 32 from the ring-shaped clock, loads as in the duty deck."""
    trims = "\n".join(f"Vt{bit}   t{bit}_src 0 {'{vdd}' if bit == 5 else 0}\n"
                      f"Rt{bit}   t{bit}_src trim{bit} {{1k*rfac}}\n"
                      f"Cwt{bit}  trim{bit} vss {{cwire}}" for bit in range(6))
    return f"""* duty before correction, {setup.corner}, {cells}
.include header.sp
.include {cells}
.option method=trap xtrtol=7

Vdd   vdd   0 {{vdd}}
Vss   vss   0 0
Vaz   az    0 0
Vck   clk_src 0 {pulse(shape, setup.vdd)}
Rsrc  clk_src clk_in {{200*rfac}}
xbuf  clk_in clk_div clk_rt clk_oc vdd vss vcobuf
{trims}
xout  clk_oc trim0 trim1 trim2 trim3 trim4 trim5 clk_out vdd vss outbuf
Cload clk_out vss {{100f*cfac}}
xdet  clk_out az avg ref vdd vss dccdet
Cdiv  clk_div vss 2f
Crt   clk_rt  vss 2f
Cwin  clk_in  vss {{cwire}}
Cwoc  clk_oc  vss {{cwire}}
Cwavg avg     vss {{cwire}}
Cwref ref     vss {{cwire}}

.control
save clk_out
tran 0.5p {BEFORE_STOP * 1e9:g}n 0 4p
set wr_singlescale
set wr_vecnames
wrdata {wave} v(clk_out)
.endc
.end
"""


def offset_deck(setup, cells):
    return f"""* comparator offset, {setup.corner}, {cells}
.include header.sp
.include {cells}
.option method=gear

Vdd   vdd   0 {{vdd}}
Vss   vss   0 0
Vck   ck0   0 pulse(0 {{vdd}} 0.5n 20p 20p 0.46n 1n)
Rck   ck0   clk {{1k*rfac}}
Vp    p0    0 pwl(0 {{vdd/2-{RAMP_MV}m}} {RAMP_NS}n {{vdd/2+{RAMP_MV}m}})
Rp    p0    inp {{10k*rfac}}
Vn    n0    0 {{vdd/2}}
Rn    n0    inn {{10k*rfac}}
Vo0   o0    0 0
Vo1   o1    0 0
Vo2   o2    0 0
Vo3   o3    0 0
Vo4   o4    0 {{vdd}}
xcmp  clk inp inn o0 o1 o2 o3 o4 q vdd vss dcccmp
Cq    q     vss 1f
Cck   clk   vss 2f
Cwp   inp   vss {{cwire}}
Cwn   inn   vss {{cwire}}

.control
tran 2p {RAMP_NS + 1}n
let half = @vdd[dc]/2
let tq = -1
meas tran tq when v(q)=$&half rise=1 td=1n
if tq < 1n
  echo Error: the comparator never flipped on the ramp
  quit 1
end
let tdec = floor((tq - 0.51n)/1n)*1n + 0.51n
let offset_mv = -{RAMP_MV} + 2*{RAMP_MV}*tdec/{RAMP_NS}n - 0.5
print offset_mv
.endc
.end
"""


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def largest(values, skip=()):
    """Seed of the largest |value|, the lower seed on a tie; fails on none or not a number."""
    for seed, value in values.items():
        if not isinstance(value, (int, float)) or value != value:
            raise McError(f"seed {seed}: {value!r} is not a number")
    left = [seed for seed in values if seed not in skip]
    if not left:
        raise McError("no seed left to choose")
    return min(left, key=lambda seed: (-abs(values[seed]), seed))


def chosen(offsets, errors):
    """Seeds for the closed runs, by the rule in this file's docstring."""
    if set(offsets) != set(errors):
        raise McError("offset and duty runs cover different seeds")
    by_offset = largest(offsets)
    by_error = largest(errors)
    if by_offset != by_error:
        return [by_offset, by_error]
    return [by_offset, largest(errors, skip={by_offset})]


def worst(errors):
    """(seed, error) of the largest error; fails on none or on a value that is not a number."""
    if not errors:
        raise McError("no seed gave a figure")
    for seed, value in errors.items():
        if not isinstance(value, (int, float)) or value != value:
            raise McError(f"seed {seed}: error {value!r} is not a number")
    seed = max(errors, key=lambda key: errors[key])
    return seed, errors[seed]


def ring_shape(setup):
    """(duty, rise, fall) of the ring's phase, from the duty deck's own pre-run."""
    text = spice.run(setup, "ring", duty_deck(setup, "cells.sp", "ring_wave.txt", ring_only=True))
    return (spice.printed(text, "ring_duty_pct") / 100, spice.printed(text, "ring_rise_ps") * 1e-12,
            spice.printed(text, "ring_fall_ps") * 1e-12)


def seed_cells(setup, seed):
    cells = f"cells_seed{seed}.sp"
    (setup.folder / cells).write_text(mismatch.apply(setup.cells, seed, only=CELLS))
    return cells


def fixed_code_seed(setup, seed, shape):
    """(comparator offset in mV, duty error before correction in %) of a seed."""
    cells = seed_cells(setup, seed)
    text = spice.run(setup, f"offset_seed{seed}", offset_deck(setup, cells))
    offset_mv = spice.printed(text, "offset_mv")

    wave = f"before_seed{seed}.txt"
    spice.run(setup, f"before_seed{seed}", before_deck(setup, cells, shape, wave), BEFORE_STOP,
              data=wave)
    try:
        t, columns = duty_post.read_wrdata(setup.folder / wave)
    except ValueError as error:
        raise McError(f"seed {seed}: {error}") from error
    if "v(clk_out)" not in columns:
        raise McError(f"seed {seed}: {wave} lacks v(clk_out)")
    duty, _ = duty_post.window_duty(t, columns["v(clk_out)"], setup.vdd, *BEFORE_WINDOW)
    return offset_mv, duty * 100 - 50


def closed_seed(setup, seed):
    cells = f"cells_seed{seed}.sp"
    wave = f"duty_seed{seed}.txt"
    spice.run(setup, f"duty_seed{seed}", duty_deck(setup, cells, wave), T_STOP, data=wave)
    return duty_post.read(setup.folder / wave, setup.vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--out")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    args = parser.parse_args()

    try:
        setup = spice.Setup(args.corner, args.out)
        shape = ring_shape(setup)
        print(f"ring_duty_pct = {shape[0] * 100:.3f}", flush=True)

        # Fixed codes, every seed
        offsets, befores = {}, {}
        for seed in args.seeds:
            offsets[seed], befores[seed] = fixed_code_seed(setup, seed, shape)
            print(f"seed{seed}_offset_mv = {offsets[seed]:.2f}")
            print(f"seed{seed}_before_error_pct = {befores[seed]:.4f}", flush=True)

        # Closed runs
        errors = {}
        for seed in chosen(offsets, befores):
            found = closed_seed(setup, seed)
            errors[seed] = found["error_pct"]
            print(f"closed{seed}_offset_mv = {offsets[seed]:.2f}")
            print(f"closed{seed}_os = {found['os']}")
            print(f"closed{seed}_trim = {found['trim']}")
            print(f"closed{seed}_error_before_pct = {found['error_before_pct']:.4f}")
            print(f"closed{seed}_error_pct = {found['error_pct']:.4f}", flush=True)
        seed, value = worst(errors)
    except (spice.BenchError, duty_post.DutyError, mismatch.MismatchError, McError, OSError,
            subprocess.CalledProcessError) as error:
        raise SystemExit(f"duty_mc: {error}")

    # Summary
    print(f"worst_seed = {seed}")
    print(f"error_max_pct = {value:.4f}")
    print(f"cpu_min = {setup.cpu / 60:.2f}")


if __name__ == "__main__":
    main()
