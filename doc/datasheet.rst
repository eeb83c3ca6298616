Doura datasheet
===============

1. Description
--------------

Doura is a fractional-N clock generator with a duty-cycle corrector, delivered as
pre-layout IP on the ASAP7 predictive FinFET kit at 0.7 V ±5 % and a junction
temperature of 0 to 105 °C. It makes the 6.25 to 8.0 GHz forwarded clock of a
die-to-die link from a 312.5 MHz reference, at ratios from 20.0 to 25.6.

A three-stage ring oscillator with a six-bit band bank is locked by a charge-pump loop,
and a slow second path on the ring's vfix input holds vctrl near the middle of its
window while the die heats or cools. A 7-bit DTC on the retimed divider output delays
each divided edge by the accumulator's residue, so the PFD sees no fractional ramp. The
logic calibrates the DTC gain by a sign-sign LMS on a bang-bang sampler, and a second
loop on the same sampler centres its threshold with a delay trim on its ref input. The
logic also runs the start-up (band search, the K_vco count that sets the pump code,
settling, centring, calibration and lock detection) and the duty-cycle corrector, which
sets the output buffer's trim from an averaging detector and a clocked comparator. The
block diagram is shown below.

.. code-block:: text

   ref ─┬──────────────────────► PFD ─► CP ─► LPF ──vctrl──┬──► VCO ─► vcobuf ─┬─► outbuf ─► clk_out
        │                         ▲           hold ┘        │    ▲ ▲ band       │      ▲ trim  │
        │                         │                 vwin ◄──┤    │ vfix         │   dcccmp ◄ dccdet
        │                         │                 slow ◄──┘────┘              │
        └─► BBPD (ref trim) ◄─────┤ fb                                          │
             │ early             DTC ◄─ retime ◄─ pcounter ◄─ scounter ◄─ prescaler ÷3/4
             ▼                    ▲ code  ▲ vco   ▲ P          ▲ S, mc
           logic: sequencer, band search, accumulator, LMS, centring, lock detect, DCC, registers

This release is a first cut. Every analog block exists as transistors and none is
drawn. The logic is ``doura_ctrl`` with its DCC sequence ``doura_dcc``, and it runs in
Icarus in every bench that needs it. The rows that are not met and the parts that are
not built stand in the pending list, section 14.

Every figure names its run and its source. The schematic is the transistor netlists in
``circuits/`` with an estimated wire load of 0.15 fF on every net and ideal resistors
and capacitors with ±20 % spread over corners. The model is the loop model of section
12.3, whose parameters come from transistor runs of the same schematic at the same
corner in the same run. The logic's timing, power and routing figures come from its
own layout, routed by the kit's OpenROAD flow in the flow bench with parasitics
extracted by OpenRCX. No analog block has a layout, so no analog figure comes from an
extracted layout. "CI d5771c8" is the clean-clone CI run of that commit (``signoff run
signoff/doura.toml``). The pump's matching loop, the PFD's input buffers and the slow
path's preset driver have changed since, so a figure from that run belongs to an older
design unless its block and bench are unchanged. Hand runs and ``signoff sim`` runs are
named by the commit they ran on.

2. Frequency plan
-----------------

The output frequency is set by an integer part and a fraction K/M, where M is the
programmable modulus of a first-order accumulator:

.. code-block:: text

   f_out = (N_int + K/M) · f_ref       20.0 ≤ N_int + K/M ≤ 25.6,  0 ≤ K < M ≤ 1023
   a[n+1] = (a[n] + K) mod M            N[n] = N_int + (a[n] + K ≥ M)
   N = 3P + S                           P of 6 to 8, S of 0 to 2

K/M is reduced by its greatest common divisor at the commit, so the accumulator visits
every residue. At 25.6 the ratio is 25 + 3/5, and N toggles between 25 and 26 with
modulus 5. The near-integer pattern of section 5 asks for counts from 19 to 26.

The edge that closes a count arrives early by the residue's share of a VCO period,
because the sum of the counts falls short of the ideal by exactly the residue. The DTC
delays that edge by code LSBs, where

.. code-block:: text

   code = round(G · f),   f = floor(a · 2^16 / M) / 2^16,   G = T_vco / t_lsb

G is held in 7 integer and 8 fraction bits. f is the residue over M, held by the logic
as a 0.16 binary fraction and kept exact by its own remainder (a · 2^16 mod M). On every
falling edge of div_clk it is updated with the residue, by adding floor(K · 2^16 / M)
and the carry of the remainders, so the div_clk path carries a 15 × 16 bit multiply and
no division. The code saturates at 127. It differs from round(G a / M) only where G a /
M lies within G / 2^16 of a half code, by at most one code, and never at 25.6 with
G = 76. The CI run of d5771c8 ran the earlier logic, which formed round(G a / M) by an
eight-step restoring division within the div_clk period. That path did not fit div_clk's
period of 1.9 ns at the slow corner, and the design failures note gives the case.

A word written at the falling edge after div edge k sets the count from edge k + 1 to
k + 2 and the code of edge k + 1. The sequence at 25.6 from a cleared accumulator with
G = 76 is given in the table. It repeats every five edges.

.. list-table::
   :header-rows: 1

   * - Edge
     - a before
     - code
     - N
     - P
     - S
   * - 0
     - 0
     - 0
     - 25
     - 8
     - 1
   * - 1
     - 3
     - 46
     - 26
     - 8
     - 2
   * - 2
     - 1
     - 15
     - 25
     - 8
     - 1
   * - 3
     - 4
     - 61
     - 26
     - 8
     - 2
   * - 4
     - 2
     - 30
     - 26
     - 8
     - 2

The code of an edge goes on the DTC at its rising edge, and its sampler decision is
captured at the following falling edge of div_clk. The LMS uses the pair at the falling
edge after that, and the residue and the regressor's sign travel with the code through
the same two stages.

3. Ports
--------

3.1 Analog top
~~~~~~~~~~~~~~

The analog top is ``doura`` in ``circuits/doura.sp``. Its ports are listed in the table,
supplies (vdd, vss) aside. Control words come from the logic at 0 or vdd.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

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
     - DTC code, each line buffered inside the DTC
   * - icp0..icp3
     - in
     - pump current, 9.5 µA × (4 + k) / 7 at vdd/2 for k from 0 to 15, from the bias's
       vlo/Rref
   * - hold0, hold1
     - in
     - 0 releases vctrl, 1, 2 and 3 hold it at vml, vmid and vmh (vmid ∓ vdd/14)
   * - slow_hold
     - in
     - 1 holds vfix at its preset, 0 releases the slow path
   * - t0..t5
     - in
     - sampler ref delay trim, mid code 32
   * - trim0..trim5
     - in
     - output duty trim, a higher code raises the duty
   * - az, dcc_clk, o0..o4
     - in
     - duty detector auto-zero, comparator clock and comparator offset trim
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

3.2 Logic
~~~~~~~~~

The logic is ``doura_ctrl`` in ``rtl/doura_ctrl.sv``, one synthesisable SystemVerilog
module with two clocks and the DCC sequence ``doura_dcc`` inside. Its ports are listed
in the table. The outputs drive the analog ports with the same names, except that
bbtrim drives t0..t5, dcc_os drives o0..o4 and dcc_az drives az.

.. list-table::
   :header-rows: 1
   :widths: 26 7 10 12 45

   * - Port
     - Dir
     - Width
     - Clock
     - Meaning
   * - ref_clk, div_clk, rst_n
     - in
     - 1
     -
     - clocks and asynchronous reset, active low
   * - reg_addr, reg_wdata, reg_we
     - in
     - 4, 16, 1
     - ref_clk
     - register port
   * - reg_rdata
     - out
     - 16
     - ref_clk
     - read data, combinational from reg_addr
   * - early
     - in
     - 1
     - div_clk
     - sampler decision, 1 when fb leads ref
   * - dcc_q, vwin_low, vwin_high
     - in
     - 1
     - none
     - duty comparator and vctrl window, synchronised inside
   * - band, icp
     - out
     - 6, 4
     - ref_clk
     - band and pump code
   * - p, s, code
     - out
     - 4, 2, 7
     - div_clk
     - divider words and DTC code
   * - bbtrim
     - out
     - 6
     - div_clk
     - sampler ref delay trim
   * - trim, dcc_os, dcc_az, dcc_clk
     - out
     - 6, 5, 1, 1
     - ref_clk
     - buffer trim, comparator offset trim, auto-zero and comparator clock
   * - hold
     - out
     - 2
     - ref_clk
     - 0 released, 1 vml, 2 vmid, 3 vmh
   * - slow_hold
     - out
     - 1
     - ref_clk
     - slow path held at its preset
   * - locked, lol, cal_fail, search_fail
     - out
     - 1
     - ref_clk
     - status

rst_n is asserted asynchronously and released through two flops in each domain, so a
register write in the first two ref_clk cycles after its release is lost. Every output
comes from flops, directly or through a multiplexer or decode of them, and none is
unknown in or after reset.

4. Registers
------------

The registers are listed in the table. Addresses are in hex, unused bits read 0 and a
write to a read-only register is ignored. BAND, ICP, G and BBTRIM are written as presets
and read back as the live value on the outputs. NINT, K and M are written to staging
registers and read back as the running ratio after reduction.

.. list-table::
   :header-rows: 1
   :widths: 7 11 9 9 9 55

   * - Addr
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0
     - NINT
     - 15:0
     - 20
     - w, r
     - staged integer part, reads the running N_int
   * - 1
     - K
     - 15:0
     - 0
     - w, r
     - staged numerator, reads the running K
   * - 2
     - M
     - 15:0
     - 1
     - w, r
     - staged modulus, reads the running M
   * - 3
     - COMMIT
     - 1:0
     - 0
     - w, r
     - a write commits the staged ratio, bit 1 reads busy and bit 0 the error
   * - 4
     - BAND
     - 5:0
     - 32
     - w, r
     - preset band, reads the live band
   * - 5
     - ICP
     - 3:0
     - 3
     - w, r
     - preset pump code, reads the live code
   * - 6
     - G
     - 14:0
     - 19456
     - w, r
     - G0 in 7.8 fixed point (19456 is 76.0 codes), reads the live G
   * - 7
     - BBTRIM
     - 5:0
     - 32
     - w, r
     - preset sampler trim, reads the live trim
   * - 8
     - WINDOW
     - 15:0
     - 256
     - rw
     - lock window W in ref_clk cycles, 0 stops the lock detect
   * - 9
     - HOLD
     - 1:0, 2
     - 2
     - w, r
     - hold word while the sequencer waits, bits 1:0 read the live hold and bit 2
       slow_hold
   * - A
     - MODE
     - 15:0
     - 0x4200
     - w, r
     - commands, KEEP_SLOW and DCC_OFF, and the DCC's state (next table)
   * - B
     - STATUS
     - 15:0
     - 0
     - r
     - status bits (table below), a read clears lol
   * - C
     - TARGET
     - 11:0
     - 119
     - rw
     - loop gain target T of the pump code rule
   * - D
     - KVCO
     - 15:0
     - 0
     - r
     - last D, two's complement
   * - E
     - COUNT
     - 15:0
     - 0
     - r
     - div_clk edges in the last lock window
   * - F
     - MEASURE
     - 15:0
     - 0
     - r
     - last band search or K_vco count

The MODE bits are listed in the next table. Bits 0 and 1 are commands and read 0, and a
write with both set is a START. Bits 2 and 3 are stored by every write, so a command
that should keep one of them set must carry it.

.. list-table::
   :header-rows: 1

   * - Bit
     - Name
     - Meaning
   * - 0
     - ENTRY
     - write 1 for the preset entry
   * - 1
     - START
     - write 1 for a cold start
   * - 2
     - KEEP_SLOW
     - slow path stays held after settling
   * - 3
     - DCC_OFF
     - DCC stopped with trim and dcc_os held
   * - 9:4
     -
     - reads trim
   * - 14:10
     -
     - reads dcc_os
   * - 15
     -
     - reads 1 once the DCC's search is done and it tracks

