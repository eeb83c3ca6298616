Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix.
Entries are grouped by the step at which they were found.

1. Closing the loop on behavioural blocks
-----------------------------------------

The loop was first closed at ratio 25.6 and tt with every block behavioural except the
loop filter (``make loop-behavioural``), and the logic in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The divider ran at N = 40 and the logic never left reset on the div_clk side.
     - rst_n was low from time zero, so Icarus saw no falling edge, and div_clk only
       started after rst_n had risen. The div_clk reset synchroniser never reset and P, S
       and the code stayed unknown.
     - The bench drives rst_n high, then low, then high, so the asynchronous reset is
       seen before the oscillator starts. The product's reset is level sensitive in
       silicon and needs no change.
   * - Logic outputs read 0 at every block.
     - The digital nets of the d_cosim instance had the same names as the analog nets
       behind the output resistors, and XSPICE tied them together.
     - Digital nets carry a ``d_`` prefix.
   * - The program counter divided like the prescaler.
     - Every Verilator model is built with the class name Vlng, so the second library
       loaded ran the first one's code.
     - The behavioural models are relinked with ``-Bsymbolic``.
   * - A 120 ps phase kick every 105 reference cycles.
     - The behavioural PFD reset on an edge of ``up & dn`` and missed it when both
       flip-flops set in one time step, leaving up on for a whole reference cycle.
     - The model resets both flip-flops from a delayed copy of ``up & dn``, one delayed
       assignment an edge.
   * - The reference at start followed fb edges from before the preset entry.
     - The behavioural oscillator ignored en and ran during reset.
     - The model stops its phase while en is low.

2. Designing the blocks
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 29 29

   * - Block
     - Failure
     - Cause
     - Fix
   * - vco
     - A tt span of 4.2 to 12 GHz did not hold 6.25 to 8.0 GHz at ff and 0 °C and at ss
       and 105 °C.
     - The ±20 % capacitor spread adds to the gate-delay spread between corners.
     - The tt span is 3.4 to 14.0 GHz; the smallest bank capacitor went from 6.6 to
       7.2 fF, which moved band 63 at ff and 0 °C from 6.17 to 5.80 GHz.
   * - vco
     - After a band change the largest bit took 55 ns to settle.
     - Every switch node was held at vdd through 200 kOhm.
     - The hold resistors scale with their capacitors; every bit now settles in about
       1.5 ns.
   * - vco bench
     - ngspice stopped with "timestep too small" at node vctrl in about one run of 130.
     - Not found; the failure moves with any small change of the circuit.
     - The bench drives vctrl from its source directly. The loop has vctrl free behind
       the pump, so the loop run may meet the same failure.
   * - prescaler
     - The operating point failed at the dynamic TSPC nodes.
     - Dynamic nodes have no DC path.
     - Every run that holds TSPC blocks starts from ``uic``.
   * - pcounter
     - From 8 of its 16 start states the Johnson ring stayed in an illegal 8-state cycle
       at P = 8, with the right period, so a count check alone could not see it.
     - The load logic did not clear every illegal state.
     - q2 is cleared on the load and q0 is in the terminal decode. The 16 start states
       were enumerated on the logic equations for P of 6, 7 and 8, not on transistors.
   * - prescaler bench
     - At a 1 ps step a point took 4 to 5.5 CPU minutes.
     - The step, not the circuit, set the run time.
     - A 2 ps step gives the same misses in 1.4 to 3.0 minutes.
   * - dtc
     - A code bit at 0 added delay.
     - NMOS varactors on a falling node.
     - PMOS varactors on a rising ramp after one input inverter.
   * - dtc
     - INL bowed by 0.75 LSB.
     - The first restoring stage's delay depends on the ramp slope.
     - That stage went from 1 to 3 fins, which gives 0.52 LSB.
   * - bbpd
     - The decision threshold sat beyond −20 ps.
     - fb was compared with its own inverse, then with a mid-rail reference.
     - A race of matched delayed copies of ref and fb, with a dummy load on fb for the
       gates that ref drives (the dummy took the offset from −2.9 to 0.6 ps).
   * - bbpd
     - The decision remembered the last state by 1.2 ps.
     - The sense outputs drove the top devices of the latch's NAND stacks.
     - Those devices moved to the bottom of the stacks (0.04 ps left).
   * - cp
     - Code 7 gave about the current of code 3.
     - The lvt hold-cut switches could not pass the array node.
     - slvt switches of 4 fins.
   * - pfd and cp
     - A static offset of 7.2 ps.
     - The up pair broke before it made and the dn pair made before it broke.
     - upb is taken straight from the storage node (−0.27 ps left).
   * - pfd
     - No operating point at 0 °C with ref and fb low.
     - The storage nodes float in DC.
     - Weak keepers on the storage nodes.
   * - bias
     - The reference was 30 mV off at ff and 105 °C, and ibdcc reached 6.6 uA.
     - The one-stage amplifier's offset.
     - A second gain stage; now within 1 mV at every corner run.
   * - outbuf
     - The output peaked at 0.61 of 0.665 V into 100 fF at ss.
     - A 64-fin output stage.
     - 96 fins down and 144 fins up, with the first stage skewed to 8/4 fins so that
       trim code 32 gives about 49.5 %.
   * - dcccmp
     - The offset trim reached only ±19 mV.
     - 20 nm gate capacitors.
     - 40 nm gate capacitors give ±29 mV.

3. Swapping blocks to transistors one at a time
-----------------------------------------------

From the behavioural loop each block was put on transistors in turn (``benches/loop.py
--behavioural all,-BLOCK`` at tt, 0.6 us of settling). The bias, DTC, output buffer,
detector, comparator, vwin, PFD, and the oscillator with its buffer each locked within
the ±8 ps band on their own, at 1.4 to 5.1 ps. The runs that failed are listed here.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The pump alone stopped at 505 ns with "timestep too small" at the behavioural
       bias's vhi source.
     - The ideal preset source of the behavioural bias fought the pump's hold switch.
     - The pump was swapped together with the bias, and that loop locked (3.1 ps).
   * - The sampler alone stopped at 1.1 ns in the DTC gain run, at the ideal source
       that holds the sampler's ref low.
     - The behavioural DTC's ideal edge drove the sampler's input directly.
     - No fix in the mixed run. The sampler runs in the whole transistor loop.
   * - The divider blocks, with and without the oscillator on transistors, stopped with
       "timestep too small, cause unrecorded" at 367 ns and at 95 ns.
     - A Verilator model's digital event next to a transistor edge; the same blocks run
       cleanly when every block is on transistors.
     - No fix in the mixed run. The divider is held by the prescaler bench,
       ``benches/divider.sp`` and the whole transistor loop.

4. The whole transistor loop
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The operating point of the whole loop failed.
     - The ring's foot floats with en low, and the TSPC and PFD storage nodes have no DC
       path.
     - The loop decks start from ``uic`` with vctrl and the filter's zero node set to
       the preset.
   * - A 4 ps largest step stopped at 0.6 ns with "timestep too small".
     - Not found; 2, 2.5 and 3 ps ran.
     - The loop runs at 2.5 ps, 50 steps a VCO cycle.
   * - The settling run starts with vctrl 25 mV below its preset and a −140 ps
       excursion in the first 0.15 us, though the loop locks.
     - From a plain ``uic`` start the DTC output rises from 0 V and glitches high before
       the ring runs, so the PFD holds dn until the first reference edge and the pump
       drains vctrl. The hold masked this until its release, and the probe run, with
       vctrl forced, never showed it.
     - The loop decks set the idle state of the PFD, the retimer output and the DTC with
       ``.ic``, and the probe ignores edges before the ring is enabled.

5. Loop bench of the self-calibrating loop
------------------------------------------

The loop bench was reworked to release the hold before the oscillator starts, to step
the phase by 10 ps and to fit its tt run within 40 CPU minutes. These failures were met
on the way, all in hand runs at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The ratio reached the div_clk side twelve div edges late, after a second
       transfer.
     - With the writes reordered to release the hold first, the wrapper polled COMMIT in
       the cycle after writing it, read busy as clear, and made the preset entry at once.
       The entry's own transfer then carried the reset ratio.
     - COMMIT is written five writes ahead of the poll.
   * - The oscillator runs of the presets stopped with "timestep too small" at node ph1
       at a 2.5 ps largest step in band 19.
     - Not found; the same deck ran at 2 ps.
     - The preset runs use a 2 ps step. At ff the same deck then stopped at 0.21 ns
       in band 47 at 2 ps, as the ring started; the preset runs now use a 1 ps step,
       the largest that the kit's notes give for ASAP7.
   * - The probe showed the ring 0.16 % slow against the preset's 8.0 GHz.
     - A secant through vmid ∓ vdd/14 missed the curvature of the tuning law (0.10 %),
       and the preset runs lacked the counters and the top's wire loads (0.06 %).
     - A parabola through the three points, the loads added, and the reference period
       taken from the probe's own ring frequency, so that what error is left is no
       frequency step.
   * - The reference started 78 ps into the probe run.
     - The first fb "edge" was the DTC output settling from its ``uic`` start.
     - The probe ignores edges before the ring is enabled (see section 4).
   * - A −170 ps phase jump 40 ns into the settling run, which the probe had not seen.
     - The preset entry, made once the commit had reached the div_clk side, sent G in a
       second transfer, and every load of the div_clk side cleared the accumulator. The
       divided edge then moved by the residue it had.
     - The logic clears the accumulator only when a load brings a new ratio. A preset
       entry or a new G leaves it running.
   * - vctrl started 0.9 mV above its preset after the reset hold, which the probe with
       vctrl forced did not see.
     - The logic's reset hold pulled the filter's small capacitor towards vmid for the
       first 0.1 ns, and its charge then spread onto C1.
     - The bench's wrapper keeps the logic's hold word off the pump until the preset
       entry, as if the logic had been programmed before time zero. The model's replay
       starts from the filter's state at the first reference edge, which the start-up of
       the pump still moves by about 0.2 mV.
   * - At ss and ff the transistor run started in lock moved vctrl the wrong way
       (+0.8 mV over ten cycles at ss, after a 20 mV fall in the first 2.4 ns).
     - The reworked DTC's line drivers start from 0 V under ``uic``; their swing
       coupled through the varactors onto the ramp and fb rose at 0.08 to 0.15 ns, so
       the PFD held dn until the first reference edge. The idle states of section 4 did
       not name the new nodes, and at tt the glitch stayed under the threshold.
     - The idle states set each line driver at code 0, in the whole loop and in the
       settling run on the fitted oscillator. That was not the whole cause, see the
       next entries.
   * - With the DTC's lines set, fb still rose at 0.15 ns at ss.
     - With the ring stopped, the buffer's output to the retimer starts at 0 V under
       ``uic`` and rises, and that edge clocks the retimer, so div_clk and fb rise.
     - The idle states also set the buffer's outputs high and the retimer evaluated
       with d low.
   * - The ss run started in lock put fb 113 ps behind the probe's, one VCO cycle. At
       tt vctrl rose 11 mV before the ring started.
     - The ring stops with every phase high, a symmetric state, and its first edge
       after en depends on the smallest numerical difference between the decks, here
       the probe's ideal source on vctrl against the run's free vctrl. With the ring
       stopped, its foot also rises and couples through the control device onto
       vctrl.
     - vctrl is clamped at its preset through the ring's start in the probe and in
       every run after it, and let go 0.3 ns before the first reference edge, so the
       decks are alike until then and the step is exactly the bench's 10 ps.
   * - At ff the run started in lock read as a wrong correction (vctrl +0.16 mV),
       though the phase error fell from −10.2 to −5.0 ps.
     - vctrl carries the ring's ripple, and its mean after the clamp lets go sits
       0.17 mV above the preset.
     - The correction's sign is read from the filter's zero node, which integrates
       the pump's net charge.
   * - The settling run on the fitted oscillator stopped at 402 ns at ff with
       "timestep too small, cause unrecorded".
     - Not found; the step guards leave an edge that ngspice cannot resolve at the
       60 ps largest step.
     - The run is repeated once at half the largest step when ngspice stops so, and
       the bench prints the step it used.
   * - The model's replay left the transistors by 1.4 ps in the first reference cycle
       and gave a step error of 24.8 % at tt.
     - The ring is still starting in the first reference cycle: its first period
       after en ran 1.5 ps long in the probe too, and the model's ring has no start.
     - The replay starts at the second reference edge (16.4 % on the same run).
   * - The ring's current onto vctrl read 11.7 nA at 0.3207 V and 8.5 nA at 0.35 V,
       not a smooth law.
     - It was averaged over 40 cycles after 2 ns, before the ring had settled.
     - 80 cycles after 5 ns (6.3 to 6.8 nA at 0.3207 V with 4 to 6 ns of settling).

