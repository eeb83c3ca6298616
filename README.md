# Doura

Doura is a fractional-N clock generator with a duty-cycle corrector, delivered as
pre-layout IP on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and a junction
temperature of 0 to 105 °C. It makes the 6.25 to 8.0 GHz forwarded clock of a
die-to-die link from a 312.5 MHz reference, at ratios from 20.0 to 25.6. A three-stage
ring oscillator is locked by a charge-pump loop, and a 7-bit DTC delays each divided
edge by the accumulator's residue, so the phase detector sees no fractional ramp. The
logic calibrates the DTC gain by sign-sign LMS on a bang-bang sampler and runs the
start-up and the duty-cycle corrector.

```
ref ─┬──────────────────────► PFD ─► CP ─► LPF ──vctrl──┬──► VCO ─► vcobuf ─┬─► outbuf ─► clk_out
     │                         ▲           hold ┘        │    ▲ ▲ band       │      ▲ trim  │
     │                         │                 vwin ◄──┤    │ vfix         │   dcccmp ◄ dccdet
     │                         │                 slow ◄──┘────┘              │
     └─► BBPD (ref trim) ◄─────┤ fb                                          │
          │ early             DTC ◄─ retime ◄─ pcounter ◄─ scounter ◄─ prescaler ÷3/4
          ▼                    ▲ code  ▲ vco   ▲ P          ▲ S, mc
        logic: sequencer, band search, accumulator, LMS, centring, lock detect, DCC, registers
```

## Results

The table gives every row of the specification with its worst figure over the corners
tt, ss and ff (and 0 and 105 °C where the row asks). The schematic is the transistor
netlists of `circuits/` with estimated wire loads and no layout. The model takes its
parameters from transistor runs of the same schematic at the same corner. Each figure
comes from the latest run of its bench on the current design, named in the run column.
Where only an older design has a figure, the row says so. The datasheet gives every
figure at each corner with its margin, and the detail of every block, the logic and
the model.

| Row | Limit | Worst figure | Source | Run |
|---|---|---|---|---|
| bands_low | ≤ 6.25 GHz | 5.67 GHz (ff, 0 °C) | schematic, vco bench | signoff sim 61c0f78 |
| bands_high | ≥ 8.0 GHz | 9.72 GHz (ss, 105 °C) | schematic, vco bench | signoff sim 61c0f78 |
| bands_overlap | ≥ 15 % | 37.9 % (ss, 105 °C) | schematic, vco bench | signoff sim 61c0f78 |
| prescaler | 0 misses | 0 misses at every point | schematic, prescaler bench | CI d5771c8 |
| dtc_range | ≥ 180 ps | 198.0 ps (ff, 0 °C) | schematic, dtc bench | CI d5771c8 |
| duty | ≤ 2 % | no CI value, 0.09 to 0.43 % at three crossings; 0.18 % at tt and 0.15 % at ff on an older design, pending | schematic, duty bench | make crossings 61c0f78; hand runs |
| duty_mismatch | ≤ 2 % | no CI value, 0.013 % for seed 1 alone on an older design, pending | schematic, duty bench | hand run |
| power | ≤ 32 mW | 4.19 mW at tt of the analog blocks (5.59 mW with the routed logic) | schematic, loop bench, whole transistor loop started in lock; logic from the extracted layout, flow bench | CI ea62ad7; logic CI 3b28788 |
| lock_typical | 1 | no value, pending: the whole tt run is a hand run outside CI; 1 on d5771c8, an older design | schematic, whole transistor loop at tt | CI d5771c8 |
| lock_every_corner | 1 | 0 at tt (2.26 ps largest), pending; 1 at ss (1.52 ps) and ff (1.84 ps) | schematic, loop bench, the specification's two runs | CI ea62ad7 |
| model_agreement | ≤ 20 % | 71.7 % at ss (tt 9.3 %, ff 17.4 %), pending | model against schematic, loop bench, run started in lock | hand runs d857eb7 |
| bandwidth_low | ≥ 2.5 MHz | 2.72 MHz at ss (tt 3.54, ff 3.98) | model bench | hand run 61c0f78 |
| bandwidth_high | ≤ 6.0 MHz | 5.78 MHz at ff (tt 5.47, ss 5.76) | model bench | hand run 61c0f78 |
| phase_margin | ≥ 50° | 57.4° at ff | model bench | hand run 61c0f78 |
| jitter | ≤ 5.0 ps | 1.15 ps at tt | model bench, estimate | hand run 61c0f78 |
| jitter_stretch | ≤ 4.0 ps | 1.15 ps | model bench, estimate | hand run 61c0f78 |
| spur | ≤ −30 dBc | −52.5 dBc at ss | model bench | hand run 61c0f78 |
| spur_stretch | ≤ −35 dBc | −52.5 dBc | model bench | hand run 61c0f78 |
| lock_time | ≤ 12 µs | 10.52 µs at ss (tt 9.38, ff 9.64) | model bench, logic in Icarus | hand run 61c0f78 |
| dtc_gain | ≤ 2 % | 1.94 % at ff (tt 0.57, ss 1.85) | model bench, logic in Icarus | hand run 61c0f78 |
| logic_bench | 0 | 0 failures, 1 listed miss | logic bench, logic in Icarus | signoff sim 3af0342 |
| logic_setup_slack | ≥ 0 ps | 32.1 ps, worst of the slow and fast Liberty | extracted layout of the routed logic, flow bench | signoff sim 8b2e331 |
| logic_hold_slack | ≥ 0 ps | 14.1 ps, worst of the slow and fast Liberty | extracted layout of the routed logic, flow bench | signoff sim 8b2e331 |
| logic_route | 0 | 0 routing violations | routed logic, flow bench | signoff sim 8b2e331 |