The STATUS bits are listed in the next table. A read of STATUS is any ref_clk cycle with
reg_addr = B and reg_we low, and lol clears at the end of it unless a new loss of lock
arrives in that cycle.

.. list-table::
   :header-rows: 1

   * - Bit
     - Meaning
   * - 0
     - ratio error, the last commit was refused
   * - 1
     - commit busy, until the div_clk side has taken the ratio
   * - 2
     - locked
   * - 3
     - lol, latched
   * - 4
     - cal_fail
   * - 5
     - search_fail
   * - 6, 7, 8
     - dcc_q, vwin_low and vwin_high, synchronised
   * - 12:9
     - sequencer state code (section 5)
   * - 13
     - centring has converged
   * - 14
     - G has settled
   * - 15
     - near-integer pattern running

A commit refuses M = 0, M > 1023, K ≥ M and a ratio outside 20.0 to 25.6, sets the error
bit and leaves the running ratio unchanged. An accepted ratio is reduced by the greatest
common divisor of K and M (a binary gcd and a restoring division, skipped when K and M
are coprime), and K = 0 becomes 0/1. K/M is then formed as the 0.16 fraction of section
2 and its remainder, four restoring steps a ref_clk cycle, so a commit with K above 0
takes four more ref_clk cycles than the reduction alone. The ratio and the fraction are carried to the
div_clk side by a toggle handshake, where a ratio other than the running one clears the
accumulator, so a ratio should be committed before START. G goes with it only while the
sequencer waits, so a commit in lock keeps the calibrated G. A commit written while
another is in progress is queued, and the newest staging values are used.

5. Start-up sequence and its timing
-----------------------------------

The sequencer waits after reset. band, icp and bbtrim then follow their preset
registers, hold follows HOLD (vmid at reset), slow_hold is 1 and G follows the G
register at every commit. A write of START to MODE runs the states of the table in
order. Lengths are in ref_clk cycles (3.2 ns) as measured in the unit tests, hand-off
between steps included.

.. list-table::
   :header-rows: 1
   :widths: 8 16 16 14 46

   * - Code
     - State
     - hold
     - slow_hold
     - Length
   * - 0
     - WAIT
     - HOLD register
     - 1
     - until START or a preset entry
   * - 1
     - BIAS
     - vmid
     - 1
     - 65
   * - 2
     - SEARCH
     - vmid
     - 1
     - 966 (seven counts of 138), 828 when band 63 is chosen
   * - 3
     - KVCO
     - vml, then vmh
     - 1
     - 1083
   * - 4
     - SETTLE
     - 0
     - KEEP_SLOW
     - whole lock windows, at least one
   * - 5
     - CENTRE
     - 0
     - KEEP_SLOW
     - 9 to 2048
   * - 6
     - CALIBRATE
     - 0
     - KEEP_SLOW
     - 640 or more at 25.6, at most 8192
   * - 7
     - LOCKED
     - 0
     - KEEP_SLOW
     - until a command, a loss of lock or a failure
   * - 8
     - SEARCH_FAIL
     - vmid
     - 1
     - until a command
   * - 9
     - CAL_FAIL
     - 0
     - KEEP_SLOW
     - until a command or a loss of lock

Band search. START loads the running ratio and G into the div_clk side, and the
accumulator runs at the target ratio through the search while vctrl is held at vmid.
Each trial sets a band, waits 8 cycles and counts div_clk edges over 128 cycles. A higher
band code is slower, so a count above 128 means the trial band is too fast and its bit
is kept. Six trials set the six bits from the MSB down. The band on the other side of
the target is then counted (one code higher, or band 0 when no bit was kept), and of the
two bands on either side of the target the one whose count lies nearer 128 is kept. A
tie keeps the lower code. The search leaves vctrl within about half a band step of vmid.

K_vco count. vctrl is held at vml for 16 cycles and div_clk edges are counted over 512
cycles, and the same is then done at vmh. D = count(vmh) − count(vml) is read in KVCO.
The loop gain goes as D (4 + k), and the pump code k is the one whose D (4 + k) lies
nearest T on a log scale. The logic steps from k to k + 1 when ``T² > D² (4 + k)(5 + k)``,
so a tie keeps the lower code and no logarithm is needed. D is clipped at 1023, which
changes no code while T is below 4096. D of zero or less restarts the search.

Settling. vctrl is released with the DTC code running at G0, and the slow path is
released unless KEEP_SLOW is set. The lock windows start at the release, and settling
ends at the first window whose count equals W exactly. When vctrl leaves its window the
band steps by one, to a lower code when vctrl is high (the ring is too slow) and to a
higher code when it is low. vctrl is then held at vmid for 64 cycles and settling starts
again. The DCC sequence starts with settling (section 12.7).

Centring. From centring on, bbtrim steps by one on every div_clk falling edge, down
after early = 1 and up after early = 0, saturating at 0 and 63. A higher code delays the
sampler's ref. Centring has converged when the direction reverses four times within 64
div_clk cycles, and it keeps tracking in every later state.

Calibration. The LMS on G is sign-sign, with e = +1 when early and −1 otherwise, where a
is the residue that set the code of the edge the decision belongs to:

.. math::

   G \leftarrow G + \mu \, e \, \mathrm{sgn}(2a - (M - 1))

G saturates at 0 and 0x7FFF. The step μ is geared in updates. It is 2^-2 for the first
256 updates, 2^-4 for the next 128 and 2^-6 after that. An edge with 2a = M − 1 makes no
update. G has settled when, at the 2^-6 step, the net change over a block of 64 updates
has the opposite sign to that of the block before, or either is zero, so calibration
takes at least 512 updates. The sequencer then moves to LOCKED, where the LMS keeps
tracking at 2^-6. With K = 0 the code is 0, calibration is skipped and the LMS stays off.

Near-integer ratios. A ratio is near an integer when 16 min(K, M − K) < M, that is when
the residue's sawtooth repeats more slowly than every 16 reference cycles (25.001 and
20.001, not 25.6). The loop would track such a slow residue, so the LMS runs on a
pattern instead. From the first falling edge where the residue is 0 the accumulator is
held there, and counts of N_c − 1 and N_c + 1 alternate, where N_c is N_int, or
N_int + 1 when 2K > M. The edge that closes N_c − 1 arrives one VCO period early and
carries the code G with regressor +1, and the edge that closes N_c + 1 carries code 0
with regressor −1. The code G is floor(G) raised by one on the carry of an 8-bit
accumulator of G's fraction bits, so the mean code equals G. Once G has settled the
pattern ends after an N_c + 1 count, the accumulator is released and G stays frozen in
LOCKED.

Lock detect. div_clk falling edges are counted in a 16-bit Gray counter whose
synchronised value is differenced at the end of every window of W ref_clk cycles.
locked rises at the end of a window whose count equals W once centring has converged,
and falls when a count differs from W by 2 or more. An error of one edge is ignored,
because a div_clk edge close to the sampling ref_clk edge can fall in either window. A
count error of 2 or more after locked has been set is a loss of lock. lol is then
latched until STATUS is read, and the sequencer restarts acquisition from the band
search.

Preset entry. A write of ENTRY to MODE enters settling from any state with band, icp, G
and bbtrim taken from their presets, and then runs settling and centring and goes to
LOCKED without calibration. The accumulator keeps running, so the divided edge keeps its
phase, and G stays at its preset with the LMS off. The entry serves fast relock and the
loop bench of section 10.

The failure rules are listed in the table. cal_fail and search_fail clear at the next
START or entry, and a loss of lock does not clear them. In SEARCH_FAIL vctrl is held at
vmid with the slow path held. In CAL_FAIL the loop stays closed, centring keeps tracking
and the LMS stops with G where it was.

.. list-table::
   :header-rows: 1

   * - Condition
     - State
     - Result
   * - D ≤ 0
     - KVCO
     - new search
   * - third vwin flag, or a step past band 0 or 63
     - SETTLE
     - new search
   * - eight lock windows without an exact count
     - SETTLE
     - new search
   * - a new search after two searches since START or entry
     -
     - search_fail, SEARCH_FAIL
   * - no convergence within 2048 cycles
     - CENTRE
     - cal_fail, CAL_FAIL
   * - G reaches 0 or 0x7FFF
     - CALIBRATE, LOCKED
     - cal_fail, CAL_FAIL
   * - G not settled within 8192 cycles
     - CALIBRATE
     - cal_fail, CAL_FAIL
   * - count error of 2 or more after lock
     - CENTRE onwards
     - lol latched, new search

Timing. The logic bench (``benches/logic.py``) runs the logic in Icarus under cocotb,
closed around the model plant with each corner's parameter file and no noise. Its cold
starts from G0 = 76 in the release run of 6035728 are listed in the table, with the
time from START to LOCKED and the G error against one VCO period over the DTC's LSB at
the end of the run. At 20.0 K is 0, so the LMS stays off. At ss every cold start misses,
and the bench lists these cases as known misses. Its ss plant carries the running
ring's current onto vfix (14.8 nA at 105 °C), more than the released slow path can
carry, so vfix drifts and the sampler's trim runs to 0. Calibration then fails or ends
late, or G or the sampler's centring fails its check (section 12.4).

.. list-table::
   :header-rows: 1

   * - Ratio
     - tt
     - ss
     - ff
   * - 20.0
     - 8.49 µs
     - CAL_FAIL, listed miss
     - 8.49 µs
   * - 23.5
     - 10.1 µs, 0.10 %
     - CAL_FAIL, listed miss
     - 9.28 µs, 0.42 %
   * - 25.001
     - 11.4 µs, 0.70 %
     - 15.0 µs, 3.15 %, listed miss
     - 11.1 µs, 0.75 %
   * - 20.001
     - 11.1 µs, 0.535 %
     - 11.6 µs, 0.97 %, listed miss (sampler off centre)
     - 10.8 µs, 0.18 %
   * - 25.6
     - 10.5 µs, 0.11 %
     - 10.6 µs, 12.8 %, listed miss
     - 10.5 µs, 0.99 %

The lock_time and dtc_gain rows come from the model bench instead, which runs three
cold starts at each corner with the logic in Icarus and the plant's noise drawn from the
corner's noise field. Its lock time runs from the release of rst_n to the point from
which locked stays high and G stays within 2 % of its target, and the G error is taken
at that point. The table gives its cold starts in the release run of 6035728.

.. list-table::
   :header-rows: 1

   * - Ratio
     - tt
     - ss
     - ff
   * - 25.6
     - 8.52 µs, 0.01 %
     - not locked, G 10.45 % off at the run's end (11.66 µs)
     - 8.51 µs, 1.20 %
   * - 20.2
     - 9.33 µs, 0.09 %
     - 8.52 µs, 1.25 %
     - 9.33 µs, 1.14 %
   * - 25.001
     - 9.35 µs, 0.03 %
     - 14.1 µs, 1.99 %
     - 9.67 µs, 1.99 %