6. Blocks reworked for the self-calibrating loop
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The DTC's DNL reached −6 LSB at code 64 once its code lines were driven through
       the logic's 1 kΩ.
     - The varactor bank's charge returns through its code lines while the ramp rises,
       and the MSB line bounced.
     - Each line has its own two-inverter driver sized to a third of its varactor's
       fins, so every line has the same time constant (DTC bench: \|DNL\| within 0.02
       and \|INL\| within 0.38 LSB, every corner and both temperature ends, hand runs).
   * - The model settled the transistor run's phase step to +2 ps where the transistors
       sat at −2 ps, and more slowly.
     - The model took the pump's plateau current and no current onto vctrl. The
       transistors deliver 0.88 to 0.94 of the plateau's charge per unit of
       skew near balance, and the running ring puts 2 to 8 nA onto vctrl.
     - The block measurements take the pump's charge per unit skew from the PFD and
       pump run, and the ring's mean current onto vctrl from a ring run with vctrl
       held; the model uses both.

7. Loop rows of the model
-------------------------

bandwidth_low is not met at ss. The model judges each band over the vctrl range that
acquisition can leave, half a band step about vmid. At ss the bands in use step by 230
to 340 MHz, so that range is 0.25 to 0.45 V, and the ring's local K_vco over it runs
from 1.0 to 2.2 GHz/V, falling on both sides of its peak near 0.31 V. With pump codes
1.15 apart, no code chosen from one count can keep the loop inside the 2.5 to 6 MHz
span, a ratio of 2.4, over a K_vco spread of 2.1. Three attempts were made, each run
through the model bench's bandwidth analysis on the corner files in ``model/corners``.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Attempt
     - Result
     - Why it fails
   * - K_vco counted at vmid ± 50 mV and the code chosen from it (L8), in place of the
       first cut's fixed code 3.
     - ss 1.83 to 5.01 MHz, tt 2.65 to 5.37, ff 3.50 to 5.70.
     - The code fits the loop at vmid; at 0.44 V in band 3 the local K_vco is half of
       it.
   * - Band search skewed so that the target lies below vmid more often than above
       (the faster band kept until the target sits 0.6 to 0.75 of a band step from its
       centre).
     - ss least bandwidth 1.28 MHz at 0.6 and 0.29 MHz at 0.75 of a step.
     - The ss tuning law flattens below 0.25 V as well, so the low end loses more than
       the high end gains.
   * - Gain target of the code rule raised 10 % and 20 %.
     - ss least 1.89 and 2.08 MHz; ff greatest 6.16 and 6.86 MHz.
     - The spread is the tuning law's, so raising the gain moves bandwidth_high past
       6 MHz at ff before bandwidth_low reaches 2.5 MHz at ss.

What would meet it is a narrower vctrl range after acquisition: finer band steps at the
fast end of the band bank, or the slow path of the next issue bringing vctrl back to
vmid before the bandwidth is judged. The row stays in ``signoff/pending`` with its best
figure, 1.83 MHz.


8. Lock within 2 ps
-------------------

The whole transistor loop at tt locks, with every count right and the logic's lock flag
set, but its phase error over the last 32 cycles sits at −2.0 ps on average with a
largest value of 3.1 to 3.2 ps (hand runs and CI), so lock_typical reads 0 against the
2 ps band. The DTC's
rounding of G · residue and its INL leave a pattern of about ±1.2 ps at ratio 25.6, so the
band needs the loop's static offset under about 0.8 ps. That offset is the PFD and
pump's own (+1.2 ps at tt, −0.2 ps at ss, +2.4 ps at ff, model bench) plus the ring's
current onto vctrl, which the pump must draw back each period (6.0, 2.2 and 9.0 nA, or
−2.4, −0.8 and −2.6 ps at the preset codes), and the two do not track over corners.
Three attempts were made.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Attempt
     - Result
     - Why it fails
   * - The loop bench reworked: hold released before the reference, a 10 ps step and a
       0.43 us run (hand run at tt, before the DTC's line drivers).
     - Largest 3.12 ps, mean −1.95 ps.
     - The step settles; what is left is the static offset and the pattern.
   * - The DTC's line drivers (INL from 0.52 to 0.38 LSB), and a clean start (idle
       states, vctrl clamped through the ring's start), loop bench at tt.
     - Largest 3.11 ps, mean −2.03 ps, start error −9.96 ps.
     - As above. The pattern shrank a little; the offset did not move.
   * - The pump's output doubled, with R1 halved and C1 and C2 doubled, so that the
       ring's current moves the lock point half as far (model bench on the variant at
       every corner).
     - Static offset at the preset codes and vmid +1.8 ps (tt), +0.66 ps (ss) and
       +2.45 ps (ff), against −1.0, −1.3 and −0.1 ps now.
     - The PFD and pump's own offset grew with the wider switches (+2.85 ps at tt
       against +1.20 ps), so the sum is no smaller. The variant was not kept.

What would meet it is an offset that is trimmed rather than matched: for example the
sampler's centring loop acting on a delay at the PFD's input, so that the loop locks where
the sampler decides, or a control device in the ring with less gate current. lock_typical
stands in ``signoff/pending`` with its best figure.

9. Agreement of the model with the transistors
----------------------------------------------

The model replays each transistor run's phase step from the same state (loop bench,
``step_error_pct``). It agrees within the specification's 20 % at tt (18.2 % in CI,
19.6 % in a hand run, whole settling run) and ss (8.6 %, the run started in lock), but
not at ff (47.4 % in CI), where the
transistors take back the 10 ps step at about half the model's rate over the ten cycles
(−10.0 to −5.0 ps against −10.0 to −0.4 ps). Three attempts were made, each a replay of
the same transistor runs by hand.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Attempt
     - Result
     - Why it fails
   * - Pump current taken as the charge per unit skew that the PFD and pump deliver
       near balance, and the ring's current onto vctrl added to the model.
     - tt 24.8 %, where the model had settled to +2 ps against the transistors'
       −2 ps before; the tails then met within 1.2 ps.
     - The first reference cycle still differed by 1.4 ps, see the next row.
   * - Replay started at the second reference edge, after the ring's own start.
     - tt 19.6 %, ss 8.6 %, ff 46.2 %.
     - At ff the transistors correct at half the model's rate from the first cycle.
   * - Start state of vctrl taken as its mean over the half period before the edge,
       free of the ring's ripple, in place of its value at the edge.
     - tt 23.1 %, ss 25.7 %, ff 41.0 %.
     - Worse at tt and ss, and ff is still out; the sample at the edge was kept.

The ff miss points at a part of the loop whose small-signal gain the block runs do not
see. Replayed by hand with the pump's charge per unit skew halved, the ff case agrees at
20.0 % (31.5 % at 0.7 of it), so the transistor loop's gain at ff is about half the
model's. A hand run of the PFD and pump at ff over skews of −20 to +20 ps (code 3, vmid)
gives 14.7 uA of charge per unit skew within 2 ps of balance and 10.4 to 11.0 uA beyond
it, against the 12.7 uA that the model takes from ±2 and ±6 ps. The pump therefore
explains about a fifth of the gap. The ring is not slow to follow vctrl: a hand run at ff
(band 42) with a 3 mV step of vctrl gives 2.30 GHz/V within 0.5 ns of the step and
2.24 GHz/V 6 to 12 ns after it, as the model's 2.28 GHz/V. Adding up to 0.6 pF to C2 in
the replay made the ff case worse (53.6 to 65.9 %). What is left to look at is the
start of the run started in lock, whose first cycles drift by about 0.4 ps a cycle in
the transistors and 0.7 to 0.9 ps in the model, as a frequency offset would, and the
state that the replay takes from vctrl, which carries the ring's ripple. model_agreement
stands in ``signoff/pending`` with its best figure.

10. Slow path and the starved ring
----------------------------------

A ring lightly starved by the old foot (Nfix 480 fins at vdd) gained only about 5 % above
its preset, far short of the range rule (7 to 10 % of drift from 0 to 105 °C at a fixed
gate voltage, plus half a band step, with a third to spare). The ring is now starved at
the preset. A preset taken as a share of vdd reached only 0.3 to 0.65 of the rule over
corners, so vfix is preset by a diode-connected copy of Nfix, which follows the kit's
threshold. With Nfix 1440 fins the bands overlapped by only 0.26 % at ss and 105 °C,
because 8 GHz fell among the first bands, whose 5 % steps exceeded the vctrl window; the
ring, foot and fixed load were scaled by 1.5 and the bank by 1.2 (23.5 % there). The
first transconductor (12 nA tail, 50 pF) crossed over at 10.5 kHz against K_fix about 20
times K_vco; a 2 to 5 nA tail on 100 pF gives 1.2 to 2.8 kHz. Its mirror imbalance at
100 nm put −0.80 nA onto vfix at ss and 105 °C; 400 nm brings it to −0.31 nA. The
crossover still spreads 2.4 times over corners with the tail's V/R reference and stands
at 2.74 to 2.84 kHz at ff, listed in ``signoff/pending``.

The control device at lvt left K_vco at zero or below over the bottom 50 to 90 mV of the
vctrl window (tt band 17: 7.746, 7.731, 7.742 GHz at 0.15, 0.20, 0.25 V), which the
model's tuning-curve check rejects and where the loop has no gain. At slvt the curve
rises from 0.20 V at every corner and temperature end and falls by at most 3.4 parts in
1e4 below it (ss, 0 °C); a fall under 1e-3 is now read as flat.

