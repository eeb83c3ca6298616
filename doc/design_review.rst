Design review
=============

The plan was reviewed before design work began, and a second reading of the plan and the
specification raised six more cases. This table keeps each finding with its severity, the
fix taken, and the test or run that covers it. A finding whose test comes with a part not
built yet says so, and that part stands in ``signoff/pending``.

1. First review
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At 1.6 times nominal loop gain the bandwidth passes 6 MHz at every corner.
     - Serious
     - I_cp of 19 uA with a 3-bit trim in steps of 1.15, chosen from K_vco measured at
       band search, keeps the loop gain within 0.70 to 1.50 times nominal.
     - ``tests/test_loop_math.py`` computes the bandwidth at 1.45 and 1.6 times nominal
       (5.47 and 6.03 MHz). The model bench sweeps the bands, the ratios and the corners
       (bandwidth_low, bandwidth_high; bandwidth_low unmet at ss, listed). Note that the computed first cut is a crossover of
       2.52 MHz and a bandwidth of 3.79 MHz, and 1.6 times gives 6.03 MHz rather than the
       6.3 to 6.4 MHz first quoted; the conclusion holds.
   * - R2
     - A noiseless run locks where charge balances, 1 to 3 ps off the sampler's
       threshold, so early is constant and the LMS and the lock test stall.
     - Serious
     - A centring loop on a 6-bit delay trim of the sampler's ref input (built in the
       sampler, +-8 ps); lock needs converged centring.
     - The sampler's trim is in ``circuits/bbpd.sp``, the centring in the logic with its
       logic bench cases (every cold start centres before the LMS, and
       ``cal_fail_sampler_stuck``), and the trim's reach in offset_mc.
   * - R3
     - At K = 0 or with an unreduced K/M the LMS regressor has a mean, and pairing early
       with the next residue flips the correlation.
     - Serious
     - K/M reduced by their gcd at commit, K = 0 gives code 0, the indices corrected.
     - cocotb cases in ``tb/test_doura_ctrl.py``: 25.6 written as 3/5 and as 6/10 give one
       sequence, and K = 0 gives code 0. The logic bench's cold starts at 20.0, 23.5,
       25.001, 20.001 and 25.6 (written unreduced at ss and ff) reach LOCKED with G on
       target.
   * - R4
     - A fixed LMS step cannot reach a gain between 39 and 113 codes within 12 us.
     - Serious
     - Geared steps 2^-2, 2^-4, 2^-6 from G0 = 76.
     - The model bench's lock_time and dtc_gain rows (met at tt and ff; missed at ss,
       where the slow path's fault of P11 sets the figure, listed).
   * - R5
     - Five band bits leave a gap at ss.
     - Serious
     - Six band bits, span about 4.2 to 12 GHz at tt.
     - The vco bench at every corner, at 0 and 105 C (bands rows).
   * - R6
     - Band search can keep a band that cannot reach the target.
     - Serious
     - vwin flags vctrl outside its window, the band steps, then the search restarts,
       then search_fail.
     - The comparators are in ``circuits/vwin.sp``, the band step in the logic, with the
       cocotb case ``window_steps_band_then_restarts_search`` and the logic bench case
       ``band_reach_search_fail``.
   * - R7
     - The duty-cycle corrector stops anywhere inside its comparator's offset.
     - Serious
     - Auto-zero and a 5-bit offset trim on the comparator, a 20 ns detector and a 6-step
       search.
     - The trim and auto-zero are in ``circuits/dcccmp.sp`` and ``circuits/dccdet.sp``,
       the search in ``rtl/doura_dcc.sv`` with its logic bench cases. The duty bench met
       the row in hand runs but is not in CI (duty and duty_mismatch listed).
   * - R8
     - The loop bench was too short, and reset would overwrite its presets.
     - Serious
     - A preset entry mode, a 32-cycle lock window, and the CPU time measured on a 50 ns
       slice first. The run was later cut to 0.43 us after a 10 ps step (L1, L3).
     - The loop bench at tt (``benches/loop.py``) prints its CPU time per simulated
       nanosecond and the phase error at 0.1, 0.2, 0.3 and 0.4 us.
   * - R9
     - CI does not fit 30 minutes.
     - Serious
     - The loop bench sets its own minutes, faults are aimed at short benches, and the CI
       log gives each bench's time.
     - The CI log.
   * - R10
     - The power row cannot hold the logic, which runs in Icarus.
     - Moderate
     - loop.power_mw is the analog blocks' power. The datasheet adds the logic's power
       from its routed netlist.
     - The datasheet's power table (section 11): 3.68 mW of analog blocks and 1.40 mW of
       routed logic from the flow bench.
   * - R11
     - A DTC index fault would not move the spur row.
     - Moderate
     - Aim the planted logic fault at a row that it moves.
     - The fault ``fault-logic`` pairs the LMS with the next residue and fails
       logic_bench; the DTC's own fault was not planted.