lock_time (12 µs) and dtc_gain (2 %) are met at tt and ff and missed at ss, where the
cold start at 25.6 never holds G within 2 % (10.45 % at the run's end) and 25.001 takes
14.1 µs. A cold start that ends unlocked gives no lock time, so the bench prints none
at ss. In the release run it still gave the run's length, 11.66 µs, and its worst
figure of 14.1 µs came from 25.001; the bench was mended after that run. The cause is the slow
path's fault of section 12.4. Because the lock point is where G has come within 2 % of
its target, dtc_gain can lie just under 2 %, as at ff at 25.001. Each corner's model
bench took 164 to 207 s of CPU.

6. Results at each corner
-------------------------

Every row of the specification is listed in the first table, with its figure at tt, ss
and ff, and at 0 °C and 105 °C (written 0 °C / 105 °C) where the row asks for both
temperature ends. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C) and ff
(0.735 V, 0 °C), with resistors and capacitors at ×1.0, ×1.2 and ×0.8. Rows marked (tt)
are judged at tt alone. The margin is that of the worst figure, positive when the row is
met. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 15 11 12 11 11 12 17 11

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Margin
     - Source
     - Run
   * - bands_low
     - ≤ 6.25 GHz
     - 3.46 / 3.38
     - 2.15 / 2.10
     - 5.67 / 5.50
     - +0.58 (ff, 0 °C)
     - schematic, vco bench
     - signoff sim 61c0f78
   * - bands_high
     - ≥ 8.0 GHz
     - 14.98 / 13.83
     - 10.43 / 9.72
     - 20.79 / 19.02
     - +1.72 (ss, 105 °C)
     - schematic, vco bench
     - signoff sim 61c0f78
   * - bands_overlap
     - ≥ 15 %
     - 76.3 / 61.0
     - 57.8 / 37.9
     - 86.3 / 79.0
     - +22.9 (ss, 105 °C)
     - schematic, vco bench
     - signoff sim 61c0f78
   * - prescaler
     - 0 misses
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - met at every point
     - schematic, prescaler bench
     - CI d5771c8
   * - dtc_range
     - ≥ 180 ps
     - 205.5 / 235.0
     - 225.0 / 258.1
     - 198.0 / 224.9
     - +18.0 (ff, 0 °C)
     - schematic, dtc bench
     - CI d5771c8
   * - duty
     - ≤ 2 %
     - 0.18 (25 °C, older design)
     -
     - 0.15 (0 °C, older design)
     - no CI value; 0.09 to 0.43 at three crossings (section 12.8)
     - schematic, dutycheck bench
     - hand runs; make crossings 61c0f78
   * - duty_mismatch
     - ≤ 2 % (tt)
     - 0.013 (seed 1 only, older design)
     -
     -
     - no CI value
     - schematic, duty bench
     - hand run, not in CI
   * - power
     - ≤ 32 mW (tt)
     - 4.19
     -
     -
     - +27.8
     - schematic, loop bench, analog blocks, run started in lock
     - CI ea62ad7
   * - lock_typical
     - 1 (tt)
     - no value; 1 on d5771c8, an older design
     -
     -
     - no value
     - schematic, whole loop, hand run outside CI
     - CI d5771c8
   * - lock_every_corner
     - 1
     - 0 (2.26 ps largest)
     - 1 (1.52 ps largest)
     - 1 (1.84 ps largest)
     - missed at tt
     - schematic, loop bench, the two runs
     - CI ea62ad7
   * - model_agreement
     - ≤ 20 %
     - 9.3
     - 71.7
     - 17.4
     - −51.7 (ss)
     - model against schematic, loop bench, run started in lock
     - hand runs d857eb7
   * - bandwidth_low
     - ≥ 2.5 MHz
     - 3.54
     - 2.72
     - 3.98
     - +0.22 (ss)
     - model, model bench
     - hand run 61c0f78
   * - bandwidth_high
     - ≤ 6.0 MHz
     - 5.47
     - 5.76
     - 5.78
     - +0.22 (ff)
     - model, model bench
     - hand run 61c0f78
   * - phase_margin
     - ≥ 50°
     - 61.1
     - 60.0
     - 57.4
     - +7.4 (ff)
     - model, model bench
     - hand run 61c0f78
   * - jitter
     - ≤ 5.0 ps
     - 1.15
     - 1.14
     - 1.06
     - +3.85 (tt)
     - model estimate, model bench
     - hand run 61c0f78
   * - jitter_stretch
     - ≤ 4.0 ps (stretch)
     - 1.15
     - 1.14
     - 1.06
     - +2.85 (tt)
     - model estimate, model bench
     - hand run 61c0f78
   * - spur
     - ≤ −30 dBc
     - −53.97
     - −52.49
     - −58.53
     - +22.49 (ss)
     - model, model bench
     - hand run 61c0f78
   * - spur_stretch
     - ≤ −35 dBc (stretch)
     - −53.97
     - −52.49
     - −58.53
     - +17.49 (ss)
     - model, model bench
     - hand run 61c0f78
   * - lock_time
     - ≤ 12 µs
     - 9.38
     - 10.52
     - 9.64
     - +1.48 (ss)
     - model with the logic in Icarus, model bench
     - hand run 61c0f78
   * - dtc_gain
     - ≤ 2 %
     - 0.57
     - 1.85
     - 1.94
     - +0.06 (ff)
     - model with the logic in Icarus, model bench
     - hand run 61c0f78
   * - logic_bench
     - 0 failures (tt)
     - 0 (1 listed miss)
     -
     -
     - met
     - logic in Icarus around the model, logic bench
     - signoff sim 3af0342
   * - logic_setup_slack
     - ≥ 0 ps (tt)
     - 32.1, worst of the slow and fast Liberty
     -
     -
     - +32.1
     - extracted layout of the routed logic, flow bench
     - signoff sim 8b2e331
   * - logic_hold_slack
     - ≥ 0 ps (tt)
     - 14.1, worst of the slow and fast Liberty
     -
     -
     - +14.1
     - extracted layout of the routed logic, flow bench
     - signoff sim 8b2e331
   * - logic_route
     - 0 violations (tt)
     - 0
     -
     -
     - met
     - routed logic, flow bench
     - signoff sim 8b2e331

The project's own rows are listed in the next table with the same columns. Their limits
are the project's, set in the sign-off configuration. The three bands rows marked
(rc_low) are the specification's bands rows at one crossing, ss devices at 0.665 V and
105 °C with every R and C 20 % low, where the bands' overlap is least. They are judged
in the ss column alone.

.. list-table::
   :header-rows: 1
   :widths: 15 11 12 11 11 12 17 11

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Margin
     - Source
     - Run
   * - bands_low_rc_low
     - ≤ 6.25 GHz
     -
     - 3.23
     -
     - +3.02
     - schematic, vco bench
     - signoff sim 61c0f78
   * - bands_high_rc_low
     - ≥ 8.0 GHz
     -
     - 10.85
     -
     - +2.85
     - schematic, vco bench
     - signoff sim 61c0f78
   * - bands_overlap_rc_low
     - ≥ 15 %
     -
     - 25.4
     -
     - +10.4
     - schematic, vco bench
     - signoff sim 61c0f78
   * - divider_misses
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - met at every point
     - schematic, divider bench
     - CI d5771c8
   * - divider_setup
     - ≥ 20 ps
     - 48.5 / 43.6
     - 30.7 / 24.8
     - 44.6 / 40.3
     - +4.8 (ss, 105 °C)
     - schematic, divider bench
     - CI d5771c8
   * - divider_hold
     - ≥ 20 ps
     - 37.3 / 40.8
     - 46.7 / 50.9
     - 30.6 / 33.7
     - +10.6 (ff, 0 °C)
     - schematic, divider bench
     - CI d5771c8
   * - divider_dtc
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - met at every point
     - schematic, divider bench
     - CI d5771c8
   * - offset_reach
     - ≥ 3 sigma (tt)
     - 3.22
     -
     -
     - +0.22
     - schematic, offset_mc, 24 seeds
     - CI d5771c8
   * - offset_step
     - ≤ 0.5 LSB (tt)
     - 0.398
     -
     -
     - +0.10
     - schematic, offset_mc
     - CI d5771c8
   * - offset_uncovered
     - 0 seeds (tt)
     - 0
     -
     -
     - met
     - schematic, offset_mc
     - CI d5771c8
   * - cp_loop_margin
     - ≥ 45°
     - 61.7 / 78.5
     - 67.8 / 88.7
     - 51.8 / 64.8
     - +6.8 (ff, 0 °C)
     - schematic, cp_loop bench, least of three supplies
     - signoff sim d4a50e1
   * - slow_reach
     - ≥ 1
     - 2.33 / 12.3
     - 2.04 / 11.5
     - 3.02 / 22.0
     - +1.04 (ss, 0 °C)
     - schematic, slow bench
     - signoff sim 61c0f78
   * - slow_crossover
     - 0.5 to 2 kHz
     - 0.99 / 1.03
     - 0.65 / 0.65
     - 1.68 / 1.78
     - +0.15 (ss, 0 °C)
     - schematic, slow bench
     - signoff sim 61c0f78
   * - heating
     - ≤ 2 ps
     - 5.14
     - 17.03
     - 1.32
     - −15.03 (ss)
     - model, model bench
     - hand run 61c0f78
   * - heating_counts
     - 0 errors
     - 0
     - 0
     - 0
     - met
     - model, model bench
     - hand run 61c0f78
   * - heating_bandwidth_low
     - ≥ 2.5 MHz
     - 2.20
     - 1.97
     - 2.79
     - −0.53 (ss)
     - model, model bench
     - hand run 61c0f78
   * - heating_bandwidth_high
     - ≤ 6.0 MHz
     - 12.54
     - 9.73
     - 12.66
     - −6.66 (ff)
     - model, model bench
     - hand run 61c0f78
   * - heating_phase_margin
     - ≥ 50°
     - 54.1
     - 52.1
     - 50.8
     - +0.8 (ff)
     - model, model bench
     - hand run 61c0f78

The misses share few causes. The heating rows miss because the heating runs keep the
pump code of one temperature end to the other, and on the 1 ms ramp vctrl leaves vmid
behind the slow path's crossover (design failures note, section 25).
lock_every_corner misses at tt, where the settling run on the fitted oscillator is still
closing on its offset over the judged cycles, and model_agreement misses at ss (section
10, and design failures note, section 29). lock_typical has no value, because
the whole tt loop run costs more than CI allows at the tolerance that its pin check
needs and is a hand run. The duty rows have no bench in CI. Each stands in the pending
list (section 14) with its reason.

7. Margins with doubled wire loads
----------------------------------

Nothing analog is drawn, so wire loads stand in for layout. Every net of the benches
carries cwire, 0.15 fF in CI, and ``make wireload`` reruns every bench with a row, and
the model, whose parameters it measures again from the wire-loaded blocks, with
cwire = 0.3 fF at every corner. The loop runs the specification's two runs at every
corner there. The table gives each row's worst figure and its margin to the limit at
both loads, at 0.15 fF from the CI run of d5771c8 and at 0.3 fF from ``make wireload``
on the same commit (schematic and model). It is made by ``make margins`` from the two
runs' values. A row with no value gave none in that run.

.. include:: margins.rst