The ring's impulse sensitivity, from charge kicks, failed its linearity check with the
new ring (doubled kicks gave 0.86 of the single kicks' shift at tt, 0.44 to 0.60 at ss
and 0.06 at ff). Two causes were found. At tt the doubled kicks landed a few hundredths
of a cycle from their partners, on steep parts of the ISF, so each doubled kick is now
set against a Fourier fit of the single kicks at its own measured phase. At ff a kick
that landed while ph0 sat at the threshold carried it back across for 2 to 4 ps, and
the extra rise and fall misaligned the edge fit; such pairs are now dropped. On the
stored runs the check then reads 1.03 (tt), 1.04 (ss) and 1.01 (ff). Tried and not
kept: kicks of 4.5 and 6 fC (6 fC gave −0.21 at ss), 60 settling cycles in place of 12,
and vfix on a stiff source.

11. Pump offset against the sampler's trim
------------------------------------------

The mismatch run of pump, PFD and sampler (24 seeds at tt) gave 13.1 ps (1 sigma)
against the 6.3 ps first estimated, and a trim of ±8.9 ps. The trim was widened to
about ±15 ps at steps of at most 0.4 of a DTC LSB, which alone gives 1.02 sigma. The
offset comes from the pump's mirrors, which ran in weak inversion (about 3 % of current
a mV, 1.1 ps against the 37.7 ps reset overlap). The attempts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Result
     - Kept
   * - Mirrors and dump buffer with four times the fins.
     - Mirror share still 7.6 ps; the buffer's share rose; up and down 4.5 % apart.
     - No.
   * - Faster PFD reset (overlap 37.7 to 29.0 ps).
     - Pump share 10.8 ps.
     - No.
   * - Mirrors long and slvt (l = 640 and 1000 nm), down reference at 9.5 uA, dump
       buffer at 32 fins.
     - 4.48 ps over the same seeds, trim reach 3.22 sigma, no seed uncovered. Up
       current at vhi at ss falls from 0.916 to 0.896 of its mid value.
     - Yes.

12. Duty bench cost
-------------------

The closed duty run (5 auto-zero and 6 trim decisions of 64 reference cycles, 2.3 us of
an 8 GHz clock from the ring) met the row at tt and 25 °C (0.18 %) and at ff and 0 °C
(0.15 %) but took 17 to 19 CPU minutes a point against the plan's 1.5. Steps of 5 to
8 ps stop with "timestep too small". With the ring running at 43 to 45 % duty, trim code
63 reached only 50.3 % at ff and 0 °C; the buffer's first stage was balanced (Nna 4 to
8 fins), which gives 39.5 to 53.8 % there. The decision slot was then cut to 32 cycles
after a reading of the change (design review, section 5) and the clock was driven from
a pulse shaped on the ring's measured phase: 10.2 to 10.4 CPU minutes a point with the
clock stopped during auto-zero (tt 0.37 %, ss and 105 °C 0.94 %). Stopping the clock
moved dcc_os from 16 to 14 at tt, and the pulse gave a duty before correction 0.94 %
away from the ring's, so neither shortcut was kept. The duty rows stay in
``signoff/pending`` with these hand-run figures; the benches are hand runs until a
point fits the CI budget.

The third attempt kept the pulse clock running through auto-zero. At two corner
crossings (``make crossings`` on d372c89, datasheet section 10) it corrected 0.65 % to
0.31 % (ss devices, 0.665 V, 0 °C, R and C +20 %) and 1.16 % to 0.13 % (ff devices,
0.665 V, 105 °C, R and C −20 %), at about 12 minutes of one core a point, eight times
the plan's 1.5. At the other two crossings its clock measures found no edge. The cost is
the 8 GHz clock simulated through the eleven decisions of 32 reference cycles each; a
point within the plan needs the decisions fewer or shorter, or the buffer and detector
run at one trim code at a time against a table, which the issue's sequence through
d_cosim does not allow. The duty rows stay pending with the figures of these three
attempts.

13. Divider bench
-----------------

The divider bench needs one transient, because Icarus under d_cosim cannot restart
after a reset, and reads the search path's fastest band back with ``source`` and
``setcirc`` because ngspice swallows a shell redirect. A 5 ps largest step aborted, so
the sweep at three rates costs 464 to 500 CPU seconds a point against the plan's 2
minutes. A circuit fault aimed at it (a program-counter stage loading from p1 in place
of p0, which turns 19 and 20 into 22 and 23) was caught in a hand run at tt and 105 °C
(15 misses), but its reruns at every corner would cost about 49 CPU minutes in CI, so the
circuit fault in CI is aimed at the prescaler bench.

When the corner files were regenerated for the starved ring, the search path's fastest
band at ss moved from 8.29 to 8.75 GHz. The bench's codes ran to 127 at every corner,
and codes 120 and 127 (about 385 ps) then outlasted div_clk's high time of three VCO
periods, so the post stopped on "code 120 has no steady edge" at ss and 105 °C. The
logic never writes such codes there: G sits at G0 (76 codes) through band search, and in
lock G is about one VCO period over the LSB (79 codes at ss for ratio 20.0). The
sequencer now squeezes its codes from 64 up into 64 to the corner's largest code, G0 or
1.1 times that period over the LSB, whichever is larger (87 at ss, 105 at tt, 113 at
ff), and the post checks that the run reached that code. At ss and 105 °C the bench then
met every divider row in a hand run (0 misses, 0 DTC misses, setup 24.8 ps beyond the
flop's own, hold 50.9 ps, 69 ps from the last fb edge to the next code at 8.75 GHz).

To bring the bench nearer the plan's 2 minutes a point, the largest step was doubled to
a 25th of the fastest period; the run at tt and 105 °C then stopped at 0.52 ns with
"Timestep too small", so the step stays at a 50th and the bench stays over the plan.

14. Prescaler bench with wire loads
-----------------------------------

Wire loads were added to the prescaler bench's nets so that ``make wireload`` can set
cwire there. In the clean-clone CI run of 5512f98 the run at ff and 0 °C then stopped
with "Timestep too small" on the node drive, a resistor into the source inverter's gate.
That node now carries a wire load as well, and the hand run at ff passes at both
temperature ends with no miss.

15. The running ring's current onto vfix
----------------------------------------

In the clean-clone CI run of 5512f98 the loop bench at tt no longer locked: the counts
were right, but the phase error ran from −10 to −30 ps and stayed there (mean −29.9 ps
over the last 32 cycles), and vctrl fell steadily, 2.8 mV in the 0.43 µs run. A hand
run of the tuning deck at tt with the ring's vfix pin on its own source showed that the
running ring puts 31 to 37 nA into vfix (averages over 3 ns windows from 5 to 18 ns),
where the slow path's deck had taken the ring's gate current at an operating point with
the ring stopped (−0.05 to −0.12 nA into vfix at tt). Held, the preset reaches vfix
through the slow path's switch: the switch and replica together are 13.4 kΩ (a DC sweep
of the held slow block at tt), against 1.5 kΩ for the replica alone, which is how the
block decks drive vfix. vfix therefore settles 0.35 to 0.46 mV above the preset cell's
own point with a time constant of 1.3 µs on 100 pF, and the loop bench, which started
vfix at that point, tracked the drift for the whole run.

The loop bench now takes its presets twice: once at the preset cell's point, which finds
the ring's current onto vfix (35 nA at tt), then again with vfix where the held path
settles with that current (an operating point of the whole slow block). In the CI run
of d5771c8 the bench at tt then met the lock rule (1.94 ps largest, 0.76 ps mean over the
last 32 cycles), but the phase error was still rising 7.5 ps/µs at the run's end and the
model's replay settles at +8.3 ps, so this stands open as lock_settled. The current is
taken at the first pass's band and vctrl (17, 0.318 V) and the second pass moved them
(18, 0.385 V); whether vfix still moves in the run was not checked. The model
bench now takes the slow path's ring current (slow_leak) from the running ring at both
temperature ends, in the heating runs' band at vmid and the preset: 4.2 nA at 0 °C and
33 nA at 105 °C at tt, against the transconductor's 2 to 5 nA tail.

Two faults of the slow path's design follow, and neither is mended in this issue:

- Released, the transconductor can carry no more than its tail, so at 105 °C vfix runs
  up, the loop pulls vctrl down to the edge of its window and lock is lost. With the
  running ring's current in the model, both heating runs slip at every corner (hand runs
  of the model bench), the 10 mV supply step runs lose lock, and the heating rows
  stand in ``signoff/pending``. The cold starts still lock within the lock-time row,
  because the drift is slow against the 12 µs.
- The held preset settles with a time constant of 1.3 µs, against 0.2 µs of bias before
  band search, so a cold start from an empty capacitor searches on a vfix that is still
  moving.

The mend needs the slow path redesigned: the integrator's output must carry tens of nA
at low impedance without adding noise inside the loop's bandwidth on a node of about
20 times K_vco, and the preset must settle within the bias phase. A Miller integrator
whose amplifier drives vfix, with the amplifier's bandwidth held to tens of kHz and a
separate strong preset driver, is the candidate; its noise and the step at release need
a design review before it is built.


16. The DTC code's division on div_clk
--------------------------------------

The first cut of the logic computed the DTC code as round(G a / M) in one div_clk
period: a 15 by 10 bit multiply followed by an eight-step restoring division by M. In the
logic's first run through the stock flow, the synthesised netlist timed at the slow
corner before placement put 6.5 ns on that path against div_clk's 1.9 ns, the period at
the fastest band that band search visits divided by the smallest count, so the flow's
repair stood at −4.6 ns and could not close it. A pipeline would have needed five
stages, a lead accumulator and a G lagging by five updates.

The division now leaves div_clk. At a commit the logic forms K / M as a 0.16 binary
fraction and its remainder, four restoring steps a ref_clk cycle, and the div_clk side
keeps a / M in the same form next to the residue, exact through its own remainder. The
code is round(G f), a 15 by 16 bit multiply, which a synthesis of the multiply alone
times at 1.1 ns at the slow corner.
It differs from round(G a / M) by one code at most, only where G a / M lies within
G / 2^16 of a half code. The cocotb code sequences, the logic bench (0 failures, the
same 6 listed misses at ss; signoff sim of the logic bench on the working tree) and the
model's accumulator, which now holds the same fraction, agree with it. A commit takes
four ref_clk cycles longer, and one cocotb case that waited 400 cycles for centring,
less than a lock window after a band step that can land anywhere in the window, was
given 600.


17. Lock on a railed centring trim
----------------------------------

