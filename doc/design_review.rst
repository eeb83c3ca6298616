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
       (5.47 and 6.03 MHz). The sweep over bands, ratios and corners comes with the model
       bench and is still to come. Note that the computed first cut is a crossover of
       2.52 MHz and a bandwidth of 3.79 MHz, and 1.6 times gives 6.03 MHz rather than the
       6.3 to 6.4 MHz first quoted; the conclusion holds.
   * - R2
     - A noiseless run locks where charge balances, 1 to 3 ps off the sampler's
       threshold, so early is constant and the LMS and the lock test stall.
     - Serious
     - A centring loop on a 6-bit delay trim of the sampler's ref input (built in the
       sampler, +-8 ps); lock needs converged centring.
     - The sampler's trim is in ``circuits/bbpd.sp``. The centring logic, its logic-bench
       cases and the model's offset run are still to come.
   * - R3
     - At K = 0 or with an unreduced K/M the LMS regressor has a mean, and pairing early
       with the next residue flips the correlation.
     - Serious
     - K/M reduced by their gcd at commit, K = 0 gives code 0, the indices corrected.
     - cocotb cases in ``tb/test_doura_ctrl.py``: 25.6 written as 3/5 and as 6/10 give one
       sequence, and K = 0 gives code 0. The LMS cases at 20.0 and 24.0 come with the LMS.
   * - R4
     - A fixed LMS step cannot reach a gain between 39 and 113 codes within 12 us.
     - Serious
     - Geared steps 2^-2, 2^-4, 2^-6 from G0 = 76.
     - Still to come with the LMS and the model (lock_time and dtc_gain rows).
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
     - The comparators are in ``circuits/vwin.sp``. The band-step logic and its cases are
       still to come.
   * - R7
     - The duty-cycle corrector stops anywhere inside its comparator's offset.
     - Serious
     - Auto-zero and a 5-bit offset trim on the comparator, a 20 ns detector and a 6-step
       search.
     - The trim and auto-zero are in ``circuits/dcccmp.sp`` and ``circuits/dccdet.sp``.
       The duty and duty_mc benches come with the DCC logic.
   * - R8
     - The loop bench was too short, and reset would overwrite its presets.
     - Serious
     - A preset entry mode, a 32-cycle lock window, at least 1.2 us, and the CPU time
       measured on a 50 ns slice first.
     - The loop bench at tt (``benches/loop.py``) prints its CPU time per simulated
       nanosecond and the phase error at 0.4, 0.8 and 1.2 us.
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
     - The datasheet's power table. The routed netlist comes with the flow.
   * - R11
     - A DTC index fault would not move the spur row.
     - Moderate
     - Aim the planted DTC fault at dtc_gain or lock_time.
     - The fault's entry, still to come with the model.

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
     - Still open. A hand run of the vco deck at ss shows the case holds: band 4 at
       0 C gives 8.0 GHz with 310 MHz to spare, and the ring falls 681 MHz by 105 C.
     - Listed in ``signoff/pending``.
   * - S2
     - At a ratio near an integer (25.001) the residue repeats inside the loop bandwidth
       and the LMS cannot see the gain error.
     - Serious
     - To be taken into the LMS design: calibrate near-integer ratios with the
       accumulator held at zero, alternating counts N - 1 and N + 1.
     - Not built yet, listed in ``signoff/pending``.
   * - S3
     - Pump mismatch can exceed the sampler's +-8 ps trim, and centring has no time-out.
     - Serious
     - To be taken into the centring design: a trim range from a mismatch run of pump,
       PFD and sampler covering 3 sigma, and a centring time-out that sets cal_fail. The
       pump's gm/Id gives about 6.3 ps (1 sigma) of offset at tt, so the case holds.
     - Still open, listed in ``signoff/pending``.
   * - S4
     - No fixed retimer edge is safe over corners and frequency.
     - Serious
     - The retimer takes the rising VCO edge, which keeps at least 46 ps of setup and
       36 ps of hold at tt, ss and ff from 6.25 to 8.0 GHz at 25 C. No edge select yet.
     - Hand runs of the retimer; 0 and 105 C and jitter are still open and listed.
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
     - ``benches/divider.sp`` steps N on transistors. A row for every adjacent pair from 20
       to 26 at every corner is still to come.