Doubling the wire loads moves most rows by little. It costs the divider's retimer its
setup margin at ss and 105 °C (24.8 ps to 4.7 ps beyond the flop's own, against 20 ps),
where an edge select on the retimer would then be needed, and the sampler trim's reach
(3.22 to 2.82 sigma). dtc_gain at ss rises to 21.4 %. At tt the specification's two runs
show the loop's lock with doubled wire loads. The transistor run started in lock keeps
every count right for 10 cycles and corrects with the right sign, and the settling run
on the fitted oscillator ends at 2.54 ps largest and 1.30 ps mean over its last 32
cycles, so the 2 ps band is missed there as at ss and ff with 0.15 fF. power,
lock_typical and logic_bench have no value at 0.3 fF, because the loop runs the two runs
there and the logic bench has no wire loads. These moves stand under wireload in the
pending list.

The pump's matching loop got its row, cp_loop_margin, after those runs. The next table
gives its margins from two signoff sim runs of the cp_loop bench on d4a50e1 at every
corner, both temperature ends and three supplies, at 0.15 fF and with
``--at cwire=0.3e-15`` (schematic), set out by ``doc/margins.py --rows cp_loop_margin``.

.. include:: margins_cp_loop.rst

Doubling the wire loads takes the loop's least margin from 51.8° to 48.0°, both at ff,
0 °C and 0.665 V.

8. Jitter and phase noise by source
-----------------------------------

The noise is estimated on the linear loop from each corner's noise field, which the
model bench fills by ngspice noise and transient runs of the schematic. ngspice has no
periodic noise analysis and its devices are silent in transient, so no figure here is
the jitter of a noiseless run. The ring follows Hajimiri and Lee ("A General Theory of
Phase Noise in Electrical Oscillators"), ``L = Γ² (i_n²/Δf) / (2 q_max² Δω²)`` with
Γ_rms for white noise and its mean Γ_0 for flicker, scaled to the output as f² and
shaped by ``|1 / (1 + G_ol)|²``. The reference, the pump (2π / I_cp per ampere), the DTC
(2π f_ref per second of edge jitter) and R1 (4kT R1, through C2 against R1 and C1 into
the VCO) are shaped by the closed loop. The jitter of each source is

.. math::

   \sigma_t = \frac{\sqrt{2 \int_{1\,\mathrm{MHz}}^{156\,\mathrm{MHz}} L(f)\, df}}{2 \pi f_\mathrm{out}}

and the total adds them in quadrature. It is given at the loop setting with the largest
total, searched over each band's weakest and strongest gain and both ends of its ratios.

The kit's model cards carry an empty noise section, so every device's flicker noise
comes from the default coefficients of BSIM-CMG, and the table repeats the figures with
all flicker ten times larger. The reference is not simulated. Its phase noise is an
assumed floor of −150 dBc/Hz with a 1/f rise below 1 MHz, taken for a 312.5 MHz
crystal-derived clock with its input buffer. The table gives the jitter by source from
1 to 156 MHz (model estimate, model bench, CI d5771c8).

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - tt, flicker ×10
     - ss
     - ss, flicker ×10
     - ff
     - ff, flicker ×10
   * - loop setting (band, ratio, pump code)
     - 26, 20.0, 1
     - 26, 20.0, 1
     - 8, 22.0625, 4
     - 8, 22.0625, 4
     - 38, 25.375, 1
     - 38, 25.375, 1
   * - ring
     - 0.653 ps
     - 0.742 ps
     - 1.127 ps
     - 1.332 ps
     - 0.466 ps
     - 0.528 ps
   * - R1
     - 0.736 ps
     - 0.736 ps
     - 0.497 ps
     - 0.497 ps
     - 0.664 ps
     - 0.664 ps
   * - pump
     - 0.250 ps
     - 0.250 ps
     - 0.177 ps
     - 0.177 ps
     - 0.222 ps
     - 0.222 ps
   * - DTC
     - 0.126 ps
     - 0.141 ps
     - 0.106 ps
     - 0.119 ps
     - 0.113 ps
     - 0.124 ps
   * - reference (assumed)
     - 0.061 ps
     - 0.061 ps
     - 0.035 ps
     - 0.035 ps
     - 0.070 ps
     - 0.070 ps
   * - total
     - 1.024 ps
     - 1.085 ps
     - 1.249 ps
     - 1.438 ps
     - 0.852 ps
     - 0.888 ps

The phase noise by source at tt, at the loop setting of the table, is shown below. It
comes from the model, in the model bench run at tt that wrote the committed tt corner
file of e54d72d (``make corners``, ``build/model/tt``). Its jitter by source lies within
1 fs of the CI run's.

.. image:: phase_noise_tt.png

9. Spur
-------

The spur row is taken at ratio 25.6 in the model bench's cold start once the LMS has
settled. The model's DTC takes its delay by code from the dtc bench at the corner, so
the DTC's nonlinearity is in the figure (\|INL\| at most 0.38 LSB and \|DNL\| at most
0.02 LSB at every corner and both temperature ends, schematic, dtc bench, CI d5771c8).
The spur is the largest line of the output's excess phase over the settled record,
lines at multiples of f_ref left out. The table gives it by corner (model, model bench,
release run of 6035728), with the G at which the record was taken.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spur
     - Offset
     - G (target)
   * - tt
     - −85.25 dBc
     - 62.5 MHz
     - 74.23 (74.24)
   * - ss
     - −70.67 dBc
     - 62.5 MHz
     - 67.95 (61.53)
   * - ff
     - −66.75 dBc
     - 20.78 MHz
     - 79.38 (80.21)

The worst spur, −66.75 dBc at ff, meets the −30 dBc row and the −35 dBc stretch row.
Note that at ss the record was taken with G 10.45 % above its target, after the cold
start of section 5 that missed dtc_gain.

10. Lock transient
------------------

The loop bench (``benches/loop.py``, schematic, with the logic in Icarus through
``d_cosim``) runs at ratio 25.6. It finds the preset band, measures the ring at vmid and
vmid ∓ vdd/14 in that band with its loads, sets vctrl from a parabola through the three
points and the pump code from their slope by the logic's rule, and takes G as the
model's target, T_vco over the mean LSB of the DTC's code table, in which two inverters
of the retimer's output size drive the DTC as the retimer does. A probe run with vctrl
clamped at its preset then times the ring's fb edges, and the reference of every later
run follows them with fb 10 ps ahead. The presets are taken twice. The first pass finds
the running ring's current onto vfix, and the second takes vfix where the held slow path
settles with it. vctrl stays clamped through the ring's start and is let go 0.3 ns
before the first reference edge, and the logic enters through the preset entry. Lock is
judged over the last 32 reference cycles: every count 25 or 26 with every five in a row
summing to 128, and \|fb − ref\| at the PFD within 2 ps. CI runs the specification's two runs at
every corner, a settling run with the oscillator and divider fitted to their benches at
the corner, and ten reference cycles on transistors alone started in lock, whose last
ten cycles also give the analog blocks' power. The whole transistor loop at tt takes
over 30 minutes and runs by hand (``make loop C=tt``). The table gives the figures of
the CI run of d5771c8 (schematic), when CI still ran the whole loop at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - preset band, pump code, G (codes)
     - 18, 2, 75.58
     - 4, 6, 62.91
     - 41, 1, 81.81
   * - running ring's current onto vfix at the preset (nA)
     - 35.2
     - 21.2
     - 20.9
   * - run judged for lock
     - whole transistor loop, 0.43 µs
     - settling run on the fitted oscillator and divider, 0.43 µs
     - as ss
   * - phase error at 0.1, 0.2, 0.3, 0.4 µs (ps)
     - −6.34, −1.47, −0.80, 1.45
     - −6.27, −2.33, −2.60, −0.70
     - −7.47, 1.90, 0.85, 0.07
   * - largest and mean error, last 32 cycles (ps)
     - 1.94, 0.76
     - 2.53, −0.85
     - 2.59, 1.39
   * - count misses, last 32 cycles, and the logic's lock flag
     - 0, 1
     - 0, 1
     - 0, 1
   * - transistor run started in lock, misses in 10 cycles and change of the filter's
       zero node
     -
     - 0, −0.084 mV (right sign)
     - 0, −0.131 mV (right sign)
   * - model replay, largest difference in % of the step
     - 116.9 (whole run)
     - 42.1 (run started in lock)
     - 83.2 (run started in lock)
   * - supply power of the analog blocks, last 32 cycles
     - 3.68 mW
     -
     -
   * - CPU time
     - 26.5 min
     - 11.9 min
     - 15.6 min

At tt the whole transistor loop met the lock rule (lock_typical) in that run, but the
phase error was still rising 7.5 ps/µs over the last 32 cycles and the model's replay
settled at +8.3 ps. The run ended before the loop's static state, and a longer run would
likely leave the band, so this stands open in the pending list (lock_settled). At ss and
ff the settling runs of that commit ended 0.5 and 0.6 ps outside the band, with G from a DTC
deck of the bench's own whose drive was unlike the retimer's (Design failures, sections
8 and 28). On the current design, with G from the code table, hand runs of the loop
bench's two runs give the next table (schematic; ss and ff on 2811587, tt on 9832e05).
The rows of the run started in lock and of the model's replay come from hand runs of
that run and its replay alone on d857eb7, which starts the pump's Ccomp at its operating
voltage (Design failures, section 29). The settling run has a deck of its own, which
d857eb7 leaves unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - preset band, pump code, G (codes)
     - 17, 2, 74.20
     - 4, 7, 61.50
     - 41, 2, 80.17
   * - phase error at 0.1, 0.2, 0.3, 0.4 µs (ps)
     - −7.54, 1.42, 1.06, 0.76
     - −6.72, 0.90, −0.69, −1.48
     - −4.86, 1.71, 1.51, 1.13
   * - largest and mean error, last 32 cycles (ps)
     - 2.25, 1.07
     - 1.52, −0.64
     - 1.84, 1.41
   * - count misses, last 32 cycles, and the logic's lock flag
     - 0, 1
     - 0, 1
     - 0, 1
   * - transistor run started in lock, misses in 10 cycles and change of the filter's
       zero node
     - 0, −0.087 mV (right sign)
     - 0, −0.099 mV (right sign)
     - 0, −0.144 mV (right sign)
   * - supply power of the analog blocks, last 10 cycles of that run
     - 4.19 mW
     -
     -
   * - model replay, largest difference in % of the step
     - 9.3 (run started in lock)
     - 71.7 (run started in lock)
     - 17.4 (run started in lock)
   * - CPU time
     - 25.8 min
     - 22.2 min
     - 31.2 min

At tt the settling run misses the band by 0.25 ps at the start of the judged cycles,
while its mean error is still falling from 1.42 to 0.71 ps over them, so
lock_every_corner stands in the pending list for tt.

The transient at tt is shown below, from a ``signoff sim`` run of the loop bench at tt
(``build/loop_ci_tt``) on d5771c8, whose waveforms and figures are identical to those
of the CI run.

.. image:: lock_tt.png

The model is compared with the transistors on the same run. The replay starts from the
filter's state at the second reference edge of the transistor run and is driven by the
same reference edges, codes and counts. model_agreement is the largest cycle-by-cycle
difference of the two phase errors as a share of the 10 ps step, and its limit of 20 %
allows 2 ps. The lock plot above draws both traces but not their difference against
that limit, so the plot below adds it. At tt the difference reaches 11.7 ps (116.9 %)
near 0.17 µs. The replay does not follow the starved ring (Design failures, section 9).

.. image:: agreement_tt.png

The model's cold start at 25.6 and tt, with the logic in Icarus, is shown below. It is
the run of ``make lock`` in ``build/model/lock_tt``, made on the tt corner file of
0dbd220 (the same file as at d5771c8, regenerated since in e54d72d). It locked 9.32 µs
after the release of rst_n, with G 74.5 against a target of 74.24 (0.35 %).

.. image:: lock_cold_tt.png

11. Power and area
------------------

The power of the analog blocks and of the routed logic, and the logic's area and cell
count, are given below from the loop bench and the flow bench.

.. include:: power_area.rst

12. Blocks, loop model, slow path, divider, trim, DCC and corner crossings
--------------------------------------------------------------------------

12.1 Blocks
~~~~~~~~~~~

The table gives each block's device count and its figure at tt. Device count sets the
CPU time of the whole-loop run. Figures from the model bench are the block measurements
that it makes before it fits and runs the model.

.. list-table::
   :header-rows: 1
   :widths: 18 10 42 30

   * - Block
     - Devices
     - Figure (schematic, tt)
     - Run
   * - bias
     - 10
     - ibcp 9.5 µA (vlo/Rref), hold levels 0.305, 0.354 and 0.403 V
     - hand DC run of the block for ibcp, model bench in CI d5771c8 for the hold
       levels
   * - vco
     - 27
     - 3.46 to 14.98 GHz over 64 bands at 0 °C, 3.36 mW at 8.0 GHz
     - vco bench, CI d5771c8
   * - vcobuf
     - 10
     - 0.044 mW at 8.0 GHz and 0 °C
     - vco bench, CI d5771c8
   * - prescaler, pcounter, scounter, retime
     - 24, 60, 32, 11
     - no miss at 6.25, 7.1 and 8.0 GHz at every corner and both temperature ends,
       retimer clock to div_clk 7.58 ps
     - prescaler and divider benches and model bench, CI d5771c8
   * - dtc
     - 43
     - 213.8 ps from code 0 to 127 at 25 °C, 1.684 ps a code
     - model bench, CI d5771c8
   * - pfd
     - 34
     - reset pulse 37.7 ps, static offset with the pump +1.25 ps
     - model bench, CI d5771c8
   * - cp
     - 62
     - 9.12 µA of charge a unit of skew near balance at code 3
     - model bench, CI d5771c8
   * - lpf
     - 0
     - R1 20 kΩ, C1 11 pF and C2 0.7 pF drawn, fitted as 18.0 kΩ, 11.0 pF and 0.709 pF
       with the wire loads and the pump's output
     - model bench (admittance fit), CI d5771c8
   * - vwin
     - 12
     - trips at 0.150 and 0.551 V
     - model bench, CI d5771c8
   * - bbpd
     - 34
     - threshold −0.70 ps at trim 32, −16.5 to +15.6 ps over the trim
     - model bench, CI d5771c8
   * - slow
     - 244
     - vfix preset 0.333 V at 0 °C and 0.314 V at 105 °C, crossover 1.44 to 1.51 kHz
     - slow bench, CI d5771c8
   * - outbuf
     - 22
     - duty 40.8 to 59.1 % over the trim codes, 0.55 mW
     - hand run of ``benches/duty.sp``
   * - dccdet, dcccmp
     - 4, 24
     - tau 20 ns, comparator offset trim ±29 mV
     - hand runs of ``benches/duty.sp`` and of the blocks

The running ring puts 1.64 nA onto vctrl at tt (model bench, CI d5771c8), which the
pump must draw back each reference period. With the PFD's own offset it sets the loop's
static phase offset, which the model gives as its worst over the vctrl window at the
codes in use (15.7 ps at tt, −23.5 ps at ss and 17.8 ps at ff). The sampler's trim
centres on it (section 12.6).

12.2 Logic clocks, crossings and bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ref_clk (312.5 MHz) runs the register block, the ratio commit, the sequencer with its
band search and K_vco count, the lock detect and the DCC. div_clk, the retimed divider
output, runs the accumulator with the residue's fraction, the near-integer pattern, the
LMS on G and the centring of the sampler threshold, all on its falling edge. The
clock-domain crossings are listed in the table.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Method
   * - rst_n release
     - pin
     - ref_clk, div_clk (falling), ref_clk in doura_dcc
     - two flops in each domain
   * - transfer request and acknowledge
     - ref_clk, div_clk
     - div_clk, ref_clk
     - toggle handshake, two flops
   * - N_int, K, M, the fraction and its remainder, G and its load flag
     - ref_clk
     - div_clk
     - bundle held still under the handshake
   * - centring on, LMS on
     - ref_clk
     - div_clk
     - levels from flops, two flops each
   * - BBTRIM preset
     - ref_clk
     - div_clk
     - quasi-static word, two flops a bit
   * - snapshot request and acknowledge
     - div_clk, ref_clk
     - ref_clk, div_clk
     - toggle handshake, two flops
   * - live G and trim
     - div_clk
     - ref_clk
     - bundle held still under the handshake
   * - div_clk edge count
     - div_clk
     - ref_clk
     - 16-bit Gray code, two flops
   * - centred, settled, railed, pattern running
     - div_clk
     - ref_clk
     - levels, two flops each
   * - dcc_q, vwin_low, vwin_high
     - pins
     - ref_clk
     - two flops
   * - early
     - sampler
     - div_clk
     - one capture flop, timed in lock

early has no synchroniser. It is used only from centring on, when the loop is locked
and early settles between the rising and falling edges of div_clk, and a synchroniser
would add an edge of latency to both loops. A write of BBTRIM while centring is off can
show a mixed code on bbtrim for one div_clk cycle. The longest paths are the code's
15 × 16 bit multiply within one div_clk period, and the sampler decision, which must
reach its capture flop before div_clk falls, three VCO periods after its rise. The
routed logic's timing is given by the flow bench (section 11).

The logic bench runs the logic in Icarus under cocotb, closed around the model plant of
section 12.3 with each corner's parameter file and no noise. Its cases are listed in the
table. In the release run of 6035728 it passed 468 of 479 checks and printed
failures = 0 with 6 listed misses, all of them ss cases that the slow path's fault
causes (section 12.4), in 65.9 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Case
     - Content
     - Result
   * - reset_no_unknown
     - reset before any clock, held and released with the plant running, every
       address read
     - no X or Z on any output, reset values right, 7 of 7 checks
   * - cold_C_R, 15 cases
     - cold start from G0 = 76 at tt, ss and ff and ratios 20.0, 23.5, 25.001, 20.001
       and 25.6
     - tt and ff locked with the band, D and pump code of the rules, no count miss and
       G within 2 % (section 5), every ss case a listed miss
   * - pattern_ss_25.001_far
     - near-integer pattern at ss from G0 = 100
     - G 62.4 against 63, LOCKED only after 15.0 µs with the trim at 0, listed miss
   * - sampler_offset_high, sampler_offset_low
     - tt at 25.6 with the sampler threshold moved 3 ps later or earlier
     - trim settled at 27 and 39, locked in 10.5 µs, 17 of 17 checks each
   * - cal_fail_dtc_short
     - tt at 25.6 with the DTC step halved, target G 148
     - CAL_FAIL from CALIBRATE after 9.29 µs, 11 of 11 checks
   * - cal_fail_sampler_stuck
     - preset entry with early stuck at 1
     - CAL_FAIL from CENTRE after 2048 cycles, 10 of 10 checks
   * - band_reach_search_fail
     - tt with every band's swing cut, target between two bands
     - band stepped in settling, two searches, SEARCH_FAIL, 11 of 11 checks
   * - refused_writes
     - six refused ratios written in lock (K = M, K > M, M = 0, 25.8, 19.5, 26.0)
     - error bit set each time, ratio and counts kept over 398 cycles, 20 of 20 checks
   * - lol_recovery
     - ring frequency dropped 6 % in lock at tt
     - lol after 0.595 µs, relock by a new search in 10.3 µs (band 18 to 15), 14 of 14
       checks
   * - reset_mid_calibration
     - reset during calibration at 23.5, then a new cold start
     - no X or Z, locked in 9.3 µs, 23 of 23 checks
   * - dcc_duty_low, _zero, _high
     - DCC against a duty plant at 44, 50 and 56 % before correction
     - 49.8, 50.0 and 49.9 % after, 9 of 9 checks each
   * - dcc_offset_high, _low, _high_narrow, _low_narrow
     - comparator offset of ±20 mV
     - auto-zero sets dcc_os to 27, 4, 31 and 0, duty 50.0 %, 9 of 9 checks each
   * - dcc_drift_up, _down, dcc_noise
     - duty drifting ±0.1 % a µs, or 2 mV of comparator noise
     - tracking within 1.8 codes, 3 of 3, 3 of 3 and 4 of 4 checks
   * - dcc_timing_in_loop, dcc_reset_mid_search
     - DCC inside a preset entry, and reset in the middle of its search
     - 12 of 12 and 9 of 9 checks

12.3 Loop model
~~~~~~~~~~~~~~~

The loop model is an edge-by-edge, event-driven time-domain model in numpy and scipy, in
``model/``. The reference, divider, DTC, PFD and sampler edges are events, and between
them the filter state and the VCO phase are advanced in closed form. The logic in Icarus
closes the loop around it for the cold starts, and the linear loop built from the same
parameters gives bandwidth, phase margin and noise.

Between events a constant current I flows onto vctrl (v), and the filter is solved
exactly for it. z is the node between R1 and C1, C = C1 + C2 and τp = R1 C1 C2 / C:

.. math::

   m &= (C_2 v + C_1 z)/C + I\,dt/C \\
   d &= I \tau_p / C_2 + (v - z - I \tau_p / C_2)\, e^{-dt/\tau_p} \\
   v' &= m + (C_1/C)\, d, \qquad z' = m - (C_2/C)\, d

While hold is set, v stays at its hold level and z relaxes to it with R1 C1. The current
is the ring's own current onto vctrl plus the pump currents while up or dn is high. The
pump's plateau currents and their slopes against vctrl are scaled so that code 3
delivers the measured charge per unit skew Q_eff (pump_effective):

.. math::

   I &= I_\mathrm{ring} + \mathrm{up}\, I_\mathrm{up}(k, v) - \mathrm{dn}\, I_\mathrm{dn}(k, v) \\
   I_\mathrm{up}(k, v) &= g \max(0,\ I_{\mathrm{up},k} + s_{\mathrm{up},k} (v - v_\mathrm{mid})),
   \qquad g = 2 Q_\mathrm{eff} / (I_{\mathrm{up},3} + I_{\mathrm{dn},3})

and likewise for dn. The VCO phase in cycles is the integral of the tuning law, taken
over v(t) of the filter solution by three-point Gauss-Legendre, and an edge time is
found by Newton steps on φ:

.. math::

   \varphi(t + dt) = \varphi(t) + \int_0^{dt} f(\mathrm{band}, v(s))\, ds

f(band, v) is a monotone cubic (PCHIP) through the measured bands' curves. A band
between them is interpolated in period and scaled to the coarse table of frequency by
band. The divider loads ``N = 3P + S`` three VCO periods after a div rising edge, the
next rise comes when φ has advanced by N, and div falls div_high_cycles after the rise.
Both edges reach the logic and the DTC after the retime delay, and the DTC gives
``t_fb = t_div + t_dtc[code]`` from its measured delay by code.

The PFD sets up at ref and dn at fb and clears both t_reset after the later of the two.
The ref input is delayed by ``skew = pfd_offset − b(I_up3, I_dn3)`` (fb by −skew when it
is negative) so that the balance point at code 3 and vmid is the measured offset, where

.. math::

   b(I_\mathrm{up}, I_\mathrm{dn}) = t_\mathrm{reset} (I_\mathrm{dn} - I_\mathrm{up}) / \min(I_\mathrm{up}, I_\mathrm{dn})

The sampler reads early = 1 when an fb rising edge lies in
``(t_ref + θ[trim] − t_high, t_ref + θ[trim]]``, where θ is the measured threshold by trim
code and t_high is div_high_cycles VCO periods.

The linear loop is the type II third-order loop of the same parts:

.. math::

   Z(s) &= \frac{1 + s R_1 C_1}{s C (1 + s \tau_p)} \\
   G_\mathrm{ol}(s) &= \frac{I_\mathrm{cp}}{2\pi}\, Z(s)\, \frac{2\pi K_\mathrm{vco}}{s}\, \frac{1}{N},
   \qquad H(s) = \frac{N\, G_\mathrm{ol}}{1 + G_\mathrm{ol}}

The phase margin is ``180° + arg G_ol`` where ``|G_ol| = 1``, and the bandwidth is the
highest frequency where ``|H|`` falls through N/√2. I_cp is the mean of the scaled up and
down currents at vmid. The static offset is the skew at which the pump delivers no net
charge in a reference period, with the ring's current drawn back:

.. math::

   \Delta t = \mathrm{skew} + b(I_\mathrm{up}(k, v), I_\mathrm{dn}(k, v))
              - I_\mathrm{ring}\, T_\mathrm{ref} / ((I_\mathrm{up} + I_\mathrm{dn})/2)

The bandwidth and margin rows take every band in use (one whose range between vwin_low
and vwin_high overlaps 6.25 to 8.0 GHz), every ratio it serves from 20.0 to 25.6 in
steps of 1/64, and every D that the 512-cycle counts at vml and vmh can give. The pump
code is the one whose D (4 + k) lies nearest T = 119 on a log scale, the lower on a tie,
as in the logic. Each band is judged at the local K_vco, the slope of f against v, over
the vctrl range that acquisition can leave, where the target lies within half a band
step of the band's frequency at vmid. The weakest and strongest K_vco I_cp / N of each
band set the least and greatest bandwidth. The table gives where each bound falls
(model, model bench, CI d5771c8).

.. list-table::
   :header-rows: 1

   * - Bound
     - tt
     - ss
     - ff
   * - least bandwidth (band, ratio, vctrl, pump code)
     - 3.58 MHz (20, 25.203, 0.390 V, 2)
     - 1.74 MHz (5, 25.484, 0.450 V, 5)
     - 4.77 MHz (45, 25.5, 0.389 V, 1)
   * - greatest bandwidth (band, ratio, vctrl, pump code)
     - 4.56 MHz (26, 20.0, 0.329 V, 2)
     - 3.18 MHz (10, 20.078, 0.311 V, 7)
     - 5.79 MHz (38, 25.375, 0.352 V, 0)
   * - least phase margin
     - 61.2° at the least bandwidth's point
     - 57.3°, as tt
     - 59.7°, as tt

The parameters by corner are listed in the next table. The model bench measures each on
transistor benches of the schematic at the corner and writes them to a corner file. The
figures are those of the CI run of d5771c8. The committed files in ``model/corners``
come from hand runs of the same bench (``make corners``), last on e54d72d.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - supply, temperature
     - 0.70 V, 25 °C
     - 0.665 V, 105 °C
     - 0.735 V, 0 °C
   * - retime delay
     - 7.58 ps
     - 9.78 ps
     - 6.37 ps
   * - DTC delay at code 0, code 127
     - 86.0, 299.9 ps
     - 124.4, 382.4 ps
     - 63.3, 261.3 ps
   * - DTC LSB
     - 1.684 ps
     - 2.032 ps
     - 1.558 ps
   * - R1, C1, C2 (fitted)
     - 18.0 kΩ, 11.0 pF, 0.709 pF
     - 21.6 kΩ, 13.2 pF, 0.847 pF
     - 14.4 kΩ, 8.80 pF, 0.572 pF
   * - pump charge per unit skew (pump_effective)
     - 9.12 µA
     - 7.09 µA
     - 12.32 µA
   * - ring current onto vctrl (vctrl_leak)
     - 1.64 nA
     - 0.62 nA
     - 2.05 nA
   * - PFD reset, offset
     - 37.7, 1.25 ps
     - 52.1, −0.78 ps
     - 30.0, 2.23 ps
   * - sampler threshold at trim 0, 32, 63
     - −16.5, −0.70, 15.6 ps
     - −18.9, −0.31, 16.7 ps
     - −16.2, −2.54, 13.7 ps
   * - vwin low, high
     - 0.150, 0.551 V
     - 0.141, 0.523 V
     - 0.158, 0.579 V
   * - hold vml, vmid, vmh
     - 0.305, 0.354, 0.403 V
     - 0.293, 0.339, 0.385 V
     - 0.320, 0.371, 0.423 V
   * - ring's supply sensitivity used in the supply step
     - 7.00 GHz/V
     - 11.41 GHz/V
     - 2.95 GHz/V

12.4 Slow path
~~~~~~~~~~~~~~

The ring's foot has a fixed share on vfix, which the slow path (``circuits/slow.sp``)
drives. While slow_hold is high a diode copy of the foot device presets vfix. The copy
is fed through an always-on PMOS and a resistor, so its current follows the ring's
pull-ups as well as R, and the preset lies at 0.313 to 0.336 V over the corners and ends
(0.330 V at ss and 105 °C with R and C 20 % low). Released, a transconductor with a 1.3
to 3.4 nA tail compares vctrl with vmid and integrates into 100 pF, so vctrl is pulled
back to vmid with a crossover of 0.65 to 1.78 kHz. The control device is slvt, so the
ring tunes from the bottom of the vctrl window. The table gives the slow bench's figures
(schematic, ``benches/slow_bench.py``, signoff sim at tt, ss and ff on 61c0f78). Reach
is the range in the direction that the die's drift asks over the drift at fixed vfix
plus half a band step, times 4/3.

.. list-table::
   :header-rows: 1

   * - Point
     - Reach
     - Need (MHz)
     - Crossover (kHz)
     - gm (nS)
     - Leakage (nA)
     - K_vdd, held (GHz/V)
   * - ss, 0 °C
     - 2.04
     - 1550
     - 0.65
     - 30
     - −0.21
     - 10.9 (18.7)
   * - ss, 105 °C
     - 11.5
     - 469
     - 0.65
     - 29
     - −0.37
     - 11.6 (17.2)
   * - tt, 0 °C
     - 2.33
     - 1376
     - 0.99
     - 40
     - −0.26
     - 8.7 (16.1)
   * - tt, 105 °C
     - 12.3
     - 436
     - 1.03
     - 38
     - −0.49
     - 10.1 (15.5)
   * - ff, 0 °C
     - 3.02
     - 1011
     - 1.68
     - 55
     - −0.35
     - 7.1 (13.8)
   * - ff, 105 °C
     - 22.0
     - 232
     - 1.78
     - 52
     - −0.66
     - 8.4 (13.4)

The last column is the ring's supply sensitivity at 8.0 GHz with vfix released and, in
parentheses, held, where the preset follows vdd. The leakage column is the slow path's
own current onto vfix with the ring stopped.

While held, 32 copies of the preset cell drive vfix through a T-switch: an NMOS outer
arm and a transmission-gate inner arm, whose middle node a follower holds at vfix once
the path is released, so the inner arm sees almost no voltage. The tail reference was
scaled by 2/3 to centre the crossover's 2.7 times spread over the corners in the 0.5 to
2 kHz window. The table gives the slow bench's figures at 0 °C / 105 °C from the same
runs. Settling is from an empty capacitor to within 0.1 mV of the preset,
against 208 ns of bias, and the load is the released path's static current onto vfix,
Nfix's gate included, with the follower's offset at ±3σ, against the 1.4 nA that 50 mV
of vctrl offset holds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drive (Ω)
     - Settling (ns)
     - Load (nA)
     - Crossover (kHz)
   * - tt
     - 93 / 102
     - 84 / 90
     - 0.29 / 0.38
     - 0.99 / 1.03
   * - ss
     - 134 / 140
     - 142 / 146
     - 0.31 / 0.41
     - 0.65 / 0.65
   * - ff
     - 67 / 76
     - 50 / 54
     - 0.28 / 0.35
     - 1.68 / 1.78

The running ring's DC current onto vfix is Nfix's gate tunnelling, −0.035 nA at 0 °C
and −0.08 nA at 105 °C at every corner, from operating points of the device over a
running cycle (section 12.9). The 4 to 68 nA that an earlier release gave were the
trapezoidal rule's residue at 2.5 ps (Design failures, section 18), so the fault
slow_path_ring_current is closed. The path holds the ring through heating without a
count error at every corner, but its 0.65 kHz crossover at ss leaves vctrl up to 144 mV
from vmid on the 1 ms ramp (Design failures, section 25).

Supply step. Before the running ring's current was in the model (hand runs of the model
bench on 5512f98), a 10 mV supply step while locked at 25.6 moved the phase by up to
524 ps at tt, 1055 ps at ss and 173 ps at ff. The count never erred, so the logic kept
lock, but the phase left the 2 ps window for the length of the transient. With the
current in the model (``make supply`` on 0dbd220, ``build/model/supply``) the released
slow path loses lock before the step at every corner, with 2 count errors each, so the
step itself is not measured on this design. The model moves only the ring's frequency
with the supply and leaves the pump, bias, DTC, retimer and sampler where they are. The
plot is shown below.