A logic run on the ss corner file at a band-boundary ratio reached LOCKED with the
sampler's trim at code 0, early 1 on every cycle, a mean phase error of −25 ps and G
9.5 % off. The lock rule asked only for an exact count and converged centring, and
centring can converge on a rail when the DTC's pattern still flips early now and then.
The trim-at-rail rule of the logic notes (section 2.8) now restarts acquisition after
a whole lock window with the trim at a rail, and gives up with the loop closed on a
second firing with no register write between, because at ss a restart re-holds vfix and
brings back the same lock point. The failures met while it was built are listed in the
table.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The unit test of the pattern at 20.001 ended its pattern after 92 edges
       instead of at least 512.
     - The test holds early at 1 through calibration to drive the LMS one way,
       which parks the trim on code 0. The new rule fired after a lock window and
       restarted acquisition in the middle of the pattern.
     - The test writes a lock window of 0xFFFF once calibration begins, so no window
       ends during its trace. The rule itself is tested on its own.
   * - The logic bench's check of a frozen G in the final state saw two G words.
     - It sampled from the first cycle of CAL_FAIL. lms_on is a flop and crosses to
       div_clk on two flops, so the LMS makes its last updates a few edges later.
     - G is judged from 8 cycles after the firing, and the logic notes give that
       figure.
   * - The six ss cold starts still fail. Three now end on the rule, two on the
       centring time-out, and one locks with the sampler off centre.
     - See the text below. The cause lies in the ss corner file, not in the logic.
     - Not mended here. The cases stay listed misses until the corner files come
       from converged block runs.

A trace of the five ss cold starts with the logic before the rule (hand runs of the
logic and the model plant, 9000 cycles each) splits the lock point into two parts.
The PFD and pump balance at the pump code chosen at ss lies at −11.5 ps (code 5),
−15.7 ps (code 6) and −19.0 ps (code 7), where code 3 gives −0.8 ps, because the
corner file's down current barely follows the code (8.2 to 8.8 µA over codes 3 to 7
while up runs from 6.0 to 8.6 µA). The slow path cannot hold vfix against the running
ring's current (section 15), so vctrl falls at 1.2 to 1.5 mV/µs, and the pump must
deliver the 17 to 20 nA that this takes, which adds −6.6 to −8.0 ps. The two parts add
to within 0.8 ps of the measured means of −19.6 to −27.1 ps, all past the trim's low
end of −18.9 ps. The ss cases fail as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Result and cause
   * - cold_ss_20.0
     - Band 11, code 5, lock point −19.6 ps. K = 0 leaves no DTC pattern, so early is 1
       on every cycle, centring never reverses and times out into CAL_FAIL. The rule
       does not act, because centring never converged.
   * - cold_ss_23.5
     - Band 6 with vctrl 70 mV below vmid, code 6, lock point −25.1 ps. At M = 2 the
       pattern at G0 = 76 is too small to flip early, and centring times out as at 20.0.
   * - cold_ss_25.001
     - Band 5, code 6, lock point −23.4 ps. Centring converges on the rail, the rule
       fires in calibration and restarts, and the case runs out of its 8000 cycles in
       the second acquisition.
   * - cold_ss_20.001
     - Band 11, code 6, lock point −22.9 ps. It locks with the trim at 0 and early 1 on
       88 % of the judged cycles. The decisions of 0 move the trim off its rail often
       enough that the rule has not fired by the end of the case, and the sampler
       check fails.
   * - cold_ss_25.6
     - Band 4 with vctrl 39 mV below vmid, code 7, lock point −27.1 ps. It reaches
       LOCKED, and the rule fires during the 300 cycles that the case runs on before it
       judges, so the case reads a new search.
   * - pattern_ss_25.001_far
     - As cold_ss_25.001 from G0 = 100. Both acquisitions fire in calibration, and the
       second firing ends in the final state within the case's 8000 cycles.

The logic bench's case at the ss band boundary nearest 22.8 (22.557, bands 7 and 8,
vctrl 86 mV below vmid after settling) reached LOCKED twice and then gave up as the
rule says. With settled pump tables (up and down within 1 % of each other at every
code) and the slow path's vfix currents taken from operating points, neither part of
the lock point is expected to remain.

18. The ring's pin currents and the convergence of transient figures
---------------------------------------------------------------------

The model's vctrl_leak and slow_leak were the mean source currents on vctrl and vfix of a
running ring in a trapezoidal transient at 2.5 ps (1.6 nA and 4.2 to 33 nA into the nets
at tt). The only DC path into either pin is the gate of its one device, and its
tunnelling is a few hundredths of a nA. Each edge of the foot puts about 200 µA of
displacement current through Nfix's gate (ss, 0 °C), and the solver's tolerance leaves
nA of it in a mean. At tt over 80 cycles the vfix mean was 18 to 24 nA at trap 2.5 ps,
−0.30 to 0.10 nA at reltol 1e-5 (1.25 and 0.625 ps) and −41 to −175 nA with Gear-2 at
1.25 ps and reltol 1e-5. The figures now come from operating points of each pin's device
alone at 40 bias points over one running cycle, averaged over the cycle: −0.005 nA on
vctrl and −0.035 nA (0 °C) and −0.078 nA (105 °C) on vfix at tt. Each run checks the
figure against the device's own tunnelling components averaged over the transient, and
the device alone against the stopped ring's pin current.

With these figures in the model, neither heating run slips at any corner (0 count
errors; the phase still moves 12 to 20 ps against the 2 ps row), and the cold starts at ss
lock (lock_time 10.55 µs, dtc_gain 1.99 %), in signoff sim runs of the model bench at tt,
ss and ff. The two faults of the slow path in section 15 that rested on the running
ring's current therefore stand on figures that were residue.

Three faults of the old measurement were found on the way:

- At 0 and 105 °C it started vfix at the preset of the corner's temperature, and vfix
  drifted toward the preset at the run's temperature (0.09 mV/ns at tt and 105 °C).
  Nfix's gate charge carried 16 nA of that drift through the pin. vfix now starts from
  the preset cell's own operating point at the run's temperature.
- The ring's foot takes about 5 ns to settle after the start, with a time constant of
  about 1.5 ns, and its displacement current in that time is −3 to −14 nA on vfix. The
  pin run now settles for 6 ns.
- The ring's operating point does not converge at reltol 1e-4 or below (tt, 25 °C,
  band 23), so a tight-tolerance run starts with uic from every node of an operating
  point taken at the default tolerance. That start settles about 0.14 % slower than the
  ring's own, which moves no pin current. The tuning deck's own reltol rerun was
  therefore left out of the convergence table, and started rows stand in for it.

The PFD and pump balance offset moved 0.07 ps when its largest step was halved from
2 ps, and Richardson extrapolation of the trapezoidal and Gear-2 pairs put it 0.10 to
0.12 ps above the 2 ps figure, the whole of its 0.1 ps tolerance. Its run now uses 1 ps
(PFD_STEP), where half the step moves it by 0.002 ps. Every other figure stayed within
its tolerance at half the step. Where Gear-2 moved a figure by more than its tolerance
(the ring frequency by 0.17 to 0.35 %, the pump's charge per unit skew by 1.1 %, the
sampler threshold at trim 32 and 63 by 0.26 and 0.34 ps), Gear-2 at half the step closed
at least half of the gap, so the difference is Gear-2's own error at that step.


19. The pump's code law and its table
-------------------------------------

The model's pump table was read 0.27 ns after each code step in a transient, while the
pump's mirrors need 6 to 12 ns, so the corner files held down currents of 9.4 to
10.2 µA at every code at tt. The table now comes from operating points, code by code,
up and down, at the hold levels vml, vmid and vmh (``blocks.pump_currents``), and the
block measurement fails when any code misses I(3)·(4 + k)/7 by more than 4 %, with I(3)
the mean of up and down at code 3 and vmid. ``blocks.py --pump`` rewrote the pump
fields of the three corner files in this way.

A fourth code bit was needed because the weakest ss settings sat at code 7. Added to
the first cut as an array device of 8 units, it gave up 5.93 to 25.69 µA and down 6.05
to 25.24 µA at tt and vmid over codes 0 to 15, from +4.2 % at code 0 to −8.5 % at
code 15 against the law (operating points, hand run). The table gives what was found
while the pump was mended.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The pump's current fell 6.8 % (up) and 8.5 % (down) below the law at code 15
       and rose up to 4.2 % above it at code 0 (tt, vmid).
     - Every code's current passed through the array and one or two mirrors, whose
       diode devices' Vgs rose with the code (pk from 0.22 to 0.32 V over codes 0 to 15)
       while the outputs' Vds was set by vctrl. The kit's nmos_lvt loses about 2.7 % of
       its current for 100 mV less Vds at any length: the array alone lost 3.6 % at code 15
       at l = 40 nm and 3.4 % at 80 and 160 nm. An always-on base switch and one switch
       fin for each unit moved the ends by under 1 %.
     - Every mirror now carries a fixed current, and the code switches whole units of
       the two output sources, 4 + k of 14 fins on the up side and of 9 fins on the down
       side, each behind its own switch. Over codes 0 to 15 at vmid the error is −1.0 to
       +0.4 % at tt, −1.6 to +1.1 % at ss and −1.3 to +0.5 % at ff, and at most 3.2 % at
       vml and vmh (up at ss and vmh, code 15).
   * - With up on at code 15 the dump node fell to 0.11 V against 0.35 V on out, and
       rose to 0.47 V with dn on (tt).
     - The dump buffer's tail carried 17 µA, less than the top code's 27 µA, so the
       buffer could not hold dump at out.
     - Rtail 3 kΩ gives 49 to 85 µA over the corners. dump now stays within 36 mV of
       out at code 15 and 17 mV at code 3 at every corner (it was 37 mV at code 3 at
       tt).
   * - Off code switches of slvt devices put 6.1 % of the law's current into code 0 at ss
       (up, vmid).
     - At 105 °C the off slvt switches leak enough to count at the low codes.
     - The code switches are lvt.
   * - With pk carrying 4.75 µA the pump took 16.7 ns to come within 1 % of its current
       after the hold's release at tt, against 6.7 ns before.
     - The output units put 410 fins of gate on pk, and its gm had not grown with them.
     - pk carries 9.5 µA on 98 fins. Release to 1 % takes 8.7, 16.6 and 8.6 ns at tt, ss
       and ff (6.7, 16.4 and 7.0 ns before), and a step from code 3 to 15 settles to 1 %
       in 4.6 to 5.9 ns (hand transients at a 20 ps step, averaged over sample pairs
       because trap alternates the source's current by ±0.5 %; not rerun at half the
       step). The settled transient at code 15 gives the operating point's current
       (26.956 against 26.951 µA at tt).
   * - offset_reach fell to 2.72 sigma (sigma 5.40 ps over the 24 seeds, signoff sim of
       offset_mc at tt) with 2-fin code switches and the 32-fin dump buffer.
     - The code switches and the units behind them put more capacitance on srcp and
       srcn, where the dump buffer's offset becomes charge at every edge. With one
       device at a time moved by its sigma, the buffer's four devices moved the lock
       point by 1.16, 1.16, 0.93 and 0.90 ps, twice as much as in the first cut, and the
       pump's devices together, in quadrature, by 3.47 ps against 3.03 ps.
     - One switch fin a unit, and the buffer's pair and mirror at 96 fins. The buffer's
       devices then move the lock point by 0.42 to 0.51 ps each and the pump's devices
       together by 2.68 ps. offset_mc gives 3.29 sigma (sigma 4.51 ps), a largest
       step of 0.398 LSB and no seed outside the trim.
   * - A read of the pump table from the log failed under signoff: a printed current
       ran into "Note:" in the middle of its line.
     - ngspice prints its source-stepping notes on stderr, unbuffered, into the same log
       as its buffered stdout.
     - The deck writes the currents to a file of its own.