2. Second review
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Locked at ss and 0 C near vdd/2, the ring slows as the die heats to 105 C and the
       band's window may not hold the drift.
     - Serious
     - A hand run of the vco deck at ss showed the case: band 4 at 0 C gives 8.0 GHz
       with 310 MHz to spare, and the ring falls 681 MHz by 105 C. The slow path on
       vfix (section 5, P1 and P2) has the range: its reach is 2.08 or more of the drift
       plus half a band step at every corner and end (CI run of d5771c8). Not closed:
       released, the path cannot carry the running ring's current onto vfix (P11), so
       the heating runs lose lock; listed.
     - slow_reach and slow_crossover (slow bench); the model's heating runs
       (heating and heating_counts unmet, the heating loop rows without a value, listed in
       ``signoff/pending``).
   * - S2
     - At a ratio near an integer (25.001) the residue repeats inside the loop bandwidth
       and the LMS cannot see the gain error.
     - Serious
     - Near-integer ratios are calibrated with the accumulator held at zero and the
       counts N - 1 and N + 1 alternating (the pattern, with L6's dither).
     - Logic bench cold starts at 25.001 and 20.001 at every corner, and the model
       bench's lock_time and dtc_gain cases at 25.001.
   * - S3
     - Pump mismatch can exceed the sampler's +-8 ps trim, and centring has no time-out.
     - Serious
     - To be taken into the centring design: a trim range from a mismatch run of pump,
       PFD and sampler covering 3 sigma, and a centring time-out that sets cal_fail. The
       pump's gm/Id gives about 6.3 ps (1 sigma) of offset at tt, so the case holds.
       Closed: the trim spans about +-15 ps at no more than 0.4 LSB a step, and the
       pump's mirrors are long and slvt (sigma 4.48 ps over 24 seeds).
     - offset_mc: offset_reach 3.22 sigma, offset_step 0.40 LSB, offset_uncovered 0
       (CI run of d5771c8); the centring time-out in the logic bench.
   * - S4
     - No fixed retimer edge is safe over corners and frequency.
     - Serious
     - The retimer takes the rising VCO edge, which keeps at least 46 ps of setup and
       36 ps of hold at tt, ss and ff from 6.25 to 8.0 GHz at 25 C. No edge select yet.
     - The divider bench's retimer margins at every corner and both temperature ends
       up to the search's fastest band (divider_setup, divider_hold): at least 24.8 ps
       beyond the flop's own in the CI run of d5771c8, so no edge select (section 5,
       P3). With wire loads doubled the setup margin at ss and 105 C falls to 4.7 ps,
       where the edge select would be needed; listed under wireload.
   * - S5
     - K and M written one at a time and reduced at once make some ratios unreachable.
     - Serious
     - Staging registers for N_int, K and M, checked and reduced together at one commit
       write and carried to div_clk by handshake.
     - cocotb cases: 3/5 to 0/1 and back to 3/5, and 3/10 to 5/9.
   * - S6
     - No transistor run divides by 20 to 24, so a swallow counter that asserts mc at
       S = 0 passes every row.
     - Serious
     - The swallow counter never asserts mc at S = 0.
     - ``benches/divider.sp`` steps N through every count from 19 to 26 by one and two,
       both ways, at three rates, every corner and both ends (divider_misses).

3. Review of the amended plan
-----------------------------

