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
   * - The settling run starts with vctrl 25 mV above its preset and a −140 ps
       excursion in the first 0.15 us, though the loop locks.
     - The pump holds vctrl at vmid from reset until the bench's HOLD write 33 ns later,
       while the probe run that placed the reference edges had vctrl forced.
     - Still open: release the hold before reset ends, or hold the probe the same way.
       Listed in ``signoff/pending``.