The PFD and pump offset at code 3 that the block deck gives moved from +1.25, −0.78 and
+2.23 ps to +0.81, −1.94 and +1.95 ps at tt, ss and ff. At ss, up now exceeds down by
0.6 % at code 3, where down exceeded up by 0.2 % before, which accounts for about
0.4 ps of the change there. The up-to-down ratio (Npk2) is set at tt.

bandwidth_low. The model's loop analysis (``analysis.loop_over_bands``) on the corner
files with the final pump fields gives a least bandwidth at ss of 2.16 MHz at the old
gain target of 100. The sixteen codes let the target rise. Every target from 116 to 123
gives a least bandwidth of 2.59 MHz (ss), a greatest of 5.64 MHz (ss) and a least
margin of 57.1 to 57.6° (ff). At 124 to 126 the greatest is 5.99 MHz, from 127 to 129 the least
is 2.81 MHz with the greatest still 5.99 MHz, and at 130 the greatest is 6.16 MHz. The
reset target is 119, the geometric middle of 116 to 123. The least bandwidth at ss is
now set by band 5's local K_vco at the top of its acquisition range (1.10 GHz/V at
0.450 V, code 7), not by the code range.

At targets of 120 to 123 one logic bench case (cold start at tt and 23.5) counts
D = 16 and takes code 4 where 119 takes code 3, and the LMS then ends 2.34 % below its
target G after the shortest calibration, 512 updates (signoff sim of the logic bench at
120, hand runs at 123 and 116, which passed at 116). This is not mended.


20. The ring's pin currents in the loop bench
---------------------------------------------

The loop bench now measures the ring's current onto vctrl and vfix in its own runs,
averaged over whole VCO cycles, because the ring's ripple leaves an integration residue
on both gate nodes. The figures below are from hand runs at tt over the first 50 ns of
the settling run (355 VCO cycles from the second reference edge), with the bench's
presets (band 18, vctrl 0.3849 V, held vfix 0.3297 V).

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - ngspice's own current probe could not measure the ring's pins.
     - ``.probe I(...)`` in ngspice 45 reaches only instances at the deck's top level.
       The ring sits inside the top, and the probe of a nested instance is dropped
       with a warning ("Could not find the instance line").
     - The bench writes a copy of the top into its run folder with a 0 V source between
       each net and the ring's pin. The top itself is unchanged.
   * - With the ammeters the probe's ring ran at 7.99032 GHz against 8.00098 GHz on
       the plain top, and the reference moved by 1330 ppm.
     - Under ``uic`` the new pin nodes had no initial value and started at 0 V. At the
       first step the ammeter charged Nfix's gate from vfix's 100 pF, and the held
       driver (13.4 kΩ) restores vfix with a 1.3 µs time constant.
     - The pin nodes start at the preset vctrl and vfix. The probe's ring then read
       8.00085 GHz (16 ppm from the plain top), the filter's state at 50 ns agreed
       within 2 µV, and the phase error at each reference edge within 0.46 ps, which
       follows from the 16 ppm of reference period.
   * - The residue at the bench's step exceeds both tolerances: 1.53 nA onto vctrl
       against 1 nA, and 21.6 nA onto vfix against 1.8 nA, the current that moves the
       ring by 1 MHz through the held driver (K_fix 41.3 GHz/V, 13.4 kΩ).
     - The trapezoidal rule at a 2.5 ps largest step and the default reltol leaves a
       net charge on the gate nodes each cycle, as in the ring-only runs. A 2 ps step
       cut it only to 1.22 and 18.9 nA, a 1.25 ps step to 0.54 and 10.5 nA (first
       100 ns), and reltol 1e-4 to 0.15 and 1.6 nA but at three times the CPU, so no
       setting that fits the run's 40 CPU minutes meets the vctrl tolerance.
     - Not mended. The step stays at 2.5 ps. The stiff preset driver raises the vfix
       tolerance to about 80 nA at 300 Ω, and the vctrl residue (about 0.6 ps of
       static phase at the tt pump code, about 8.7 µA) stays open until the bench
       judges it against the ring's operating-point currents.
   * - The ring's frequency moved with reltol: the probe read 8.00085, 8.00516 and
       8.00902 GHz at the default, 1e-4 and 1e-5 (trap, 2.5 ps), and 8.00427 GHz at
       a 2 ps step.
     - The ring's period is not converged in reltol at a 2.5 ps step: it moved about
       1000 ppm from the default to 1e-5.
     - None in the loop bench, whose reference follows its own probe at each setting.
       Whether the ring runs of the block benches carry the same error was not
       checked.
   * - Under Gear-2 the pin currents read 27.3 nA onto vctrl and 337 nA onto vfix over
       the first 100 ns, while the filter's state at 100 ns stayed within 8 µV of the
       trapezoidal run. In a 50 ns Gear-2 slice the same sum read 340 nA onto vfix,
       but vfix fell 11.6 µV in 44.6 ns, a net −26 nA on 100 pF against the held
       driver's pull of about 35 nA, so the ring put about 10 nA onto it.
     - The bench takes each mean as the trapezoidal integral of the ammeter's samples,
       which is the charge delivered only under the trapezoidal rule. Gear-2 relates
       charge and current by its own formula, so the same sum is no charge.
     - The bench gives no pin currents under Gear-2 and prints the held vfix's change
       over the window in every run, which reads the residue's effect whatever the
       method.

The settling run on the fitted oscillator carries the ring's current onto vctrl as a
fixed source taken from a ring-only transient at the same 2.5 ps step (1.86 nA at tt), so
it reads 1.81 nA onto vctrl and inherits the same residue. In the transistor run started
in lock at tt the pins read 1.53 and 22.2 nA over its ten cycles, and the held vfix fell
5.3 µV, close to the 4.2 µV that the 13 nA between the presets' ring current
(35.2 nA, from the ring-only transient) and the loop's own gives on 100 pF in that time.


21. Restarts without a bias phase, and the LMS at M = 2
-------------------------------------------------------

A restart from a closed loop (a loss of lock, a first trim-at-rail firing or a failed
settling) went straight to SEARCH and held the slow path again there. vfix, the ring
foot's gate on 100 pF, then started from wherever the released slow path had left it,
up to about 30 mV from its preset, while the preset driver needs up to about 200 ns to
bring it back. The first count of the search began 9 cycles after the re-hold, so it
averaged 80 to 120 MHz of error, about one band step. Such restarts now pass through
BIAS (65 cycles, vctrl at vmid and slow_hold high), and the first count begins 74
cycles after the re-hold. A relock after a loss of lock at 25.6 on the tt corner file
takes 10.6 µs from lol to LOCKED in the logic bench, against 10.4 µs before. A restart
for D of zero or less, which comes from KVCO with the slow path still held, still goes
to SEARCH at once.

At gain targets of 120 to 123 the logic bench's cold start at tt and 23.5 takes pump
code 4 and ended with G 2.34 % below its target. A hand trace of every div_clk edge
showed that this is not a calibration that ends too soon. At M = 2 the code is 0 or
round(G / 2), which is 40 for every G from 79 to 81, a band 2.5 % wide, so the
decisions carry nothing about where G lies in it. The centring trim, stepping on every
edge, sat in a limit cycle of six edges (three up, three down, since a decision reaches
the trim two edges later), and that cycle correlates with the regressor, which
alternates every edge, by two updates in six. At code 4 this drift took G down through
the band during the 2^-4 gear to 79.0, where the code first changes, and G stayed
there for 3500 more updates in LOCKED. At code 3 the same drift ran the other way and
G ended near 81.0 (+0.1 %), so 119 passed by where the drift happened to point. No gear
or settling rule can mend this, because the band hides G from the LMS. The attempts
are listed in the table (hand runs of the logic bench and hand traces at 120, 123 and
116 on scratch copies).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Why it was not kept
   * - The code's rounding remainder carried to the next edge at all times, so the
       mean code is G a / M.
     - G 0.14 % off at 23.5 with code 4, and every case passed at 116, 120 and 123.
     - Each code can now be a whole LSB off, and the phase spread at the lock point
       rose from 0.86 to 1.84 ps at ss and 25.6 (1.95 ps at 123), against the 2 ps band.
   * - The remainder carried only while G is unsettled, with plain rounding in lock.
     - Calibration ended at 81.0 (+0.15 %).
     - The tracking LMS, on rounded codes again, drifted to 79.0 (−2.3 %) about 2900
       edges after LOCKED.
   * - As above, with centring stepping on half the edges at all times, picked by an
       LFSR.
     - Calibration ended 0.12 % low at 120, and G stayed between −0.33 and +0.19 %
       over 7450 edges in lock.
     - Centring and the pattern calibration became slower. cold_ss_25.001 and
       pattern_ss_25.001_far took 12.1 and 12.3 µs against the 12 µs row, and the
       early share at the lock point fell to 0.33.
   * - As above, with centring skipping one edge in eight at all times.
     - Calibration ended 0.08 % low at 120 and every logic bench case passed at 116,
       119, 120 and 123.
     - In lock G wandered to 2.36 % below its target within 3000 edges, because
       inside the band the rounded codes carry no signal and some correlation was
       left.
   * - One skip in eight until G has settled, one in two after.
     - Kept. See below.
     -

The kept mend carries the remainder until G has settled, and skips centring steps
where the low three bits of a 13-bit LFSR (period 8191, a prime) are all 0, or, once
G has settled, where its bit 0 is 0. In a hand trace at 120 calibration ended 0.08 %
low and G stayed between −0.46 and +0.19 % over 11469 edges in lock. The phase spread
at the lock point stays as before (at most 1.6 ps in the logic bench).
The tt cold start at 25.6 takes one more block of 64 updates to settle (725 cycles of
calibration against 645), and no cold start in the logic bench takes longer than
11.8 µs. In signoff sim runs of the model bench lock_time and dtc_gain read 9.38 µs
and 1.00 % at tt, 10.49 µs and 1.99 % at ss and 9.66 µs and 1.99 % at ff, and the
spur −58.8, −55.2 and −53.8 dBc. The same bench on the logic before the mend gave
9.38 µs, 0.32 % and −64.9 dBc at tt (hand run on a copy). The cause of the 6 dB worse
tt spur, still 23.8 dB inside the −35 dBc stretch row, was not examined, and ss and ff
were not run on the old logic. The case cold_tt_23.5_target_123 writes TARGET = 123 after START and fails
on the logic before the mend with G 2.34 % low.

The new unit tests of the bias phase first read 65 cycles to the first search count
instead of 74 after a restart that followed a K_vco count. The count's running flag
stays set after a count ends, so the tests now take a count as running only while the
count is also busy.

22. The PFD and pump's offset over the acquisition range
---------------------------------------------------------