Before the logic, the model and the new loop bench were designed, the amended plan
(hold levels vml and vmh on the bias ladder, K_vco counted at vmid ± 50 mV, the pump's
reference halved with the code law 9.5 µA · (4 + k) / 7, the near-integer pattern and
the preset entry) was given to one reviewer with only the specification and the plan.
The reviewer's report was not kept in the repository; the entries below are the
findings as noted when they were taken in, each with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - A preset vctrl read off a secant misses the ring's frequency by about 0.1 %,
       which the loop bench's 2 ps window then sees as a frequency step.
     - Serious
     - The bench times the reference from its own probe of the ring at the preset
       (``reference_offset_ppm`` in its log), and sets vctrl from a parabola through
       three loaded tuning points.
     - The loop bench at every corner.
   * - M2
     - At ff near an integer ratio the LMS with one step size takes most of the
       12 us budget.
     - Serious
     - Geared steps, counted in updates.
     - The model bench's lock_time row at every corner and the logic bench's cold starts
       at 25.001 and 20.001 (11.1 to 11.9 us, a tight margin).
   * - M3
     - The loop can settle outside the vml to vmh chord that chose the pump code, where
       the local K_vco is lower.
     - Serious
     - Band steps during acquisition only; the model judges the bandwidth rows over the
       whole vctrl range that acquisition can leave, half a band step about vmid.
     - The model bench's bandwidth rows. bandwidth_low is not met at ss (see
       ``signoff/pending``).
   * - M4
     - A case against the bands rows once the ring carries its real loads.
     - Moderate
     - None needed: the vco bench loaded with the prescaler, counters' clock inputs,
       retimer and output buffer holds every bands row.
     - The vco bench at every corner and both temperature ends.
   * - M5
     - The sampler's trim range against the pump's random offset.
     - Serious
     - As S3: the trim widened and the pump's mirrors long and slvt.
     - offset_mc (offset_reach, offset_step, offset_uncovered).
   * - M6
     - The plan's ladder and compliance text did not say that vlo also sets the pump's
       current reference.
     - Minor
     - The datasheet's bias section says so.
     - Reading of the datasheet.
   * - M7
     - The divider is not run at the fastest ring frequency that band search visits.
     - Serious
     - The divider bench runs its third window at the fastest band of the model's
       search path at each corner (8.75 GHz at ss, from the regenerated corner files).
     - divider_misses, divider_setup and divider_hold at every corner and both
       temperature ends; at ss and 105 °C in a hand run, 0 misses, 24.8 ps of setup
       and 50.9 ps of hold beyond the flop's own.
   * - M8
     - At ss with large codes a code change can reach the DTC while an edge is still
       inside it.
     - Serious
     - The divider bench's codes reach the largest that the logic writes at the corner
       (G0 in search, 1.1 VCO periods over the LSB in lock: 87 at ss). The bench's
       first cut ran to 127 at every corner, where 120 and 127 outlast div_clk's high
       time at 8.75 GHz; the logic never writes them at ss.
     - divider_dtc; at ss and 105 °C in a hand run, 0 DTC misses and 69 ps from the
       last fb edge to the next code at 8.75 GHz.

4. Review of the first cut
--------------------------

The first cut was read as at a design review, and the amended plan once more; the
findings L1 to L8 are in the design review's section 4. This issue took L1, L2, L3, L6,
L8 and the centring time-out of L7. L4 and L5 were taken with the slow path and are in
section 5 (P1, P2 and P11), and the trim of L7 with the offset bench (S3).

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - CI took 105 to 121 of its 120 minutes, the tt loop run starting last.
     - Serious
     - The loop bench first in ``signoff/doura.toml``; the tt run cut to a 0.43 us
       settling run after a 10 ps step; ss and ff run the two shorter runs.
     - The clean-clone CI time and CPU time, in the README.
   * - L2
     - vctrl started 25 mV off its preset, and a 15 ps step was judged against ±8 ps.
     - Serious
     - The hold is released before the ring starts (a fast logic clock for the first
       40 cycles, and the wrapper keeps the reset hold off the pump); a 10 ps step; lock
       over the last 32 cycles with every count right and \|error\| within 2 ps.
     - The loop bench at tt: ``start_vctrl_error_mv`` and the lock figures, and
       ``step_error_pct`` at every corner.
   * - L3
     - A 40 ps step cannot settle to 2 ps within the run's budget.
     - Serious
     - A 10 ps step and a 0.43 us settling run.
     - The loop bench's CPU figures.
   * - L6
     - The near-integer pattern parks G half a code off, and at 20.001 needs counts of
       19 and 21.
     - Serious
     - The pattern's code is dithered by G's fraction bits.
     - Logic bench cold starts at 25.001 and 20.001 at every corner's parameters, and
       the model bench's lock_time and dtc_gain cases at 25.001. The divider bench runs the count
       of 19 (divider_misses 0 at every count from 19 to 26).
   * - L7
     - Centring can run for ever when the trim cannot reach the pump's lock point.
     - Serious
     - Centring ends after 2048 cycles with cal_fail set.
     - Logic bench case ``cal_fail_sampler_stuck``. The trim range itself is in
       ``signoff/pending``.
   * - L8
     - The loop sits where K_vco is twice its window average, so code 3 gave about
       8.5 MHz.
     - Serious
     - K_vco counted at vmid ± 50 mV and the pump code chosen from it; the vco bench
       prints the local slope at vmid for each band; the model judges the bandwidth at
       the local slope over the vctrl range that acquisition can leave.
     - The model bench's bandwidth rows, the loop bench's preset code, and the logic
       bench's cold starts on each corner's measured (curved) tuning law.