.. image:: supply_step.png

12.5 Divider
~~~~~~~~~~~~

The whole divider (``benches/divider.sp``, schematic) steps N through every count from
19 to 26 by one and by two, both ways, at 6.25 GHz, 8.0 GHz and the fastest band that
band search visits (from the model's search path on each corner file, 8.75 GHz at ss),
at both temperature ends. Its DTC codes run up to the largest that the logic writes at
the corner, G0 (76 codes) through band search or 1.1 times a VCO period at ratio 20.0
over the DTC's LSB in lock, whichever is larger (105 at tt, 87 at ss, 113 at ff). In the
CI run of d5771c8 it miscounted no interval and no DTC edge at any point, and the
retimer kept at least 24.8 ps of setup (ss, 105 °C) and 30.6 ps of hold (ff, 0 °C)
beyond the flop's own 18 ps and 6 ps, so no edge select is needed on the retimer at
0.15 fF. A hand run at ss and 105 °C, 8.75 GHz, measured 69 ps from the last fed-back
edge to the next code change.

12.6 Sampler trim
~~~~~~~~~~~~~~~~~

The sampler's ref delay trim spans about ±16 ps in six bits, at no more than 0.4 of a
DTC LSB a step. Over 24 fixed seeds of threshold mismatch (15 mV/√nfin on every device
of PFD, pump, sampler and bias) the offset between the pump's lock point and the
sampler's threshold has a sigma of 4.48 ps at tt with the pump's long slvt mirrors
(``benches/offset_mc.py``). In the CI run of d5771c8 the trim reached 3.22 sigma about
the mean offset on its shorter side, its largest step was 0.398 LSB and no seed lay
outside its reach.

12.7 Duty-cycle correction
~~~~~~~~~~~~~~~~~~~~~~~~~~

The DCC sets the output buffer's trim so that the clock's duty is 50 %. An RC detector
averages the output (tau 20 ns) against a mid-supply reference, and a clocked comparator
with a 5-bit offset trim compares the two. The sequence starts with settling and works
in slots of 32 reference cycles, one decision a slot. Five auto-zero decisions set the
comparator's offset trim, six decisions set the buffer's trim by binary search, and
tracking then steps one code when two decisions agree. The logic bench checks the
sequence against a duty plant (section 12.2). On transistors the closed run met the
duty row in hand runs of the dutycheck bench (0.18 % at tt and 25 °C and 0.15 % at ff
and 0 °C, from 6.3 and 3.6 % before correction), but a point costs 10 to 19 CPU minutes,
so the duty rows are not in CI.

12.8 Corner crossings
~~~~~~~~~~~~~~~~~~~~~

Beyond its three corners the specification's ranges allow crossings of devices,
temperature, supply and passives. ``make crossings`` ran each block's shortest bench
once at the four crossings of ``benches/crossings.toml``, outside CI, on commit d372c89
(schematic). The benches that the slow path's preset feeds (vco, slow, model and
dutycheck) ran again on 61c0f78, after the preset was mended, and their rows below come
from that run. The crossings are listed in the table. Benches whose rows ask for both
temperature ends ran at both, so the crossing's own temperature applies to the model,
duty and check benches.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - vdd (V)
     - Temperature (°C)
     - R and C
   * - ss_cold
     - ss
     - 0.665
     - 0
     - +20 %
   * - ff_hot_low
     - ff
     - 0.665
     - 105
     - −20 %
   * - ff_rc_high
     - ff
     - 0.735
     - 0
     - +20 %
   * - ss_rc_low
     - ss
     - 0.665
     - 105
     - −20 %