The PFD and pump's balance offset was first taken at code 3 and vmid only, and the model
moved it to other codes and vctrl levels by the currents' mismatch alone. Balance runs
at the least and greatest code in use and at both ends of the acquisition range
(``blocks.py --offsets``) showed that the offset also follows the code, by 0.3 to
0.4 ps a code at every corner (tt, code 3: +0.88 ps at vmid, −0.75 ps at code 0 and
+3.15 ps at code 15). Before the change the offset ran from +0.50 to +1.26 ps at tt
(codes 2 and 4), −1.27 to +4.08 ps at ss (codes 6 and 11) and +0.95 to +1.81 ps at ff
(codes 1 and 3) over each corner's acquisition range. The table gives what was found.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The offset moved by 2.5 ps for each 10 ps of ref edge time (tt, code 3:
       −1.58, +0.88 and +3.43 ps at 10, 20 and 30 ps edges).
     - Each flip-flop is set through a two-device stack against a keeper, so it trips
       near 75 % of vdd. ref and fb reach the PFD with different edges.
     - Matched two-inverter buffers on both inputs. The offset now reflects the PFD
       and pump rather than the edges that drive them.
   * - At ss the offset rose by 4.3 ps from vctrl 0.236 to 0.458 V (code 11).
     - The sources' output conductance moves up against down by 35 to 40 % a volt,
       which the 52 ps reset overlap turns into offset.
     - A matching loop: a replica of the base units, up against down, held at sel by
       a small amplifier that adds up to about 1 µA into the down reference.
   * - With the matching loop alone the offset fell with vctrl by 10 to 15 ps a volt
       and rose with the code.
     - The steering switches' gate edges and the dump buffer's offset. Each edge
       shares the charge of srcp and srcn (about 2.6 fF) with out, at the dump
       node's level. One side switches one inverter ahead of the other, so dump
       moves by up to 23 mV while only one side draws from it.
     - 100 fF on dump, and the buffer's output load at 101 fins, which sets dump
       about 1 mV above out at vmid and centres the offset. Both are kept.
   * - Steering that makes before it breaks at both edges (dump switch from a gate
       of the stored state and a delayed copy) was tried and dropped.
     - The vctrl slope changed sign (+6 to +12 ps a volt) and the reset overlap fell
       to 24.9 ps at ff.
     - Not kept.
   * - A replica of every code unit, smaller or larger steering switches (3 and 2
       fins, 10 and 6 fins) were tried and dropped.
     - The full replica took the ss point at code 6 and 0.458 V to −1.25 ps, the
       small switches moved every point up by about 0.8 ps and the large ones
       steepened the vctrl slope to −14 ps a volt.
     - Not kept.
   * - One mismatch draw (seed 10) left the phase deck without an operating point
       once the PFD had input buffers.
     - The PFD's storage nodes are held only by keepers at DC.
     - The phase deck starts the PFD at rest by initial conditions, as the leakage
       run of offset_mc already did.

After the change the offset runs from −0.65 to +0.78 ps at tt (25 °C), −0.87 to
+0.93 ps at ss (105 °C) and −0.46 to +0.60 ps at ff (0 °C), from ``blocks.py --offsets``
on each corner file after ``blocks.py --pump`` had rewritten its pump fields. ss still
misses the ±0.8 ps aim at vctrl 0.461 V, by 0.07 ps at code 6 and 0.13 ps at code 11,
because the code still moves the offset by about 0.36 ps a code there. Every code's
current stays within 4 % of I(3)·(4 + k)/7 at vml, vmid and vmh. offset_mc at tt
gave a sigma of 3.72 ps (4.51 ps before), a reach of 3.99 sigma, a largest step of
0.384 LSB and no seed outside the trim, in 652 CPU seconds.

The sampler trim was to be widened to about ±18 ps, and every attempt failed the
step row at tt, so the first cut's bank stays. Gate lengths 25 % longer on every
trim device and on the fb path's copies gave +22.8 and −18.5 ps about the middle code
at ff with a 0.655 ps nominal step, but the step from code 31 to 32 went to −1.0 ps
at tt and mismatch seeds reached 1.33 ps (0.79 LSB) within nine seeds. Lengths 10 %
longer reached 3.58 sigma and a 0.858 ps step (0.51 LSB) within 14 seeds. Longer
top bits to mend the carries put 1.71 ps between codes 47 and 48. The binary bank's
carries cannot hold half an LSB over ±18 ps, so a wider trim needs a thermometer
coded top. With the smaller sigma, the first cut's ±15 ps (tt, least over the seeds)
already covers three sigma and the systematic offset above.


23. The slow path's preset driver
---------------------------------

The held preset settled with a time constant of 1.3 µs (section 15), so the preset now
reaches vfix through a T-switch whose middle node a follower holds at vfix while the path
is released. The first T-switch, left uncommitted, did not hold up when its release was
put through operating points. Its outer arm was an lvt transmission gate of 400 fins,
and on release the copy's feed opened, so rep fell to about 0 V and the outer NMOS sat at
zero gate drive. The kit's nmos_lvt leaks 1.0 nA a fin at ss and 2.5 nA at ff (105 °C,
Vgs = 0, Vds = 0.33 V), so about 0.4 to 1 µA ran into the middle node against a follower
tail of 16 to 40 nA, and the follower's l = 40 nm devices gave it 20 to 30 mV of
systematic offset. The slow bench at ss and 105 °C read −2.32 nA of leakage onto vfix,
against −0.41 nA for the first cut and −0.38 nA now, and the copy drew 1.4 mA while
held. An intermediate try with a PMOS-only outer arm and rep falling to 0 V settled in 192 to 196 ns at ss (0.1 and
0.05 ns steps, hand runs), too close to the 208 ns bias phase, because the PMOS's gate
drive while charging is only the preset, about 0.33 V.

In the kept driver the copy's gate is cut from its drain and grounded on release, so rep
rises to vdd, and the outer arm is NMOS only. Its gate then sits at least 0.25 V below
both of its ends over vfix's range. The inner arm's NMOS gate sits vfix below its
channel and its PMOS gate vdd − vfix above it. The follower uses l = 200 nm devices of
64 fins on a 60 to 150 nA tail. The driver's source is 32 copies of the block benches' preset cell in parallel (320 fins
on 420 Ω in all, about 0.9 mA at tt while held), so the held vfix and the benches' preset
are one circuit. The preset lies within 2.1 mV of the first cut's (ss, 105 °C). A single
copy of the whole size was tried in the benches' cell first. Under uic the internal nodes
of its 320 fins start at 0 V, and on a bare vfix of 100 pF it pulled vfix by 1.3 mV
within 3 ns at tt, against 3 µV for one small copy and 0.5 µV for the first cut's (hand
runs, every node started at its operating point).

The whole held slow cell shows the same effect through the switch's 1500 fins. Started
under uic at its operating point, vfix moved by 0.75 mV at 1 ns and 0.61 mV at 3 ns
(tt, 0 °C), and the driver brings it back with a time constant of about 10 ns. The vco
bench and the loop bench start the held cell in this way, so their first tens of
nanoseconds carry the move.

The transconductor's tail came from a V/R reference, and the crossover spread 2.7 times
from ss to ff (0.94 to 2.58 kHz), over the row at ff. The capacitor tracks R over the
corners, so a tail referenced to R cannot cancel the spread, and a constant-gm bias
would still leave the 1/RC term. The reference's diode was widened from 400 to 600 fins,
which scales the tail by 2/3 and centres the spread in the row. The crossover at ss is
now 0.65 to 0.68 kHz, where a 105 °C ramp in 1 ms leaves vctrl about 1.5 times as far
from vmid as at 1 kHz. The heating rows must be re-judged by the model bench on new
corner files.

The table gives the slow bench's figures (schematic, signoff sim of the slow bench on
9682209). The load is the largest current from vfix into the released driver and the
running ring's Nfix gate, at both ends of the range that the path needs, with the
follower's offset moved 3σ either way. That range runs from the need (drift plus half a
band step, times 4/3) below the lower of the two temperature ends' presets to the need
above the higher, 0.29 to 0.38 V over the corners. Settling is from 0 V to within
0.1 mV of the preset, identical at 0.1 and 0.05 ns steps at every point.

.. list-table::
   :header-rows: 1

   * - Point
     - Drive (Ω)
     - Settling (ns)
     - Load (nA)
     - Crossover (kHz)
     - Held power (µW)
   * - ss, 0 °C
     - 134
     - 141
     - 0.27
     - 0.65
     - 434
   * - ss, 105 °C
     - 137
     - 142
     - 0.40
     - 0.68
     - 459
   * - tt, 0 °C
     - 93
     - 84
     - 0.26
     - 0.98
     - 612
   * - tt, 105 °C
     - 101
     - 88
     - 0.39
     - 1.06
     - 643
   * - ff, 0 °C
     - 68
     - 50
     - 0.27
     - 1.65
     - 882
   * - ff, 105 °C
     - 76
     - 53
     - 0.36
     - 1.80
     - 919

The limits are 208 ns (65 reference cycles) and 1.4 nA, and the bench fails when either
is missed. The load at the transconductor's own output limits is not bounded. At 0.6 to
0.65 V the inner PMOS and Nfix's gate alone (2 to 3 nA) exceed 1.4 nA, and the load
reached 58 to 66 nA at ss and ff, 105 °C (hand runs), so the path is specified only over
the range that it needs.


24. Integration settings of the loop bench's judged cycles
----------------------------------------------------------

The loop bench judges the ring's pin currents over its last 32 reference cycles against
the ring's operating-point currents and fails the run as unconverged when either lies
outside its tolerance: 1 nA on vctrl, and on the held vfix the current that moves the
ring by 1 MHz through the held driver. At tt the bench measures K_fix at 48.2 GHz/V at
the loop's band and the held driver at 13.4 kΩ from operating points, so the vfix
tolerance is 1.55 nA. The operating points give −0.003 nA onto vctrl and −0.043 nA
onto vfix.

Integration settings were first compared in one short run at tt, which pauses the
deck's own transient and resumes it with new options (a ``tran`` command keeps the
options it started with, so the deck runs its ``.tran`` with ``run``). The pin
currents were averaged over 50 to 130 VCO cycles after each change, and CPU is given a
simulated nanosecond.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Options (trap, 2.5 ps largest step)
     - vctrl residue
     - vfix residue
     - CPU
   * - Default
     - 0.74 to 1.43 nA
     - 9.0 to 17.4 nA
     - 3.0 to 3.7 s
   * - reltol 2e-4, trtol 35
     - 0.004 nA
     - 5.3 nA
     - 5.4 s
   * - reltol 1e-4, trtol 70
     - 0.15 nA
     - 1.96 nA
     - 7.6 s
   * - reltol 1e-4
     - 0.14 nA
     - 1.48 nA
     - 9.5 s
   * - reltol 5e-5, trtol 140
     - −0.04 nA
     - 1.40 nA
     - 8.9 s

