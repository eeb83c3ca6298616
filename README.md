# Doura

Doura is a fractional-N clock generator with a duty-cycle corrector, delivered as
pre-layout IP on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and a junction
temperature of 0 to 105 °C. It makes the 6.25 to 8.0 GHz forwarded clock of a
die-to-die link from a 312.5 MHz reference, at ratios from 20.0 to 25.6. A three-stage
ring oscillator is locked by a charge-pump loop. A 7-bit digital-to-time converter (DTC)
delays each divided edge by the first-order accumulator's residue, so the phase detector
sees no fractional ramp, and the logic calibrates the DTC gain by sign-sign LMS on a
bang-bang sampler. The logic also runs the start-up: band search, the K_vco count that
sets the pump code, settling, centring of the sampler and lock detection. The output
buffer carries a duty-cycle corrector, run by the logic's DCC sequence.

```
ref ──┬───────────────────────► PFD ──► CP ──► LPF ──vctrl──► VCO ──► vcobuf ──┬──► outbuf ──► clk_out
      │                          ▲              hold   vwin ◄──┤ ▲ band          │       ▲ trim   │
      └──► BBPD (ref trim) ◄─────┤ fb                            │               │    dcccmp ◄ dccdet
            │ early             DTC ◄── retime ◄── pcounter ◄── scounter ◄── prescaler ÷3/4
            ▼                    ▲ code    ▲ vco     ▲ P           ▲ S, mc
         logic (doura_ctrl): sequencer, band search, K_vco, LMS, centring, lock, registers
```

The main command is `make lock`. It runs the logic in Icarus against the loop model with
the tt parameters in `model/corners/tt.json`, from reset to lock at ratio 25.6, prints
the lock figures and draws `doc/lock_cold_tt.png`.

![Cold start of the logic and the model at tt](doc/lock_cold_tt.png)

## Results

The table gives every row of the specification with its worst figure over the corners
tt, ss and ff (and 0 and 105 °C where the row asks), from the clean-clone CI run of
commit d5771c8. Each figure names the bench that made it and says whether it comes from
the schematic (transistor netlists of `circuits/`, no layout) or the model, whose
parameters come from transistor runs of the same schematic at the same corner. Rows that
are not met stand in `signoff/pending` with their reasons; CI prints that list. The
datasheet (`doc/datasheet.rst`) gives the project's own rows, the margins with wire
loads doubled and the corner crossings.

| Row | Limit | Worst figure | Source and bench |
|---|---|---|---|
| bands_low | ≤ 6.25 GHz | 5.66 GHz (ff, 0 °C) | schematic, vco bench |
| bands_high | ≥ 8.0 GHz | 9.76 GHz (ss, 105 °C) | schematic, vco bench |
| bands_overlap | ≥ 15 % | 34.1 % (ss, 105 °C) | schematic, vco bench |
| prescaler | 0 misses | 0 misses at every point | schematic, prescaler bench |
| dtc_range | ≥ 180 ps | 198.0 ps (ff, 0 °C) | schematic, dtc bench |
| duty | ≤ 2 % | no bench in CI; 0.13 to 0.31 % in hand runs; pending | schematic, duty bench by hand |
| duty_mismatch | ≤ 2 % | no bench in CI; one seed by hand; pending | |
| power | ≤ 32 mW | 3.68 mW, analog blocks, tt | schematic, loop bench |
| lock_typical | 1 | 1: largest phase error 1.94 ps, mean 0.76 ps over the last 32 cycles, still rising 7.5 ps/µs at the run's end (open as lock_settled) | schematic, loop bench at tt, whole transistor loop |
| lock_every_corner | 1 | 0 at ss and ff: settling runs end at 2.52 and 2.59 ps; pending | schematic, loop bench |
| model_agreement | ≤ 20 % | 116.9 % at tt (ss 42.1 %, ff 83.2 %); pending | model against schematic, loop bench |
| bandwidth_low | ≥ 2.5 MHz | 1.74 MHz at ss; pending | model bench |
| bandwidth_high | ≤ 6.0 MHz | 5.79 MHz at ff | model bench |
| phase_margin | ≥ 50° | 57.3° at ss | model bench |
| jitter | ≤ 5.0 ps | 1.25 ps at ss | model bench, estimate |
| jitter_stretch | ≤ 4.0 ps | 1.25 ps | model bench, estimate |
| spur | ≤ −30 dBc | −66.2 dBc at ff | model bench |
| spur_stretch | ≤ −35 dBc | −66.2 dBc | model bench |
| lock_time | ≤ 12 µs | 15.2 µs at ss (tt 9.3, ff 9.7); pending | model bench, the logic in Icarus against the model |
| dtc_gain | ≤ 2 % | 10.5 % at ss (tt 0.32, ff 1.99); pending | model bench, as above |
| logic_bench | 0 | 0 failures, 6 listed misses at ss | logic bench, the logic in Icarus against the model |
| logic_setup_slack, logic_hold_slack, logic_route | | not built; pending | |

The misses at ss of lock_time, dtc_gain and the logic bench's listed cases, and the
project's heating rows at every corner, share one cause: the running ring puts up to
68 nA into the slow path's vfix node through its fixed device's gate, more than the
slow path can carry once released (design failures note, section 15). It is an open
design fault of this release.