The results are listed in the next table. Where a row is missed or a bench stopped, the
case stands under crossings in the pending list. The bands at ss_rc_low were mended and
are kept as rows of their own (section 6). No other case is mended in this release.

.. list-table::
   :header-rows: 1
   :widths: 12 52 36

   * - Bench
     - Figures at the crossings
     - Missed or stopped
   * - vco
     - bands_low 4.89 GHz at most (ff_hot_low, 0 °C), bands_high 9.72 GHz at least
       (ss_cold, 105 °C), bands_overlap 25.4 to 87.3 % (least at ss_rc_low, 105 °C)
     - none
   * - prescaler
     - 0 misses at seven of eight points
     - ff_rc_high at 0 °C stopped with "Timestep too small" on the node drive
   * - dtc
     - dtc_range 198.1 ps at least (ff_rc_high, 0 °C), INL at most 0.40 LSB
     - none
   * - model
     - ff_rc_high: bandwidth 5.13 to 6.45 MHz, margin 58.7°, jitter 1.59 ps, spur
       −50.4 dBc, lock 9.93 µs, DTC gain 1.94 %, heating 7.00 ps with 0 count errors
     - bandwidth_high (6.45 MHz against 6) and heating (7.00 ps, listed at tt and ss as
       well) at ff_rc_high. No model figure at the other
       three: at ss_cold the DTC noise deck and at ff_hot_low the tuning run stopped
       with "Transient op failed, timestep too small", and at ss_rc_low the pump law at
       vmh missed by 4.3 to 5.9 % at up codes 11 to 15, against 4 %
   * - divider
     - not run, because the bench takes its fastest rate from the model's corner file
       and corner files exist for tt, ss and ff only
     - every point
   * - slow
     - slow_reach 1.63 at least (ss_rc_low, 105 °C), crossover 0.59 to 1.73 kHz,
       settling 58 to 146 ns, load 0.26 to 0.60 nA
     - none
   * - dutycheck
     - ss_cold: 0.27 % before and 0.09 % after correction. ff_hot_low: 1.81 % and
       0.10 %. ss_rc_low: 0.30 % and 0.43 % (trim left at 32)
     - ff_rc_high, where the bench's clock measures found no edge
   * - cp, pfd, bbpd
     - pump mismatch at code 3 and vmid −2.2 to +0.9 %, sampler offset −0.52 to
       −0.72 ps, trim span 33.5 to 38.1 ps
     - none