The residue follows reltol far more than trtol (reltol 1e-4 read 1.96 nA onto vfix with
trtol 70 and 1.48 nA with the default 7), so it comes mostly from Newton's tolerance,
and trtol can rise as reltol falls to keep the steps near the default's. The vfix
residue levels out near 1.4 nA, within 10 % of its tolerance behind 13.4 kΩ.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - With the judged cycles at reltol 2e-4 and trtol 35 from three cycles before
       them (signoff sim at tt, 25 °C), the run read 0.26 nA onto vctrl and 3.34 nA
       onto vfix and failed as unconverged, in 31.2 CPU minutes.
     - The vfix tolerance behind the 13.4 kΩ driver needs reltol 5e-5 or less, which
       costs about 8.9 s a nanosecond.
     - Open. The preset driver of about 200 Ω (T3) raises the tolerance to about
       100 nA, where reltol 2e-4 meets both pins.
   * - In the same run the phase error, −9.2 ps at 300 ns, ran to −18.2 ps at 400 ns,
       with a mean of −17.0 ps and a drift of −5.4 ps over the judged cycles.
     - The ring's frequency is not converged in reltol (section 20: the probe moved
       540 ppm from the default to reltol 1e-4), so the change of options at 317.8 ns
       is a frequency step, which the slow loop meets as a phase ramp.
     - The options are kept for the whole run. See below.
   * - With reltol 5e-5 and trtol 140 from the same switch (hand run at tt), the pins
       read 0.21 and 1.35 nA and the run converged in 38.8 CPU minutes, but the phase
       error ran from −9.2 ps at 300 ns to −42.2 ps at 400 ns, with a drift of
       −21.6 ps over the judged cycles.
     - As above, with a larger frequency step for the larger change of reltol.
     - As above.
   * - The 10 ps step had not settled at 300 ns on the default options: −9.9 ps at the
       start, −8.8 ps at 100 ns, −7.3 ps at 200 ns, −9.2 ps at 300 ns, so the run could
       not lock within 0.43 µs whatever the options.
     - Not examined. The presets gave band 17, K_vco 2.88 GHz/V and pump code 2, and
       the model's replay of the same run differs by 197 % of the step.
     - Open.
   * - With reltol 2e-4 and trtol 35 for the whole run (hand run at tt), the loop
       settled (−5.5 ps at 100 ns, −0.68 ps at 200 ns, −0.25 ps at 300 ns), with every
       count right, a largest error of 2.32 ps, a mean of 1.33 ps and a drift of
       0.61 ps over the judged cycles. The pins read 0.23 and 3.55 nA, so the run failed
       as unconverged, and it took 46.2 CPU minutes against 40.
     - The vfix tolerance behind 13.4 kΩ, as in the first row. The default reltol's
       trajectory is itself unconverged (−8.8 ps at 100 ns against −5.5 ps), which
       the half-step and Gear-2 runs of the first 0.1 µs at the default reltol (1.47
       and 1.41 ps largest phase difference) do not show.
     - Kept as the bench's options. Open: the vfix tolerance until the 200 Ω driver
       lands, the 2 ps band by 0.32 ps, and the run's CPU.


25. Loop rows of the model on converged corner files
----------------------------------------------------

The corner files were written again by the model bench at tt, ss and ff (hand runs on
2c31254, schematic) once the pump's matching loop, the PFD's input buffers and the
T-switch preset were in. The rows of the model bench read as follows.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - bandwidth_low
     - ≥ 2.5 MHz
     - 3.55
     - 2.27
     - 4.04
   * - bandwidth_high
     - ≤ 6 MHz
     - 5.49
     - 6.08
     - 5.69
   * - phase_margin
     - ≥ 50°
     - 61.2
     - 59.4
     - 57.7
   * - lock_time
     - ≤ 12 µs
     - 9.48
     - 10.43
     - 9.65
   * - dtc_gain
     - ≤ 2 %
     - 1.90
     - 1.63
     - 1.94
   * - heating
     - ≤ 2 ps
     - 5.14
     - 16.83
     - 1.31
   * - heating_counts
     - 0
     - 0
     - 0
     - 0
   * - heating_bandwidth_low
     - ≥ 2.5 MHz
     - 2.20
     - 1.72
     - 2.81
   * - heating_bandwidth_high
     - ≤ 6 MHz
     - 12.6
     - 10.3
     - 12.1
   * - heating_phase_margin
     - ≥ 50°
     - 54.1
     - 50.8
     - 50.96

Before these changes the same bench (signoff sim runs on 8b2e331, with the ring's pin
currents already from operating points) gave bandwidth_low 2.59 MHz and bandwidth_high
5.63 MHz at ss, and heating 5.36, 9.98 and 2.68 ps at tt, ss and ff. Three things moved.

- At ss the least bandwidth now lies at band 4 with vctrl at 0.228 V, where the local
  K_vco is 0.89 GHz/V at code 7, and the greatest at band 6 with vctrl at 0.313 V,
  1.55 GHz/V at code 13. Their ratio, 2.68, is past the 2.4 that the two rows leave,
  so no gain target meets both at ss. The ss tuning law's local K_vco spreads over the
  vctrl range that acquisition can leave, as in section 7. Why the spread grew from
  2.2 to 2.7 with the new preset (0.318 V at ss against 0.316 V) has not been traced.
- The slow path's crossover at ss fell from 0.95 to 0.65 kHz when its tail reference
  was scaled to bring ff under 2 kHz (section 23). On the 1 ms heating ramp vctrl now
  leaves vmid by up to 129 mV at ss (41 mV at tt, 15 mV at ff), and the phase follows
  the pump's offset over that vctrl span. At ff, where the ramp error is smallest and
  the matching loop removed most of the offset, the heating row is met.
- The heating runs lock at one temperature end and keep that end's pump code to the
  other (codes 2 and 15 at tt, 0 and 9 at ss, 2 and 11 at ff). The pump currents of the
  two codes differ by 2.5 to 3.3 times, the ratio of the ring's K_vco at the two ends
  as the code rule counts it, so a code chosen at one end gives 10 to 13 MHz at the
  other, or too little. No single code covers that
  with the two bandwidth rows. Holding the bandwidth through heating needs the code to
  follow the ring in lock, which changes the plan's logic and needs a reviewer's
  reading before it is designed. It was not attempted in this release.

These rows stand in ``signoff/pending`` with the figures above. No new attempt was
made on them after the converged figures, so none of them is put forward as out of
reach.

The logic bench's case cold_tt_23.5_target_123 checks first that the tt corner file
gives pump code 4 at the gain target 123, the code at which the carried rounding of
section 21 was found to matter. On the regenerated tt file it gives code 3, so the case
fails its premise while the logic locks with G 0.13 % off. It stays in as a listed
miss. A case at a target that gives code 4 on the new file was not added in this
release.

Two benches stopped once the PFD had input buffers. The DTC noise deck holds the DTC's
nodes at their crossings, so fb sits near vdd/2 and drives the PFD's fb buffer and
flip-flop through their high-gain points, and its operating point failed at tt and ss.
A node set on the ref buffer, which ref holds low, mended tt, and at ss the deck is run
again with gmin stepping when the first run fails. The loop bench's settling run at ff
stopped on a time step at 13.9 ns, because under uic the buffers' nodes started at 0 V.
They now start idle with the PFD's other nodes.

In the clean-clone CI run of 4f68ff4 the whole tt run at reltol 2e-4 and trtol 35 did
not finish within the loop bench's 60 minutes on the merged design, and CI took 73
minutes and 249 CPU minutes. The tt run now uses ngspice's own tolerance, which keeps
CI inside its budget, and the pin check fails it as unconverged, so power and
lock_typical have no value until the run's cost comes down. The pause before the judged
cycles, which had been kept as an option of the bench, was removed, since a change of
tolerance during the run steps the ring's frequency (section 24).


26. Bands at ss with R and C 20 % low
-------------------------------------

At ss devices, 0.665 V and 105 °C with every R and C at ×0.8, one of the crossings that
the specification's ranges allow, bands 16 and 15 left a gap near 7.77 GHz. A signoff
sim of the vco bench at ss on bca11d2, with that point added as rows, gave an overlap
of −6.15 % and coverage ending at 7.75 GHz, with the preset at 0.342 V, so ratios near
24.87 could not lock there.

The T-switch driver had replaced the preset cell, and the new cell fed its diode through
a resistor alone (13.44 kΩ, without the earlier feed switch). The ring's current is
bounded by its pull-ups, while the copy's current follows 1/R. With weak devices and
R 20 % low the copy runs dense, Nfix carries most of the foot current, and each band's
span over the vctrl window (0.203 GHz) falls below the band step (0.21 to 0.22 GHz).
``make crossings`` had run once, on d372c89, before that change, and CI's vco bench ran
at tt, ss and ff alone, where the bands still overlapped. The crossing's bands rows now
run at ss on every landing.

The copy is now fed through an always-on PMOS in series with the resistor, so part of
the feed's drop follows the pull-ups' strength. Three feeds were run, each with the vco
bench at the crossing and the model bench at ff (schematic, hand runs):

.. list-table::
   :header-rows: 1

   * - Feed
     - Preset at the crossing (V)
     - Overlap at the crossing
     - heating_phase_margin at ff
     - Kept
   * - 3 fins, 10 kΩ
     - 0.326
     - 34.7 %
     - 48.4°
     - no
   * - 4 fins, 11.5 kΩ
     - 0.329
     - 29.4 %
     - 48.1°
     - no
   * - 4 fins, 11 kΩ
     - 0.330
     - 25.4 %
     - 50.8°
     - yes

The first two met the bands but took heating_phase_margin at ff under its 50°, where it
had been 51.0°. That figure does not move monotonically with the preset. It follows the
band and pump code that the heating case lands in at each end, so it stays within a few
degrees of its limit and was judged on each feed. The kept feed leaves tt's preset at
0.329 V and lowers ss's from 0.318 to 0.314 V.

With the kept feed the model bench's bandwidth at ss lies at 2.72 to 5.76 MHz, inside
both bandwidth rows, where it had been 2.27 to 6.08 MHz (hand runs that wrote the corner
files on 61c0f78). ``make crossings`` then ran the vco, slow, model and dutycheck
benches again on 61c0f78. The bands overlap by 25.4 % or more at every crossing, and
the slow path's rows hold at each. The model bench stopped at three crossings on causes
that the preset does not touch (a time step in the DTC noise deck at ss_cold and in the
tuning run at ff_hot_low, and the pump law at vmh at ss_rc_low). They stand under
crossings in the pending list.

The mend costs the loop bench its lock at ss. With the preset alone the settling run at
ss ended 2.292 ps largest against 2, where it had been 1.713 ps (hand runs of the loop
bench on the two designs, section 27), with the mean error moved from +0.46 to −0.58 ps
by the lock's new vctrl. Within a 2.8 ps pattern that came from the bench's preset G,
that offset took ss out of the 2 ps band. Section 28 gives that cause and its fix, after
which the settling runs at ss and ff lock with this feed.

27. Stability of the pump's matching loop
------------------------------------------

The pump's matching loop (section 22) oscillated at ff. The cp_loop bench opens it at
Npinj's gate with a source in series, so DC stays closed, and reads the phase margin of
T = −v(actl)/v(gate) with the pump idle at code 3 and vctrl held at 3 to 11 fourteenths
of vdd, at both temperature ends and at 0.665, 0.70 and 0.735 V. With Ccomp at 100 fF
from actl to vdd the least margin was −7.42° at ff (0 °C, 0.70 V, vctrl 0.25 V,
crossover 136 MHz), 1.70° at tt and 9.58° at ss, both at 0 °C (signoff sim runs of
cp_loop on d3903db, schematic). Every corner missed the 45° row.

