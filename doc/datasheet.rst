Doura datasheet
===============

1. Description
--------------

Doura is a fractional-N clock generator with a duty-cycle corrector for ASAP7 at 0.7 V
±5 % and a junction temperature of 0 to 105 °C. It makes 6.25 to 8.0 GHz from a
312.5 MHz reference at ratios of 20.0 to 25.6. A three-stage ring oscillator with a
six-bit band bank is locked by a charge-pump loop. A 7-bit DTC on the retimed divider
output delays each edge by the accumulator's residue, so the PFD sees no fractional
ramp. This release is a first cut: every analog block exists as transistors and the
whole loop locks at tt. The sequencer, band search, LMS, centring, duty-cycle control
and the loop model are not built yet.

Every figure below is from the schematic, which means the transistor netlists in
``circuits/`` with the estimated wire load of 0.15 fF on every net and ideal resistors
and capacitors with ±20 % spread over corners. None is from an extracted layout, and
none is from the model.

2. Frequency plan
-----------------

The output is ``(N_int + K/M) · f_ref``. The first-order accumulator gives
``N[n] = N_int + carry[n]``, split as ``N = 3P + S`` with P of 6 to 8 and S of 0 to 2. At
25.6 the ratio is 25 + 3/5 and N toggles between 25 and 26. The DTC code for the edge
that closes count n is ``round(G · a[n+1] / M)``, written on the falling edge of div_clk,
where G is the DTC gain in codes per VCO period.

3. Analog ports
---------------

The analog top is ``doura`` in ``circuits/doura.sp``. Its ports are listed below. Control
words come from the logic at 0 or vdd.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Meaning
   * - ref
     - in
     - 312.5 MHz reference
   * - en
     - in
     - runs the bias and the ring
   * - band0..band5
     - in
     - band bank, a higher code gives a lower frequency
   * - p0..p3, s0, s1
     - in
     - program and swallow counts, sampled three VCO periods after div rises
   * - c0..c6
     - in
     - DTC code; the code lines carry the varactor bank's charge and need a
       low-impedance driver
   * - icp0..icp2
     - in
     - pump current, 19 uA × (4 + k)/7
   * - hold0, hold1
     - in
     - 0 releases vctrl, 1, 2, 3 hold it at vlo, vmid, vhi
   * - t0..t5
     - in
     - sampler ref delay trim, 0.28 ps a step at tt, mid code 32
   * - trim0..trim5
     - in
     - output duty trim, a higher code raises the duty
   * - dcc_az, dcc_clk, o0..o4
     - in
     - duty detector auto-zero, comparator clock and offset trim
   * - div_clk
     - out
     - retimed divider output, the logic's second clock
   * - fb, early
     - out
     - DTC output and the sampler's decision (1 when fb leads ref)
   * - low, high
     - out
     - vctrl below vlo or above vhi
   * - dcc_q
     - out
     - duty comparator decision, 1 when the duty is above 50 %
   * - vctrl, clk_out
     - out
     - control voltage, and the output into 100 fF

4. Blocks
---------

The table gives each block's device count and its measured figure. Device count sets the
CPU time of the whole-loop run.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Figure (schematic, tt unless named)
     - Run
   * - bias
     - 10
     - ibcp 18.95 uA, 28.5 uW
     - hand DC run of the block
   * - vco
     - 27
     - 3.38 to 14.03 GHz over 64 bands, K_vco 1.04 to 1.36 GHz/V, 2.81 mW at 8 GHz
     - vco bench
   * - vcobuf
     - 10
     - 0.05 mW at 8 GHz
     - vco bench
   * - prescaler, pcounter, scounter, retime
     - 24, 60, 32, 11
     - no miss at 6.25, 7.1 and 8.0 GHz at every corner and at 0 and 105 °C
     - prescaler bench; ``benches/divider.sp`` for N = 25, 26 and the step between them
   * - dtc
     - 15
     - 215 ps range, 1.69 ps a code, INL 0.52 LSB, DNL 0.03 LSB
     - dtc bench
   * - pfd
     - 26
     - reset pulse 38 ps (30 ps at ff, 53 ps at ss and 105 °C)
     - ``benches/pfd.sp``
   * - cp
     - 30
     - 19.5 uA up, 19.2 uA down at code 3 and vdd/2, static offset with the PFD −0.27 ps
     - ``benches/cp.sp``
   * - lpf
     - 0
     - R1 20 kOhm, C1 11 pF, C2 0.7 pF
     -
   * - vwin
     - 12
     - trips at 0.150 and 0.551 V
     - hand DC run of the block
   * - bbpd
     - 34
     - offset 0.59 ps at trim 32, trim span 17.7 ps
     - ``benches/bbpd.sp``
   * - outbuf
     - 22
     - duty 40.8 to 59.1 % over the trim codes, 0.55 mW
     - ``benches/duty.sp``
   * - dccdet, dcccmp
     - 4, 24
     - tau 20 ns; comparator offset trim ±29 mV
     - ``benches/duty.sp`` and hand runs

5. Results against the specification
------------------------------------

The README carries the table of every row and its state. The bench figures at each
corner point are printed by ``signoff run signoff/doura.toml`` in CI. The table below
gives the worst figure of each transistor row over tt, ss and ff at 0 and 105 °C, from
``signoff sim`` runs of the benches.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
   * - bands_low
     - at most 6.25 GHz
     - 5.80 GHz
     - ff, 0 °C
   * - bands_high
     - at least 8.0 GHz
     - 8.88 GHz
     - ss, 105 °C
   * - bands_overlap
     - at least 15 %
     - 29.9 %
     - ss, 105 °C
   * - prescaler
     - 0 misses
     - 0 misses in 129 periods a point
     - every point
   * - dtc_range
     - at least 180 ps
     - 199.2 ps
     - ff, 0 °C

6. Lock and power
-----------------

The whole transistor loop at tt, ratio 25.6, with the logic in Icarus, was run by the
loop bench (schematic) from preset band 16, pump code 3, a DTC gain of 75.09 codes and
vctrl 0.320 V, with fb 15 ps ahead of ref. The table gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - phase error at 0.4, 0.8 and 1.2 us
     - −2.45, 0.16, 0.53 ps
   * - largest and mean phase error over the last 32 cycles
     - 0.99 ps, −0.23 ps
   * - count misses over the last 32 cycles
     - 0
   * - the logic's lock flag (32-cycle window)
     - 1
   * - supply power of the analog blocks
     - 3.12 mW
   * - CPU time
     - 4.1 s a simulated ns, 90 minutes for 1.3 us

vctrl started 25 mV above its preset, because the pump holds vctrl at vmid from reset
until the bench writes HOLD, so the first 0.15 us show an excursion of −140 ps before the
loop pulls in. The logic runs in Icarus, so its power is not in that run and will come
from its routed netlist once the flow is built.

.. image:: lock_tt.png

The tuning curves at tt come from the vco bench (schematic).

.. image:: tuning_tt.png

7. Limits of this release
-------------------------

The following are not built yet and stand in ``signoff/pending``: the sequencer, band
search and band stepping, the LMS, sampler centring, the duty-cycle control logic, the
loop model and every model row, the duty and mismatch benches, the logic bench, the
OpenROAD flow, and the four planted faults. The whole-transistor loop is run at tt only,
because it takes about an hour of CPU.