The model's rows come from the runs that wrote the corner files, on the converged pump
table and the ring's pin currents from operating points. The heating rows stand in
`signoff/pending` with their figures (design failures note, section 25). The bands rows
also run at ss and 105 °C with every R and C 20 % low, a crossing where the bands'
overlap is least (25.4 %, same run).

## Sign-off

The project needs the `signoff` command. It is installed on the machine and is not part
of this repository. `signoff run signoff/doura.toml` is the check. It judges every row
of the locked limits file `signoff/doura.limits.toml` at the corners tt, ss and ff, and
its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every item that failed stands in `signoff/pending`, each with its reason, and this
release stands at SIGNOFF OPEN. The release check, `signoff run signoff/doura.toml
--release`, holds every pending item as a failure and runs the layout fault as well. Run
once on commit 6035728, it ended at SIGNOFF FAIL with 23 of 36 specification items
passed, the other 13 all pending, and all four planted faults caught, so nothing in this
release is signed off.

## Getting started

A new user needs two commands.

`make lock` is the model's cold start. It builds the Python environment and the logic,
runs the logic in Icarus against the loop model with the tt parameters of
`model/corners/tt.json`, from reset to lock at ratio 25.6, and prints the model's loop
figures for that corner and the cold start's lock time, G and spur. It draws
`doc/lock_cold_tt.png`, shown below.

![Cold start of the logic and the model at tt](doc/lock_cold_tt.png)

`make test` is what CI runs. It builds the Python environment and the logic, runs
pytest, then runs `signoff run signoff/doura.toml` whole and prints `signoff/pending`.
CI runs `.ci/run`, which installs what the machine lacks and calls `make test`.

## CI time

CI runs the loop bench by the specification's two runs at every corner, because the whole
transistor run at tt takes over 30 minutes. Its pin check needs reltol 2e-4 and trtol
35, at which the run did not finish within 60 minutes in the clean-clone CI run of
4f68ff4. At ngspice's own tolerance it took 50.3 CPU minutes in the clean-clone run of
3a58cb5 and ended unconverged. The whole tt run is now `make loop C=tt`, by hand.