The kit's model cards carry an empty noise section, so every jitter figure takes its
flicker noise from BSIM-CMG's defaults; the model bench prints the jitter with the
flicker coefficients ten times higher as a margin. The reference's phase noise is an
assumed floor, given in the datasheet.

The loop bench judges lock over the last 32 reference cycles: every divided count 25 or
26 with every five in a row summing to 128, and the phase error at the PFD within 2 ps.
At tt the whole transistor loop with the logic in Icarus starts from preset band, pump
code, DTC gain and vctrl, with vfix where the held slow path settles, fb 10 ps ahead of
ref, and runs 0.43 µs. At ss and ff the loop bench runs the two shorter runs of the
specification. The plot below is from a hand run of the same bench at tt (`make loop
C=tt`), which builds its netlist from `circuits/` rather than from signoff's, so its
figures differ from the CI run's by a few tenths of a ps (1.73 against 1.94 ps).

![Lock transient at tt](doc/lock_tt.png)

## CI time

A clean clone of commit d5771c8 with an empty HOME ran `.ci/run` to SIGNOFF OPEN (exit
0) in 36.9 minutes on 8 cores, using 170.8 CPU minutes (10171 s user and 79 s system),
within the plan's 210 CPU minutes in all; a 2-core machine needs about 90 minutes.
signoff's spec check took 1796 s and its faults 351 s; another bench ran beside it on
the machine. A second clean-clone run, of 02c9bce (documents only changed), with the
machine otherwise idle, printed the same figures in 31.3 minutes and 152.5 CPU minutes
(9084 s user, 66 s system). The table gives each bench's CPU
time in that run, as the bench printed it or, for the decks, as the wall time of each
one-thread run read from its run folder.

| Bench | CPU a corner point | Plan |
|---|---|---|
| loop | tt 26.5 min; ss 11.9 min; ff 15.6 min | tt 40, ss and ff 12 |
| model | 3.0 to 3.8 min | 5 |
| divider | 9.5 to 10.2 min at each of six points | 2 |
| offset_mc | 8.3 min (one point) | 8 |
| slow | 1.4 to 1.6 min at each of six points | none given |
| vco, prescaler, dtc | 1.0 to 1.5, 1.1 and 0.8 to 1.2 min at each of six points | 3, 2, 2 |
| logic | 1.2 min (no corners) | 3 |

The divider bench is five times its plan (design failures note, section 13: a coarser
step stopped the run), and the loop's ff run is a quarter over; the total stays within
the plan. The duty benches, at 10 to 19 minutes a point against the plan's 1.5, are
hand runs and not in CI.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and is
the project's sign-off. `signoff run signoff/doura.toml` judges every row of the locked
limits file `signoff/doura.limits.toml` at the corners tt, ss and ff. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in
`signoff/pending` the verdict is SIGNOFF OPEN. signoff starts the bench runs in the order
of the limits file's rows, one core each, so the block benches start first and the
loop's tt run, the longest, starts as soon as the first of them finish.

## Building and testing

The test command is `make test`. It builds the Python environment and the logic, runs
pytest, runs `signoff run signoff/doura.toml` whole and prints `signoff/pending`. CI runs
`.ci/run`, which installs what the machine lacks and then calls `make test`.

The tools are ngspice 45 with the ASAP7 BSIM-CMG OSDI model, Icarus Verilog 13 (its
`ivlng` library serves ngspice's `d_cosim`), Yosys with `read_slang`, Verilator (for the
behavioural models only) and `signoff`. Python packages are pinned in
`requirements.txt` and installed into `build/venv`.

The table lists the make targets.

| Target | Does |
|---|---|
| `make test` | everything CI does |
| `make pytest` | the unit tests, the cocotb tests and the synthesis check |
| `make bench B=vco C=tt` | one bench at one corner through `signoff sim` |
| `make wireload` | every bench with a row again at every corner with doubled wire load (cwire = 0.3 fF), the loop by the specification's two runs |
| `make margins` | `doc/margins.rst`, the datasheet's margins table, from a signoff run's values (NOMINAL=path, the last local run by default) and the wireload run |
| `make crossings` | each block's shortest bench at the corner crossings of `benches/crossings.toml` |
| `make supply` | the model's phase transient for a 10 mV supply step while locked, and its plot |
| `make loop C=tt` | the whole transistor loop by hand, outside signoff |
| `make loop-behavioural` | the loop with behavioural blocks, as it was first closed |
| `make lock` | the model's cold start at 25.6 from the tt corner file, and its plot |
| `make corners` | the corner files of the model, from the model bench at tt, ss and ff |
| `make plots` | the PNG plots in `doc/` |

## Layout of the repository

| Path | Holds |
|---|---|
| `circuits/` | one block a file, and `doura.sp`, the analog top |
| `benches/` | the ngspice decks, their post scripts, the loop bench and the behavioural models |
| `rtl/`, `tb/` | the logic and its cocotb tests |
| `measure/`, `model/` | waveform measurements and the loop equations |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest, with own inputs in `tests/cases/` |
| `doc/` | the datasheet, the design review table, the failure notes and the plots |