5. Review of the slow path and the items built with it
------------------------------------------------------

Before the slow path was designed, the change (the slow block and the ring's vfix
input, the wider sampler trim, the retimer's edge select, the DCC sequence and the
ring's supply sensitivity) was given to one reviewer with only the specification and
the plan, who worked cases in short numeric models; nothing was simulated. A second
reading covered the DCC's decision slot when it was cut from 64 to 32 reference
cycles. The findings and what was done are below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With the tuning law curved, vctrl held 90 mV off vmid during heating leaves the
       loop at 0.61 of its gain at vmid (2.33 MHz at ss).
     - Serious
     - The slow path keeps vctrl near vmid; the control device made slvt so the law
       rises from the bottom of the window.
     - The model's heating rows (heating_bandwidth_low and _high,
       heating_phase_margin); unmet rows stand in ``signoff/pending``.
   * - P2
     - A 1 kHz crossover on 10 pF needs 24 nS, a 2 nA tail, as small as a nA of
       leakage.
     - Serious
     - 100 pF, a 2 to 5 nA tail, long mirrors that bring the net current onto vfix to
       0.16 to 0.74 nA; the tail is 6.5 to 13 times the leakage, short of the
       review's ten at 105 °C.
     - The slow bench prints gm, leakage and the crossover at every corner and both
       temperature ends (slow_crossover, slow_reach).
   * - P3
     - The other VCO edge trades 62.5 ps between setup and hold, so an edge select
       guarantees only 9.75 ps.
     - Serious
     - Not needed: the divider bench measured at least 30.9 ps of setup and 30.6 ps of
       hold beyond the flop's own, at every corner and both temperature ends, on the
       search path before the ring was starved, and 24.8 ps of setup and 50.9 ps of
       hold at ss and 105 °C on the new search path (8.75 GHz, hand run).
     - divider_setup and divider_hold.
   * - P4
     - Threshold mismatch between PFD and sampler on a slow DTC edge gives a
       code-dependent gain error.
     - Serious if the DTC ends unbuffered
     - The DTC ends in line drivers, so PFD and sampler see one restored edge.
     - The dtc bench's INL and DNL; not run with mismatch.
   * - P5
     - No vmid ± 50 mV preset for the K_vco count.
     - Moderate
     - Already built: the bias taps vml and vmh.
     - The logic bench's cold starts.
   * - P6
     - The range budget leaves out the search's one band step plus one count, the
       transconductor's offset and leakage, and the supply.
     - Moderate
     - The slow bench prints the fuller budget beside the rule; the reach at fixed
       vfix is at least 1.93 of the rule.
     - slow_reach.
   * - P7
     - The ring's supply sensitivity has no figure (about 117 MHz per 10 mV).
     - Moderate
     - Measured at every corner (5.9 to 11.1 GHz/V released) and a 10 mV step run in
       the model. Without the ring's current onto vfix the count did not err; with it
       (P11) the step runs lose lock before the step. No design change in this release.
     - The slow bench's K_vdd and ``make supply``; the datasheet, section 9.
   * - P8
     - The release and heating offsets add about 3 ps to what the trim must reach.
     - Moderate
     - The trim spans ±15 ps against a sigma of 4.48 ps, 3.22 sigma about the mean.
     - offset_reach and offset_uncovered.
   * - P9
     - Scaled by the plan's delays, the band bank misses both ends.
     - Moderate
     - The vco bench with vfix held covers 6.25 to 8.0 GHz at every corner and end.
     - bands_low, bands_high, bands_overlap.
   * - P10
     - With a slot of 32 cycles, an auto-zero short that pulls a slow reference
       divider (350 ns) toward the output's mean leaves the search 7.5 codes off.
     - Serious for a slow divider
     - Not the case here: the reference divider's filter is 200 kohm and 100 fF, the
       same 20 ns as the averaging filter, so it settles with it.
     - The logic bench's DCC cases; the duty bench by hand.
   * - P11
     - Not found by the reading: found by the loop bench in CI. The running ring puts
       -2.7 to 68 nA into vfix through its fixed device's gate (model bench, every
       corner and end), up to 14 times the transconductor's tail, so the released path
       cannot hold vfix; and the held preset settles with 1.3 us against 0.2 us of bias.
     - Serious
     - Not mended in this release. The model and the loop bench now carry the current;
       the slow path needs a redesign (design failures, section 15).
     - The model's heating rows, lock_time and dtc_gain at ss, all listed in
       ``signoff/pending`` with slow_path_ring_current.