A clean clone of ea62ad7, with an empty HOME, then ran `.ci/run` to SIGNOFF OPEN in
52.8 minutes on 8 cores and 313 CPU minutes (18574 s user, 201 s system), with pytest
1022 passed, 32 of 40 spec items passed in 2464 s and the three CI faults caught in
610 s. Every failure stood on the pending list. The loop bench took 27.6, 23.5 and 36.0
CPU minutes at tt, ss and ff, 87.1 in all against 104.9 in the run of 3a58cb5, while
the rest of CI rose from about 204 to about 226 CPU minutes, a rise not yet traced. CI
is therefore still over the 50 minutes and about 210 CPU minutes of the budget, and
would take more than its 120 minutes on a machine with two cores. It stands in
`signoff/pending` as loop_cpu. The figures below are from an earlier run.

A clean clone of 3b28788, with an empty HOME, ran `.ci/run` to SIGNOFF OPEN in 43.4
minutes on 8 cores and 214.4 CPU minutes (12686 s user, 180 s system), on an otherwise
idle machine: pytest 820 passed, the spec check took 2148 s and the three CI faults
384 s. Its values equal those of the release run of 6035728, except lock_time, which the
mended model bench no longer gives at ss, where a cold start never locks. That is within the 50 minutes on 8 cores and about 2 % over the plan's 210 CPU
minutes; on a machine with two cores it would take about 110 minutes of its 120. The
flow bench is the new cost, 32.7 CPU minutes against the plan's 12, and the layout
fault, which reruns it, runs with `--release` only. The table gives each bench's CPU
time in that run, and in the second clean-clone run of 02c9bce for the deck benches,
whose logic and circuits did not change.

| Bench | CPU a corner point | Plan |
|---|---|---|
| loop | tt 27.9 min, ss 13.2 min, ff 17.1 min | tt 40, ss and ff 12 |
| model | 3.2 to 4.0 min | 5 |
| flow | 32.7 min (no corners) | 12 |
| divider | 9.5 to 10.2 min at each of six points (02c9bce) | 2 |
| offset_mc | 7.7 min (one point) | 8 |
| slow | 1.2 to 1.5 min at each of six points | none given |
| vco, prescaler, dtc | 1.0 to 1.5, 1.1 and 0.8 to 1.2 min at each of six points (02c9bce) | 3, 2, 2 |
| logic | 1.2 min (no corners) | 3 |

## Make targets

The tools are ngspice 45 with the ASAP7 BSIM-CMG OSDI model, Icarus Verilog 13, Yosys
with `read_slang`, Verilator (for the behavioural models only), OpenROAD with the stock
flow scripts in `$FLOW_HOME`, KLayout's Python module (for the layout picture) and
`signoff`. Python
packages are pinned in `requirements.txt` and installed into `build/venv`. The make
targets are listed in the table.

| Target | Does |
|---|---|
| `make lock` | the model's cold start at 25.6 from the tt corner file, and its plot |
| `make test` | everything CI does |
| `make pytest` | the unit tests, the cocotb tests and the synthesis check |
| `make bench B=vco C=tt` | one bench at one corner through `signoff sim` |
| `make wireload` | every bench with a row again at every corner with doubled wire load (cwire = 0.3 fF) |
| `make margins` | `doc/margins.rst` from a signoff run's values and the wireload run |
| `make crossings` | each block's shortest bench at the corner crossings of `benches/crossings.toml` |
| `make supply` | the model's phase transient for a 10 mV supply step while locked |
| `make loop C=tt` | the whole transistor loop at tt by hand, outside signoff (lock_typical) |
| `make loop-behavioural` | the loop with behavioural blocks, as it was first closed |
| `make corners` | the corner files of the model, from the model bench at tt, ss and ff |
| `make flow` | the logic through the kit's stock OpenROAD flow into `build/flow`, and the flow bench's figures |
| `make plots` | the PNG plots in `doc/`, from the runs named in the Makefile |

## Repository

| Path | Holds |
|---|---|
| `circuits/` | one block a file, and `doura.sp`, the analog top |
| `benches/` | the ngspice decks, their post scripts, the loop bench and the behavioural models |
| `rtl/`, `tb/` | the logic and its cocotb tests |
| `flow/` | the logic's OpenROAD flow |
| `measure/`, `model/` | waveform measurements and the loop model |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest, with own inputs in `tests/cases/` |
| `doc/` | the datasheet, the design review table, the failure notes and the plots |