The loop gain is highest cold and at low vctrl, where Npinj carries the most current,
and its crossover lay at 84 to 139 MHz. Ccomp left actl's pole too close to it, and two
more poles sat there, near 100 and 130 MHz at ff and 0 °C: nk, which carries the gates
of every down source and the replica (about 270 fins at 1 µm), and rep, the replica's
high-impedance node. In a hand transient at ff, 0.735 V, 0 °C and vctrl 5/14 of vdd
(trap at 2 ps), one reset pulse of the PFD grew on actl into a limit cycle of 23.4 mV
peak to peak within 210 ns (2.7 mV on nk). With a pulse every 3.2 ns the charge per
period varied by 0.037 ps rms at 10 µA over the first 100 ns, and the cycle was still
growing. The offset benches average the charge over cycles, so none of them showed it.

The table gives each attempt's least margin from hand runs of the bench's deck on a copy
of the pump. The first three were run at ff alone, where the margin is least.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Compensation
     - Least margin
     - Result
   * - Ccomp 500 fF
     - 39.4° (ff)
     - Not kept. The crossover fell only to 54 MHz, still near the nk and rep poles.
   * - Ccomp 1 pF
     - 58.8° (ff)
     - Not kept. Ten times actl's slew time for less margin than the fix.
   * - 150 fF from actl to srnr, the source of the replica's down cascode
     - −89.7° (ff)
     - Not kept. The crossover rose to 220 MHz at low vctrl.
   * - Ccomp with a series resistor: 200 fF and 15 kΩ, 300 fF and 6 or 10 kΩ,
       400 fF and 5, 7 or 12 kΩ
     - 51.6°, 49.5°, 59.9°, 56.8°, 63.7°, 71.6°
     - 400 fF and 10 kΩ taken, between these.

Ccomp was first made 400 fF to vdd, reached from actl through Rcomp, 10 kΩ. Ccomp
keeps actl dominant, and the zero at 1/(2π·Rcomp·Ccomp) gives back the phase that nk
and rep take near crossover. Its least margin was 81.87° at tt, 89.11° at ss and 70.40°
at ff (signoff sim runs of cp_loop on d4cc7c9, schematic). A single pulse then left
0.016 mV on actl and nothing measurable after 30 ns. The resistor sits at actl and the
capacitor at vdd. The other order gives the same loop gain, but in a uic transient it
kept trap's step-to-step alternating residue in Npinj's current (135 nA against 26 nA at
ss and 105 °C) with every node steady.

The loop bench then moved with it. The clean-clone CI run of 5b4e818 gave 2.054 ps
largest at ss, no longer locked, and model_agreement 116.4 % at ss and 22.25 % at ff.
Hand runs of the loop bench at ss and ff separated the two changes of that run, the
preset mend of section 26 and this compensation, against 33a7b7c:

.. list-table::
   :header-rows: 1

   * - Design
     - ss largest (ps)
     - ss model_agreement
     - ff largest (ps)
     - ff model_agreement
   * - 33a7b7c, before both
     - 1.713
     - 109.06 %
     - 2.51
     - 16.53 %
   * - preset mend alone
     - 2.292
     - 94.14 %
     - 2.497
     - 19.93 %
   * - 400 fF and 10 kΩ alone
     - 1.936
     - 132.60 %
     - 2.452
     - 17.64 %
   * - both, 400 fF and 10 kΩ
     - 2.054
     - 116.4 %
     - 2.692
     - 22.25 %
   * - both, 300 fF and 10 kΩ
     - 2.134
     - 115.08 %
     - 2.597
     - 22.10 %
   * - both, 200 fF and 15 kΩ
     - 2.223
     - 110.90 %
     - 2.54
     - 21.68 %

The larger capacitor slows the matching loop's start from uic (Npinj settled in 105 ns
at tt and 138 ns at ss, against 63 and 35 ns), and the settling run starts the pump
that way, so its phase error at 100 ns grew from −2.8 to −9.3 ps at ss. The last row is
kept, because it leaves the listed figures (109.2 % at ss, 2.50 ps at ff) nearest to
where they stood. Its least margin is 61.7° at tt, 67.8° at ss and 51.75° at ff, and
47.95° at ff with doubled wire loads (signoff sim runs of cp_loop on d4a50e1). The loop
bench's start from the pump's own operating point followed (section 29).

Nothing at DC moved. The pump table at vml, vmid and vmh and its law, the PFD and pump
offsets over each corner's acquisition range (``blocks.py --pump`` on copies of the
corner files and ``blocks.py --offsets``) and the cp check deck at tt agree with the old
pump within their last printed digit. offset_mc at tt gives a sigma of 3.723 ps, a reach
of 3.989 sigma, a largest step of 0.384 LSB and no seed outside the trim, against 3.723
ps, 3.988 sigma, 0.384 LSB and none before (signoff sim runs on d4cc7c9 and d3903db, 695
and 712 CPU seconds), with the 400 fF compensation. A series R and C carries no DC
current, so the kept compensation moves no DC figure either, and offset_mc was not
rerun on it by hand. The model bench was not run on either compensation, since its pump
figures are DC.


28. The loop bench's preset DTC gain
------------------------------------

After the preset mend of section 26 the settling run at ss ended 2.22 ps largest
against the 2 ps band (section 27). Over its last cycles the phase error at each code
followed the DTC code table of the same bench: with G at its preset of 62.88 codes,
the table's delay less the ideal one at codes 0, 13, 25, 38 and 50 gave 0, +1.69,
+1.28, +2.83 and +2.29 ps, and the run's mean error at the same codes lay 2.14 ps below
each of these, a correlation of 0.9999 (hand run of the loop bench at ss on d4a50e1,
schematic). The same held at ff (0.9995). The preset mend had moved the pump's offset
in that run by about −1 ps, from +0.46 to −0.51 ps mean (vctrl at lock 0.273 to
0.337 V, pump code 8 to 7), which took the worst code out of a band that the 2.83 ps
pattern left no room in.

The pattern was set by G. The bench took G from a DTC deck of its own, driven by a
500 Ω source with 15 ps edges, while the model's target G, to which calibration is
held, comes from the code table that drives the DTC through two inverters of the
retimer's output size. At ss the old deck gave 62.88 codes and the code table 61.50,
2.2 % above the target and beyond the 2 % that dtc_gain allows calibration; at ff 81.25
against 80.17. The bench now takes G from the code table, by the model's own rule, and
runs that table once a corner for both uses.

.. list-table::
   :header-rows: 1

   * - Corner
     - G (codes)
     - Largest and mean error, last 32 cycles (ps)
     - Lock
     - model_agreement
   * - ss, old deck (d4a50e1)
     - 62.88
     - 2.223, −0.511
     - 0
     - 110.90 %
   * - ss, code table (2811587)
     - 61.50
     - 1.521, −0.639
     - 1
     - 110.92 %
   * - ff, old deck (d4a50e1)
     - 81.25
     - 2.54, 1.273
     - 0
     - 21.68 %
   * - ff, code table (2811587)
     - 80.17
     - 1.844, 1.413
     - 1
     - 21.38 %

All four are hand runs of the loop bench (schematic; settling run on the fitted
oscillator and divider, and the transistor run started in lock with every count right
and a correction of the right sign). The runs on 2811587 took 22.2 and 31.2 CPU
minutes. The pump's offset is unchanged by the fix, so ss keeps 0.48 ps of room and ff
0.16 ps. model_agreement did not move, since the model replays the transistor run with
the same G.


29. The pump's start in the run started in lock
-----------------------------------------------

After the compensation of section 27 and the preset G of section 28, model_agreement at
ff stood at 21.38 % against 20 % (hand run of the loop bench at ff on 130e637,
schematic; 21.40 % in the clean-clone CI run of 130e637). The side that moved was the
transistors'. Over the first five replayed cycles their phase error stayed between
−10.4 and −10.8 ps, where the model's recovered by about 0.4 ps a cycle, and the
difference grew to 2.14 ps at the tenth replayed cycle before it fell.

The cause was the start of the pump's matching loop. The loop deck starts from uic, so
every node of the pump rises from 0 V with the bias cell at en, 1 ns into the run. The
matching loop's amplifier then slews Ccomp from its 0.7 µA tail, and Npinj adds too
little current to the down reference until Ccomp reaches its operating voltage. Decks
of the bias cell and the pump alone, idle at the preset code with out held at the preset
vctrl, put nk 5.3 to 6.0 mV low at 20 ns and settled nk and rep after 39, 60 and 80 ns
at ff, tt and ss. The run started in lock has its first reference edge at 2.9 ns, and
its replay spans 5.4 to 53 ns, so its down sources ran weak through most of it. The
model holds the pump at its operating point.

Three starts were tried, each in hand runs of the run started in lock and its replay
(the loop bench's ``short_check`` and ``replay_check``, without the settling run).

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Start
     - model_agreement at ff
     - Result
   * - Every named node of the pump and the bias cell at its operating point, and vdd
       at its value, under uic
     - 166.29 %
     - Not kept. The devices' internal drain and source nodes, which ``.ic`` cannot
       name, start at 0 V and kicked the gates at the first step (pk to 1.03 V, sel to
       0.95 V), and sel then drove 0.2 to 0.3 µA into vctrl through Rsel. The
       correction took the wrong sign.
   * - The operating point of the whole deck (a transient without uic)
     - none
     - Not kept. The operating point did not converge: gmin and source stepping failed
       and the transient operating point stopped at the vctrl clamp's switch, with
       rshunt at 1 TΩ as well.
   * - Ccomp alone at its operating voltage
     - 17.37 %
     - Kept.

The kept start gives the compensation node ``zero`` its voltage from an operating point
of the pump at rest at the preset code and vctrl, the leakage deck's bias cell, PFD and
pump, less vdd: under uic the supply's node starts at 0 V too, and its step at the first
time point lifts Ccomp's far end. d857eb7 drove the pump's inputs from ideal sources
instead, which gives zero within 15 µV of it at each corner. The rest of the pump still
powers up with the bias cell at en. Alone it then settled after 18, 23 and 32 ns at ff,
tt and ss, against 39, 60 and 80 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - model_agreement, uic start (CI of 130e637)
     - Ccomp at its operating voltage (d857eb7)
     - The same at half the step, 1.25 ps
   * - tt
     - 30.49 %
     - 9.30 %
     - 14.96 %
   * - ss
     - 111.34 %
     - 71.69 %
     - 69.65 %
   * - ff
     - 21.40 %
     - 17.37 %
     - 15.10 %

The runs on d857eb7 are hand runs of the run started in lock and its replay
(schematic), with every count right, the correction of the right sign and the pin
residues within their tolerances at each corner; power at tt is 4.185 mW, as before.
At tt and ff the difference now grows towards the window's end, with the transistors
ahead of the model, to 0.93 and 1.74 ps at the last cycle (1.50 and 1.51 ps at half the
step, where the probe's ring moved by 0.06 % at tt and 0.03 % at ff).
At ss the transistors' phase error stays at −10.4 to −11.7 ps over the whole window,
while the model's returns to −4.0 ps; that is not traced, and model_agreement stays
pending at ss. The settling run has its own deck, which still starts the pump from uic;
its lock figures are taken 0.4 µs later and are unchanged.