6. Review of the self-calibrating loop, the corners and the flow
-----------------------------------------------------------------

The landed design was read as at a design review, with short ngspice runs on copies
of the blocks, held-out logic cases on the model plant and a try from a clean clone.
The findings T1 to T13 are below, with what was done and the run that judges each.
T5 and T6 belong to the duty bench and the datasheet for an integrator, and are
taken up with them.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The model's pump table was read 0.27 ns after each code step, while the
       mirrors need 6 to 12 ns, so the corner files held down currents of 9.4 to
       10.2 µA at every code at tt.
     - Serious
     - The table comes from operating points, code by code, up and down at vml,
       vmid and vmh, and the block measurement fails where a code misses the law by
       more than 4 % (design failures, section 19).
     - The model bench's pump table at every corner. With the settled table bandwidth_low
       read 2.59 MHz at ss (signoff sim of the model bench on 8b2e331).
   * - T2
     - The ring's currents onto vfix and vctrl were the trapezoidal rule's residue
       at 2.5 ps (22 to 27 nA on vfix at tt and 105 °C).
     - Serious
     - Pin currents from operating points of each pin's device over a running cycle,
       bounded by transients at two tight settings (design failures, section 18).
     - ``make convergence``, entered in the datasheet (section 12.9); the model
       bench's heating, lock_time and dtc_gain at every corner.
   * - T3
     - The held vfix sat behind 13.4 kΩ on 100 pF, so residue and cold starts moved
       it with a 1.3 µs time constant against 0.2 µs of bias.
     - Serious
     - A preset driver built as a T-switch. 32 copies of the preset cell drive vfix
       through an NMOS outer arm and a transmission-gate inner arm, 68 to 137 Ω over
       the corners and ends, and a follower holds the middle node at vfix while the
       path is released (design failures, section 23). vfix settles from 0 V to within
       0.1 mV of its preset in 50 to 142 ns against 208 ns of bias.
     - The slow bench's settling time at every corner and end; the loop bench's
       residue verdict.
   * - T4
     - A held-out ss run locked with the sampler's trim at its rail, early 1 on every
       cycle and G 9.5 % off.
     - Serious
     - A trim at either rail through a whole lock window restarts acquisition
       through the bias phase (design failures, sections 17 and 21).
     - The logic bench's trim_walk_relock and trim_walk_gives_up, and the six ss
       cold starts, now required cases. All passed in a signoff sim of the logic
       bench on e010a82.
   * - T5
     - The duty bench simulates the whole sequence at 8 GHz, 10 to 19 CPU minutes a
       point.
     - Serious
     - Taken up with the duty bench's rework. Not done in this release.
     - duty and duty_mismatch, listed in ``signoff/pending``.
   * - T6
     - An integrator cannot start the part from the datasheet.
     - Moderate
     - Taken up with the datasheet's bring-up and interface sections. Not done in
       this release.
     - A read of the datasheet from a clean clone, not yet made.
   * - T7
     - A half-step rerun of the loop's first 0.1 µs cannot prove convergence, since
       the residue is not monotonic in the step.
     - Serious
     - The loop bench judges the ring's pin currents over its judged 32 cycles
       against their operating-point values in the same run, and fails a run that
       misses. The whole run now uses reltol 2e-4 and trtol 35, because a setting
       changed before the judged cycles steps the ring's frequency (design failures,
       section 24). At ss the run started in lock read 0.40 nA onto
       vctrl and 4.2 nA onto vfix against 1 and 229 nA (hand run on 11c50d4). The tt
       run costs 46.2 CPU minutes at these settings, over the plan's 40 (loop_cpu in
       ``signoff/pending``).
     - The loop bench at every corner.
   * - T8
     - Convergence reruns in every bench would take CI to about 250 CPU minutes.
     - Moderate
     - ``make convergence`` runs once outside CI, and CI keeps the steps it
       justifies.
     - The CI time of the closing run.
   * - T9
     - The released slow path holds only about 28 pA for each mV of vctrl offset, so
       a switch leaking 10 nA would need 170 mV.
     - Serious
     - The static load (Nfix's gate tunnelling, the T-switch's off-current and the
       follower's offset at ±3σ) reads 0.26 to 0.40 nA over the path's vfix range
       (0.29 to 0.38 V) at every corner and both ends, against 1.4 nA (slow bench on
       9682209). It is judged over that range only. At the transconductor's own output
       limits (0.6 to 0.65 V) hand runs gave 58 to 66 nA.
     - The slow bench's static load and settling at every corner and end.
   * - T10
     - The pump law had two forms.
     - Moderate
     - One law, I(3)·(4 + k)/7, in the plan, the logic's code rule and the model,
       with every code checked against it within 4 %.
     - The pump table check of the model bench at every corner.
   * - T11
     - The trim-at-rail rule could restart forever at an ss band boundary.
     - Serious
     - A second firing with no register write between sets cal_fail and
       search_fail, sticky, and leaves the loop closed with G frozen.
     - The logic bench's trim_walk_gives_up and trim_rail_ss_boundary, passed on
       e010a82.
   * - T12
     - Converged figures alone may leave ff outside the 2 ps band, because the PFD
       and pump's own offset is +1.74 ps there.
     - Serious
     - The centring trim was not moved to the PFD's reference input, on the reading
       in section 7 (F1 to F3). The PFD's inputs got matched buffers and the pump a matching loop, which
       bring the offset over the acquisition range to −0.65 to +0.78 ps at tt and
       −0.46 to +0.60 ps at ff. ss still reaches −0.87 to +0.93 ps against 0.8
       (design failures, section 22).
     - lock_every_corner at ss and ff; offset_mc.
   * - T13
     - At ss the weakest settings were already at pump code 7, so no gain target
       reached 2.5 MHz.
     - Serious
     - A fourth code bit on the same law, and the gain target re-centred at 119.
     - bandwidth_low at every corner: 3.55, 2.27 and 4.04 MHz at tt, ss
       and ff on the regenerated corner files (hand runs on 2c31254), so ss misses
       again (design failures, section 25).

7. Review of the changes for T1 to T13
--------------------------------------

Before the changes above were designed, they were given to one reviewer with only the
specification and the plan, who worked each case by hand and in short numeric models.
The reviewer's report was not kept in the repository; the entries below are the
findings as noted when they were taken in, each with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A centring trim at the PFD's reference input with the sampler's sign runs to
       its rail, since a later reference edge moves the lock point the other way.
     - Serious if T12 is built
     - T12 was not built (F3).
     - None needed.
   * - F2
     - One trim code a cycle through the loop gives a limit cycle of ±4.5 to 7.9 ps
       at the PFD.
     - Serious if T12 is built
     - T12 was not built (F3).
     - None needed.
   * - F3
     - Slowing the centring enough to avoid F2 breaks the 12 µs lock time and the
       loop bench's CPU.
     - Serious
     - The trim stays at the sampler, and the PFD and pump's own offset is taken
       out at its source instead.
     - offset_mc and lock_every_corner.
   * - F4
     - The sampler's trim is short at ff once the systematic offset over vmid ± half
       a band step is added to 3σ.
     - Serious
     - Not widened. The pump's matching loop brought sigma from 4.51 to 3.72 ps
       (offset_mc at tt), so the ±15 ps trim reaches 3.99σ. Wider binary trims broke
       the step row (0.51 to 0.79 LSB against 0.5), so a wider trim needs a
       thermometer-coded top.
     - offset_reach and offset_step.
   * - F5
     - A case that rested on a change that was not built.
     - Moderate
     - Moot.
     - None needed.
   * - F6
     - The K_vco count's resolution limits how exactly the gain target places the
       bandwidth.
     - Moderate
     - Checked against the bandwidth rows: met at every corner with T = 119.
     - bandwidth_low and bandwidth_high at every corner.
   * - F7
     - The K_vco count was thought to lack hold levels either side of vmid.
     - None
     - Not a fault: vml and vmh exist on the bias ladder.
     - None needed.
   * - F8
     - A preset driver settles within the bias phase only if its total resistance is
       about 200 Ω or less at ss, or if it is not a plain RC.
     - Serious
     - The driver measures 68 to 137 Ω at every corner and end (slow bench).
     - The slow bench's settling time.
   * - F9
     - The follower that holds the T-switch's middle node has an offset, which
       drives the inner switch's off-current.
     - Moderate
     - The static load check includes the follower's offset at ±3σ.
     - The slow bench's static load.
   * - F10
     - A restart from a closed loop re-holds vfix without a bias phase, so the first
       search count runs on a moving vfix.
     - Serious
     - Every restart passes through BIAS (design failures, section 21).
     - The logic bench's trim_walk_relock and its restart unit tests.

8. Faults found in later runs
-----------------------------

Faults found after the reviews, in later runs, are listed in the table with the bench
that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ss, 105 °C with R and C 20 % low, bands 16 and 15 leave a gap.
     - Serious
     - Preset copy fed through a PMOS and a resistor (design failures, section 26).
     - The rc_low bands rows, vco bench at ss.
   * - L2
     - The pump's matching loop had −7.4° of phase margin at ff and 0 °C and rang
       into a limit cycle.
     - Moderate
     - Ccomp 200 fF behind Rcomp 15 kΩ (design failures, section 27).
     - cp_loop_margin at every corner.
   * - L3
     - model_agreement at ff 21.4 %: the run started in lock began the pump from uic.
     - Moderate
     - Ccomp starts at its operating voltage (design failures, section 29).
     - model_agreement at every corner, loop bench.


9. Review of the loop's two runs at tt
--------------------------------------

The whole transistor settling run at tt took 50.3 CPU minutes in CI and ended
unconverged, and it set CI's wall time. Before CI was moved to the specification's two
runs at tt as well, the change was given to one reviewer with only the specification
and the plan, who worked each case by hand and in a linear loop model. The report was
not kept in the repository. The table gives its findings, each with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Without the whole tt run the power row has no run, although a power figure
       does not need the vctrl residue to converge.
     - Serious
     - Power over the last ten reference cycles of the whole transistor run started
       in lock, given only where every count of that run is right.
     - power at tt.
   * - W2
     - Ten cycles after a 10 ps step pass a model whose loop gain is 0.3 to 1.8 times
       the transistors', where 20 cycles would hold it to 0.65 to 1.45.
     - Serious
     - Not lengthened, for CPU. The replay already spans 17 reference cycles of the
       run started in lock at every corner, between the two windows of the case.
     - model_agreement at every corner.
   * - W3
     - lock_typical has no run in CI, so it cannot leave the pending list.
     - Serious
     - None in this change. The whole tt run stays a hand run (``make loop C=tt``),
       and the row stays pending until a converged run of it is recorded.
     - lock_typical, pending.
   * - W4
     - CI still needs about 280 CPU minutes against about 210, and over 120 minutes on
       a machine with two cores.
     - Serious
     - Not met by this change, which cuts the wall time alone.
     - loop_cpu, pending, with the clean-clone CI time.
   * - W5
     - The ten-cycle run has no residue check, and a drift of vctrl could fake the
       correction's sign.
     - Moderate
     - Not a fault of the bench. The run started in lock holds the ring's pin
       currents over its own whole VCO cycles, and the sign is read from the filter's
       zero node, which integrates the pump's net charge.
     - check_pin_converged and check_correction_right at every corner.
   * - W6
     - A power figure from a run whose ring never started would meet the row.
     - Moderate
     - Power is given only with every count right, over two whole accumulator
       periods, from the presets with vfix at its settled held value.
     - power at tt.
   * - W7
     - The row's figure leaves out the logic's power.
     - Minor
     - None needed. The datasheet adds the routed logic's power beside it, as the
       row states.
     - Flow bench, power at tt.