The loop bench was not run at the crossings. It is the longest run, and its rows are
judged at the specification's three corners.

12.9 Convergence of the model's figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure that the model takes from a transient was rerun once at tt at half the
bench's step, with Gear-2, with Gear-2 at half the step and at reltol 1e-4 (``make
convergence`` on e010a82, schematic, 1150 CPU seconds, outside CI). A figure is
converged when half the step moves it by less than its tolerance, and where Gear-2
moves it by more, Gear-2 at half the step closes at least half of that gap, so the
difference is Gear-2's own error. Every figure in the table is converged, so no bench's
step changed. The PFD, pump and sampler rows were run again on 9a62404, after the PFD's
input buffers and the pump's matching loop went in (73 CPU seconds).

.. list-table::
   :header-rows: 1
   :widths: 27 9 10 10 10 10 10 14

   * - Figure
     - Unit
     - Bench step
     - Half step
     - Gear-2
     - Gear-2, half step
     - reltol 1e-4
     - Tolerance
   * - f at vmid, band 16
     - GHz
     - 8.3137
     - 8.3195
     - 8.2906
     - 8.3138
     - not run
     - 0.1 %
   * - K_vco at vmid, band 16
     - GHz/V
     - 2.8712
     - 2.88
     - 2.851
     - 2.8734
     - not run
     - 2 %
   * - f at vmid, band 23
     - GHz
     - 6.9889
     - 6.9932
     - 6.9723
     - 6.9891
     - not run
     - 0.1 %
   * - K_vco at vmid, band 23
     - GHz/V
     - 2.4519
     - 2.4582
     - 2.4354
     - 2.448
     - not run
     - 2 %
   * - f at vmid, band 30
     - GHz
     - 6.0118
     - 6.0148
     - 6.0013
     - 6.012
     - not run
     - 0.1 %
   * - K_vco at vmid, band 30
     - GHz/V
     - 2.1238
     - 2.1247
     - 2.1058
     - 2.1201
     - not run
     - 2 %
   * - f at vmid, band 16, started
     - GHz
     - 8.299
     - 8.3065
     - 8.27
     - 8.2993
     - 8.298
     - 0.1 %
   * - K_vco secant, band 16, started
     - GHz/V
     - 2.9393
     - 2.9487
     - 2.9047
     - 2.9373
     - 2.9386
     - 2 %
   * - f at vmid, band 23, started
     - GHz
     - 6.9789
     - 6.9834
     - 6.9625
     - 6.9789
     - 6.9792
     - 0.1 %
   * - K_vco secant, band 23, started
     - GHz/V
     - 2.4964
     - 2.5005
     - 2.4747
     - 2.4948
     - 2.4954
     - 2 %
   * - f at vmid, band 30, started
     - GHz
     - 6.0037
     - 6.0065
     - 5.993
     - 6.0037
     - 6.0042
     - 0.1 %
   * - K_vco secant, band 30, started
     - GHz/V
     - 2.1505
     - 2.1536
     - 2.137
     - 2.1508
     - 2.1521
     - 2 %
   * - DTC delay, code 0
     - ps
     - 86.028
     - 85.946
     - 86.164
     - 86.032
     - 86.029
     - 0.3 ps
   * - DTC delay, code 127
     - ps
     - 299.86
     - 299.88
     - 300.04
     - 299.97
     - 299.85
     - 0.3 ps
   * - DTC largest \|INL\|
     - LSB
     - 0.35242
     - 0.36748
     - 0.3579
     - 0.36495
     - 0.35396
     - 0.1 LSB
   * - retimer delay
     - ps
     - 7.5763
     - 7.5493
     - 7.4396
     - 7.6171
     - 7.5758
     - 0.3 ps
   * - div_clk high
     - VCO periods
     - 3.0424
     - 3.041
     - 3.0441
     - 3.0417
     - 3.0424
     - 0.01 VCO periods
   * - PFD reset width
     - ps
     - 37.604
     - 37.553
     - 37.718
     - 37.59
     - 37.604
     - 0.5 ps
   * - PFD and pump balance offset
     - ps
     - 0.11156
     - 0.13529
     - 0.02662
     - 0.11222
     - 0.11153
     - 0.1 ps
   * - pump charge per unit skew
     - uA
     - 10.217
     - 10.225
     - 10.184
     - 10.221
     - 10.216
     - 1 %
   * - sampler threshold, trim 0
     - ps
     - -16.58
     - -16.704
     - -16.599
     - -16.705
     - -16.58
     - 0.2 ps
   * - sampler threshold, trim 32
     - ps
     - -0.96115
     - -0.93671
     - -1.0814
     - -0.93708
     - -0.96103
     - 0.2 ps
   * - sampler threshold, trim 63
     - ps
     - 15.347
     - 15.348
     - 15.116
     - 15.36
     - 15.347
     - 0.2 ps
   * - ISF rms at ph0
     - rad/pC
     - 6.1214
     - 6.1286
     - 5.9875
     - 6.1093
     - 6.1217
     - 5 %
   * - ISF rms at the foot
     - rad/pC
     - 6.0953
     - 6.078
     - 6.2384
     - 6.0887
     - 6.0915
     - 5 %
   * - q_max at ph0
     - fC
     - 186.81
     - 186.85
     - 186.95
     - 186.95
     - 186.96
     - 2 %
   * - doubled kicks over single kicks
     -
     - 1.0328
     - 1.0278
     - 1.0341
     - 1.0328
     - 1.0329
     - 0.05
   * - vctrl_leak, band 23, 25 C
     - nA
     - -0.0053159
     - -0.005318
     - -0.0053158
     - -0.0053177
     - -0.0053085
     - 2 %
   * - slow_leak, band 17, 0 C
     - nA
     - -0.034833
     - -0.034855
     - -0.034825
     - -0.034854
     - -0.03469
     - 2 %
   * - slow_leak, band 17, 105 C
     - nA
     - -0.078073
     - -0.078088
     - -0.078069
     - -0.078089
     - -0.07777
     - 2 %

The tuning deck's own operating point does not converge at reltol 1e-4 (tt, 25 °C, band
23), so its reltol column is empty and the started rows, which begin from a default
operating point with uic, stand in for it.

The ring's DC currents onto vctrl and vfix come from operating points of each pin's
device at 40 bias points over a running cycle (the figure column). The table gives the
transient means over 80 cycles, ± one standard error, at four settings. The two tight
trapezoidal settings agree with each other and with the figure within three standard
errors at both temperature ends, while the bench's 2.5 ps step leaves 1 to 2 nA on
vctrl and 18 to 24 nA on vfix, and Gear-2's sum of samples is no charge.

.. list-table::
   :header-rows: 1
   :widths: 28 8 16 12 16 12

   * - Setting
     - °C
     - vctrl (nA)
     - vctrl figure (nA)
     - vfix (nA)
     - vfix figure (nA)
   * - trap, 2.5 ps
     - 0
     - 1.910 ± 0.358
     - -0.0043
     - 24.005 ± 2.123
     - -0.0348
   * - trap, 2.5 ps
     - 105
     - 1.074 ± 0.354
     - -0.0116
     - 18.362 ± 1.256
     - -0.0781
   * - trap, 1.25 ps, reltol 1e-5
     - 0
     - -0.011 ± 0.007
     - -0.0043
     - -0.295 ± 0.102
     - -0.0348
   * - trap, 1.25 ps, reltol 1e-5
     - 105
     - -0.010 ± 0.030
     - -0.0116
     - -0.397 ± 0.285
     - -0.0781
   * - trap, 0.625 ps, reltol 1e-5
     - 0
     - 0.016 ± 0.008
     - -0.0043
     - -0.003 ± 0.107
     - -0.0348
   * - trap, 0.625 ps, reltol 1e-5
     - 105
     - 0.004 ± 0.011
     - -0.0116
     - 0.075 ± 0.147
     - -0.0781
   * - Gear-2, 1.25 ps, reltol 1e-5
     - 0
     - -10.620 ± 0.011
     - -0.0043
     - -174.656 ± 0.149
     - -0.0348
   * - Gear-2, 1.25 ps, reltol 1e-5
     - 105
     - -2.623 ± 0.049
     - -0.0116
     - -41.572 ± 0.786
     - -0.0781

13. Design review
-----------------

