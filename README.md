# Doura

Doura is a fractional-N clock generator with a duty-cycle corrector, delivered as
pre-layout IP on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and a junction
temperature of 0 to 105 °C. It makes the 6.25 to 8.0 GHz forwarded clock of a
die-to-die link from a 312.5 MHz reference, at ratios from 20.0 to 25.6. A three-stage
ring oscillator is locked by a charge-pump loop. A 7-bit digital-to-time converter (DTC)
delays each divided edge by the first-order accumulator's residue, so the phase detector
sees no fractional ramp. The DTC gain is to be calibrated by sign-sign LMS on a
bang-bang sampler. The output buffer carries a duty-cycle corrector.

```
ref ──┬───────────────────────► PFD ──► CP ──► LPF ──vctrl──► VCO ──► vcobuf ──┬──► outbuf ──► clk_out
      │                          ▲              hold   vwin ◄──┤ ▲ band          │       ▲ trim   │
      └──► BBPD (ref trim) ◄─────┤ fb                            │               │    dcccmp ◄ dccdet
            │ early             DTC ◄── retime ◄── pcounter ◄── scounter ◄── prescaler ÷3/4
            ▼                    ▲ code    ▲ vco     ▲ P           ▲ S, mc
         logic (doura_ctrl): registers, accumulator, preset entry, lock detect
```

## Results

The table gives every row of the specification with its figure as it stands. Each figure
names the run that made it and says whether it comes from the schematic (transistor
netlists of `circuits/`, no layout) or the model. Rows marked pending are listed with
their reasons in `signoff/pending`; CI prints that list.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| bands_low | ≤ 6.25 GHz | 5.80 GHz worst (ff, 0 °C) | schematic, vco bench, `signoff sim … vco` at every corner and 0 and 105 °C |
| bands_high | ≥ 8.0 GHz | 8.88 GHz worst (ss, 105 °C) | schematic, vco bench, as above |
| bands_overlap | ≥ 15 % | 29.9 % worst (ss, 105 °C) | schematic, vco bench, as above |
| prescaler | 0 misses | 0 misses in 129 periods at every point | schematic, prescaler bench at every corner and 0 and 105 °C |
| dtc_range | ≥ 180 ps | 199.2 ps worst (ff, 0 °C) | schematic, dtc bench at every corner and 0 and 105 °C |
| duty | ≤ 2 % | pending: 0.03 to 0.48 % from a check deck whose trim search stands in for the logic | schematic, `benches/duty.sp` at tt, ss and ff |
| duty_mismatch | ≤ 2 % | pending, not built | |
| power | ≤ 32 mW | 3.12 mW, analog blocks only | schematic, loop bench at tt, averaged over the last 32 reference cycles |
| lock_typical | 1 | 1: phase error within 0.99 ps (mean −0.23 ps) and no count miss over the last 32 cycles | schematic, loop bench at tt, whole transistor loop with the logic in Icarus |
| lock_every_corner | 1 | 1 at tt; ss and ff pending, where a 10-cycle transistor check shows the right count and sign | schematic, loop bench |
| model_agreement, bandwidth, phase margin, jitter, spur, lock_time, dtc_gain | | pending, the model is not built | |
| logic_bench, logic slack and routing | | pending, not built | |

The lock rule of the loop bench is given in numbers: over the last 32 reference cycles
every divided count must be 25 or 26 with every five in a row summing to 128, and the
phase error at the PFD must stay within ±8 ps. The run starts from preset band, pump code,
DTC gain and vctrl with fb leading ref by 15 ps, and lasts 1.2 µs after the first
reference edge. In the tt run the phase error was −2.45, 0.16 and 0.53 ps at 0.4, 0.8 and
1.2 µs. Note that vctrl also started 25 mV above its preset, because the pump holds vctrl
at vmid from reset until the bench releases it, so the first 0.15 µs carry a larger
excursion (−140 ps at its peak) than the 15 ps step. The loop bench took 4.1 CPU seconds
a simulated nanosecond at tt, about 100 minutes with its presets.

![Lock transient at tt](doc/lock_tt.png)

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and is
the project's sign-off. `signoff run signoff/doura.toml` judges every row of the locked
limits file `signoff/doura.limits.toml` at the corners tt, ss and ff. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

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
| `make wireload` | every bench again with doubled wire load (cwire = 0.3 fF) |
| `make loop C=tt` | the whole transistor loop by hand, outside signoff |
| `make loop-behavioural` | the loop with behavioural blocks, as it was first closed |
| `make lock` | the model's cold start; fails until the model is built |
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