The design review keeps every finding of the reviews of the plan, the amended plan, the
first cut and the slow path, with its fix. The table lists each finding with the test or
run that covers it now and its state in this release. Closed means that the fix is built
and its test or row passes in the CI run of d5771c8 or the run named. L4 and L5 are named
in the design review's section 4 without entries of their own, and are listed here with
the slow path that carries them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 36 28

   * - Id
     - Finding
     - Test or run
     - State
   * - R1
     - loop bandwidth past 6 MHz at 1.6 times nominal gain
     - pump code from the K_vco count, bandwidth rows over every band, ratio and corner
       (model bench)
     - bandwidth_high met (5.79 MHz), bandwidth_low open at ss (section 14)
   * - R2
     - a noiseless lock sits off the sampler's threshold and stalls the LMS
     - centring loop, logic bench sampler_offset and cal_fail_sampler_stuck cases,
       offset_mc
     - closed at tt and ff, the ss cases listed with the slow path's fault
   * - R3
     - LMS regressor with a mean at K = 0 or an unreduced K/M
     - cocotb cases (3/5 and 6/10 give one sequence, K = 0 gives code 0), logic bench
       refused_writes
     - closed
   * - R4
     - a fixed LMS step cannot reach the gain within 12 µs
     - geared steps, lock_time and dtc_gain (model bench), logic bench cold starts
     - met at tt and ff, open at ss (section 14)
   * - R5
     - five band bits leave a gap at ss
     - six band bits, bands rows at every corner and both ends (vco bench)
     - closed
   * - R6
     - band search keeps a band that cannot reach the target
     - vwin band step, new search and search_fail, logic bench band_reach_search_fail
     - closed
   * - R7
     - the DCC stops anywhere inside the comparator's offset
     - auto-zero and offset trim, logic bench DCC cases, duty rows by hand
     - logic closed, duty rows not in CI (section 14)
   * - R8
     - loop bench too short, and reset overwrites its presets
     - preset entry and lock window, loop bench at tt (lock_typical)
     - met, with lock_settled open (section 14)
   * - R9
     - CI does not fit 30 minutes
     - loop bench first, each bench's time in the CI log
     - open, 36.9 minutes on 8 cores for d5771c8 and 31.3 minutes for 02c9bce
   * - R10
     - the power row cannot hold the logic, which runs in Icarus
     - power row for the analog blocks, logic's power from its routed netlist
     - section 11
   * - R11
     - a DTC index fault would not move the spur row
     - the planted logic fault (LMS paired with the next residue)
     - aimed at logic_bench rather than at dtc_gain or lock_time
   * - S1
     - the heating drift at ss may leave the band's window
     - slow path, slow_reach and slow_crossover (slow bench), heating rows (model)
     - open, the slow path cannot carry the ring's current (P11)
   * - S2
     - near an integer ratio the LMS cannot see the gain error
     - near-integer pattern, logic bench and model bench cases at 25.001 and 20.001
     - built, met at tt and ff, the ss cases open with P11
   * - S3
     - pump mismatch beyond the sampler's trim, centring without time-out
     - trim of about ±16 ps, long slvt pump mirrors, offset_mc, centring time-out
     - closed (3.22 sigma), 2.82 sigma with doubled wire loads (section 7)
   * - S4
     - no fixed retimer edge is safe over corners and frequency
     - divider_setup and divider_hold at every corner and both ends
     - closed at 0.15 fF (24.8 ps), 4.7 ps with doubled wire loads (section 7)
   * - S5
     - K and M written one at a time make some ratios unreachable
     - staging registers and one commit, cocotb cases
     - closed
   * - S6
     - a swallow counter that asserts mc at S = 0 passes every row
     - divider bench, counts 19 to 26 by one and two (divider_misses)
     - closed
   * - M1
     - a preset vctrl off a secant looks like a frequency step
     - reference timed from the bench's own probe, vctrl from a parabola (loop bench)
     - closed
   * - M2
     - at ff near an integer the LMS takes most of 12 µs
     - geared steps, lock_time at ff and the logic bench at 25.001 and 20.001
     - closed at ff (9.67 µs model in release 6035728, 11.1 µs logic bench)
   * - M3
     - the loop can settle where the local K_vco is lower
     - bandwidth rows over the vctrl range that acquisition can leave (model bench)
     - open at ss (bandwidth_low)
   * - M4
     - bands rows with the ring's real loads
     - vco bench with its loads
     - closed
   * - M5
     - sampler trim against the pump's random offset
     - as S3
     - closed
   * - M6
     - vlo also sets the pump's current reference
     - the bias row of section 12.1
     - closed
   * - M7
     - divider not run at the fastest band that band search visits
     - divider bench at the search's fastest band (8.75 GHz at ss)
     - closed
   * - M8
     - a code change can reach the DTC while an edge is inside it
     - divider_dtc with codes up to the largest the logic writes
     - closed
   * - L1
     - CI had no room left, the tt loop run starting last
     - loop bench first, tt run cut to 0.43 µs, CI time in the README
     - as R9
   * - L2
     - vctrl started off its preset, a large step judged loosely
     - hold released before the ring starts, 10 ps step, 2 ps band (loop bench)
     - closed (vctrl −0.21 mV off its preset at tt)
   * - L3
     - a 40 ps step cannot settle within the run's budget
     - 10 ps step and a 0.43 µs run
     - closed, lock_settled open (section 14)
   * - L4
     - the slow path offsets the loop's phase when it acts
     - crossover near 1 kHz (slow_crossover), the model's heating runs
     - open (P2, P11)
   * - L5
     - the slow path's range was half what it must be
     - range rule and slow_reach (slow bench), the model's heating runs
     - slow_reach met (2.08), heating rows open (P11)
   * - L6
     - the near-integer pattern parks G half a code off, and needs N = 19
     - dithered pattern code, cold starts at 25.001 and 20.001, divider bench from 19
     - closed at tt and ff, ss open with P11
   * - L7
     - centring runs for ever when the trim cannot reach the lock point
     - 2048-cycle time-out, logic bench cal_fail_sampler_stuck
     - closed
   * - L8
     - the loop sits where K_vco is twice its window average
     - K_vco counted at vmid ± 50 mV, bandwidth rows at the local slope
     - as M3
   * - P1
     - with a curved tuning law, held vctrl off vmid during heating halves the gain
     - slow path keeps vctrl near vmid, heating bandwidth and margin rows
     - open, no value (P11)
   * - P2
     - a 1 kHz crossover on 10 pF needs a tail as small as the leakage
     - 100 pF and a 2 to 5 nA tail, slow_crossover and slow_reach
     - open, slow_crossover 2.58 kHz at ff
   * - P3
     - an edge select on the retimer guarantees only 9.75 ps
     - none built, divider_setup and divider_hold
     - closed at 0.15 fF, see S4
   * - P4
     - PFD and sampler mismatch on a slow DTC edge
     - DTC ends in line drivers, dtc INL and DNL
     - fix built, not run with mismatch
   * - P5
     - no vmid ± 50 mV preset for the K_vco count
     - bias taps vml and vmh, logic bench cold starts
     - closed
   * - P6
     - the range budget leaves out search, offset, leakage and supply
     - slow bench prints the fuller budget, slow_reach
     - closed
   * - P7
     - the ring's supply sensitivity has no figure
     - K_vdd in the slow bench, ``make supply``
     - measured, the step loses lock with P11 (section 12.4)
   * - P8
     - release and heating offsets add to what the trim must reach
     - offset_reach and offset_uncovered
     - closed
   * - P9
     - the band bank misses both ends when scaled by the plan's delays
     - bands rows with vfix held
     - closed
   * - P10
     - a 32-cycle DCC slot and a slow reference divider leave the search off
     - reference divider's filter of 20 ns, logic bench DCC cases
     - closed by the netlist, duty bench by hand
   * - P11
     - the running ring's current onto vfix is more than the released slow path carries
     - heating rows, lock_time and dtc_gain at ss, the logic bench's ss cases
     - open design fault (section 14)

14. Pending
-----------

The pending list holds every row that is not met and every part that is not built.
While any item stands there, ``signoff run`` ends at SIGNOFF OPEN at best. The table gives each key with
its figure and its reason, copied from the list. Keys without a colon are the project's own items.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Key
     - Figure and reason, as in ``signoff/pending``
   * - doura:spec:duty
     - unmet in CI: the closed DCC run on transistors met the row in hand runs (tt 25 C
       0.18 %, ff 0 C 0.15 %, ring-driven, before the preset mend of 61c0f78; with the
       pulse clock on 61c0f78, 0.09 %, 0.10 % and 0.43 % at the ss_cold, ff_hot_low and
       ss_rc_low crossings) but costs 10 to 19 CPU minutes a point against the plan's
       1.5, so the bench is a hand run (dutycheck); three attempts in the design
       failures note, section 12
   * - doura:spec:duty_mismatch
     - unmet in CI: one seed run by hand (seed 1 at tt, 0.013 % after correction,
       comparator offset -7.0 mV); the mismatch run of the closed sequence needs the
       duty bench's cost cut first (section 12 of the design failures note)
   * - doura:spec:lock_typical
     - no value in CI: the whole tt loop run takes over 30 minutes, so CI runs the
       specification's two runs at tt and the whole run is a hand run (make loop C=tt);
       at reltol 2e-4 and trtol 35, the tolerance its pin check needs, it did not
       finish within 60 minutes in the clean-clone CI run of 4f68ff4, and at ngspice's
       own tolerance it took 50.3 CPU minutes in the clean-clone CI run of 3a58cb5 and
       was failed as unconverged (vctrl residue 1.32 nA against 1); no converged whole
       run has been recorded (loop_cpu; design review, section 9, W3)
   * - lock_settled
     - open: the whole tt run's drift over its last 32 cycles, which the item holds
       within 1 ps; the hand run on the loop bench's own branch (before the PFD's input
       buffers, the pump's matching loop and the T-switch preset), at reltol 2e-4,
       drifted 0.61 ps and ended 2.32 ps largest; no converged whole tt run of the
       current design has been made (lock_typical); the settling run on the fitted
       oscillator at tt drifts 0.71 ps over its last 32 cycles (hand run on 9832e05)
   * - doura:spec:lock_every_corner
     - unmet at tt: the settling run on the fitted oscillator ended at 2.26 ps largest
       against 2 ps, its mean error still falling over the last 32 cycles (1.42 to 0.71
       ps in the hand run on 9832e05), while the run started in lock kept every count
       right and corrected with the right sign (clean-clone CI run of ea62ad7); met at
       ss (1.52 ps) and ff (1.84 ps) in that run, once the bench's preset G came from
       the DTC's code table (design failures note, section 28)
   * - doura:spec:model_agreement
     - unmet at ss, 71.7 % (hand run of the loop bench's run started in lock and its
       replay on d857eb7, schematic; 69.65 % at half the step); met at tt, 9.3 %, and
       ff, 17.4 % (14.96 and 15.10 % at half the step), against 30.5 and 21.4 % in the
       clean-clone CI run of 130e637, once the run started in lock starts the pump's
       Ccomp at its operating voltage (design failures note, section 29): at ss the
       transistors' phase error stays at -10.4 to -11.7 ps over the 17 replayed cycles
       where the model's returns to -4.0 ps, not traced, and the model takes the PFD
       and pump's offset as one figure for every code, while on transistors it moves
       0.3 to 0.4 ps a code (section 22); the three attempts of section 9 used
       unconverged figures, and the start of section 29, aimed at ff, is the one
       attempt at ss on converged figures
   * - doura:spec:heating
     - unmet, 5.14 ps at tt and 17.03 ps at ss (hand runs of the model bench that wrote
       the corner files on 61c0f78, schematic; ff 1.32 ps met): on the 1 ms ramp vctrl
       leaves vmid by up to 41 mV at tt and 144 mV at ss behind the slow path's 1.0 and
       0.64 kHz crossover, and the phase follows the pump's offset over that span;
       design failures note, section 25
   * - doura:spec:heating_bandwidth_low
     - unmet, 2.20 MHz at tt and 1.97 MHz at ss (hand runs of the model bench that
       wrote the corner files on 61c0f78, schematic; ff 2.79 MHz met): the pump code
       chosen at one temperature end is kept to the other; design failures note,
       section 25
   * - doura:spec:heating_bandwidth_high
     - unmet, 12.5 MHz at tt, 9.73 MHz at ss and 12.7 MHz at ff (hand runs of the model
       bench that wrote the corner files on 61c0f78, schematic); cause as
       heating_bandwidth_low: holding the bandwidth through heating needs the code to
       follow the ring in lock, a change of the plan's logic not attempted in this
       release
   * - wireload
     - run on d5771c8 (make wireload, cwire = 0.3 fF, datasheet section 11); not
       mended: divider_setup falls to 4.7 ps at ss and 105 C against 20 (24.8 ps at
       0.15 fF), so doubled wire loads would need the plan's edge select; offset_reach
       falls to 2.82 against 3; the loop's two runs at tt give right counts and a right
       correction but the settling run ends at 2.54 ps against 2; dtc_gain at ss 21.4 %
   * - crossings
     - make crossings ran every block's shortest bench on d372c89, and the benches that
       the slow path's preset feeds (vco, slow, model, dutycheck) again on 61c0f78
       (datasheet section 12.8); not mended: the model bench gave no figure at three
       crossings (ss_cold and ff_hot_low stopped on a time step in the DTC noise deck
       and the tuning run; at ss_rc_low the pump law at vmh missed by 4.3 to 5.9 % at
       up codes 11 to 15 against 4 %), and at ff_rc_high bandwidth_high is 6.45 MHz
       against 6 and heating 7.00 ps; the prescaler run at ff_rc_high and 0 C stopped
       on a time step (d372c89); the divider bench has no corner file for a crossing;
       the duty check's clock measures found no edge at ff_rc_high
   * - loop_cpu
     - CI runs the specification's two runs at every corner, and the whole tt run,
       which needs reltol 2e-4 and trtol 35 for its pin check, is a hand run
       (lock_typical); the clean-clone CI run of ea62ad7 still took 52.8 minutes and
       313 CPU minutes (loop bench 27.6, 23.5 and 36.0 CPU minutes at tt, ss and ff),
       over the 50 minutes and about 210 CPU minutes of the budget and over 120 minutes
       on a machine with two cores; the rest of CI rose from about 204 to about 226 CPU
       minutes against the run of 3a58cb5, not yet traced (design review, section 9,
       W4)

No release is cut while a row stands here, except one that analysis and three recorded
attempts show out of reach, which stays printed as unmet with its best figure.

The release check was run once, on commit 6035728 (``signoff run signoff/doura.toml
--release``, 65 minutes on 8 cores beside another run, 218 CPU minutes). It ended at
SIGNOFF FAIL, so this release is not signed off. Of the 36 specification items, 23
passed, and the 13 that failed are all on the pending list above: duty, duty_mismatch,
lock_every_corner, model_agreement, bandwidth_low, lock_time, dtc_gain, slow_crossover
and the five heating rows. All four planted faults were caught: the logic fault by
logic_bench (17 failures), the circuit fault by prescaler (63 misses), the circuit and
model fault by phase_margin (35.2° at ss) and the layout fault by logic_hold_slack
(−98.1 ps). No row is marked out of reach in the locked limits file yet; bandwidth_low,
lock_every_corner, model_agreement and duty carry three recorded attempts each (Design
failures, sections 7, 8, 9 and 12).
