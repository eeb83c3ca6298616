Doura datasheet
===============

1. Description
--------------

Doura is a fractional-N clock generator with a duty-cycle corrector for ASAP7 at 0.7 V
±5 % and a junction temperature of 0 to 105 °C. It makes 6.25 to 8.0 GHz from a
312.5 MHz reference at ratios of 20.0 to 25.6. A three-stage ring oscillator with a
six-bit band bank is locked by a charge-pump loop. A 7-bit DTC on the retimed divider
output delays each edge by the accumulator's residue, so the PFD sees no fractional
ramp. This release is a first cut. Every analog block exists as transistors, and the
loop holds the right counts with the logic's lock flag set at every corner, though its
static offset keeps it outside the 2 ps lock band (section 6). The loop control logic (sequencer, band search, LMS and sampler
centring) and the loop model are built. The duty-cycle control logic, the slow tuning
path, the offset mismatch bench, the whole-divider bench and the OpenROAD flow are not.

The figures of sections 4 to 6 are from the schematic, which means the transistor
netlists in ``circuits/`` with the estimated wire load of 0.15 fF on every net and ideal
resistors and capacitors with ±20 % spread over corners. The loop model of section 8
takes its parameters from transistor runs of the same schematic, and the logic bench of
section 7 runs on that model. None is from an extracted layout.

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
     - DTC code, each line buffered inside the DTC
   * - icp0..icp2
     - in
     - pump current, 9.5 uA × (4 + k)/7 at vdd/2, from the bias's vlo/Rref
   * - hold0, hold1
     - in
     - 0 releases vctrl, 1, 2, 3 hold it at vml, vmid, vmh (vmid ∓ vdd/14)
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
CPU time of the whole-loop run. Figures marked "model bench" are the block measurements
that the model bench makes before it runs the model
(``build/venv/bin/python benches/model_bench.py --corner tt``), kept in
``model/corners/tt.json``.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Figure (schematic, tt unless named)
     - Run
   * - bias
     - 10
     - ibcp 9.5 uA (vlo/Rref), hold levels 0.3044, 0.3533 and 0.4019 V
     - hand DC run of the block; hold levels from the model bench
   * - vco
     - 27
     - 3.38 to 14.03 GHz over 64 bands, 2.81 mW at 8 GHz
     - vco bench
   * - vcobuf
     - 10
     - 0.05 mW at 8 GHz
     - vco bench
   * - prescaler, pcounter, scounter, retime
     - 24, 60, 32, 11
     - no miss at 6.25, 7.1 and 8.0 GHz at every corner and at 0 and 105 °C; retimer
       clock to div_clk 7.6 ps
     - prescaler bench; ``benches/divider.sp`` for N = 25, 26 and the step between
       them; retimer delay from the model bench
   * - dtc
     - 43
     - 213.8 ps range, 1.684 ps a code; \|INL\| at most 0.38 LSB and \|DNL\| at most
       0.02 LSB at every corner and both temperature ends
     - range and step from the model bench; INL and DNL from hand runs of the dtc bench
   * - pfd
     - 26
     - reset pulse 37.7 ps
     - model bench
   * - cp
     - 30
     - 10.22 uA up and 10.25 uA down at code 3 and vdd/2; 9.43 uA of charge a unit
       of skew near balance; static offset with the PFD +1.20 ps
     - model bench
   * - lpf
     - 0
     - R1 20 kOhm, C1 11 pF, C2 0.7 pF (0.76 pF with the wire loads and pump output)
     - model bench (admittance fit)
   * - vwin
     - 12
     - trips at 0.150 and 0.551 V
     - model bench
   * - bbpd
     - 34
     - threshold −0.19 ps at trim 32, −8.41 to +8.42 ps over the trim
     - model bench
   * - outbuf
     - 22
     - duty 40.8 to 59.1 % over the trim codes, 0.55 mW
     - ``benches/duty.sp``
   * - dccdet, dcccmp
     - 4, 24
     - tau 20 ns; comparator offset trim ±29 mV
     - ``benches/duty.sp`` and hand runs

The running ring puts 6.0 nA onto vctrl at tt (band 22, vmid; model bench), which the
pump must draw back each reference period. With the PFD's own offset it sets the loop's
static phase offset, −1.0 ps at code 2 and vmid by the model.

5. Results against the specification
-------------------------------------

The README carries the table of every row and its state, and section 11 gives every
row's worst figure and margin with wire loads at 0.15 and 0.3 fF. The table below gives
the worst figure of each transistor row over tt, ss and ff at 0 and 105 °C, from the
clean-clone CI run of commit d5771c8 (``signoff run signoff/doura.toml``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
   * - bands_low
     - at most 6.25 GHz
     - 5.66 GHz
     - ff, 0 °C
   * - bands_high
     - at least 8.0 GHz
     - 9.76 GHz
     - ss, 105 °C
   * - bands_overlap
     - at least 15 %
     - 34.1 %
     - ss, 105 °C
   * - prescaler
     - 0 misses
     - 0 misses
     - every point
   * - dtc_range
     - at least 180 ps
     - 198.0 ps
     - ff, 0 °C
   * - power
     - at most 32 mW
     - 3.68 mW, analog blocks
     - tt
   * - divider_misses, divider_dtc (project rows)
     - 0
     - 0
     - every point
   * - divider_setup, divider_hold (project rows)
     - at least 20 ps
     - 24.8 ps, 30.6 ps
     - ss, 105 °C; ff, 0 °C
   * - offset_reach, offset_step, offset_uncovered (project rows)
     - at least 3; at most 0.5; 0
     - 3.22; 0.398; 0
     - tt, 24 seeds
   * - slow_reach (project row)
     - at least 1
     - 2.08
     - ss, 0 °C

6. Lock and power
-----------------

The loop bench (``benches/loop.py``, schematic, the logic in Icarus through ``d_cosim``)
runs at ratio 25.6. It finds the preset band, measures the ring at vmid and vmid ∓ vdd/14
in that band with its loads, sets vctrl from a parabola through the three points and the
pump code from their slope by the logic's rule, and measures the DTC's step for G. A
probe run with vctrl clamped at its preset then times the ring's fb edges, and the
reference of every later run follows them with fb 10 ps ahead. The presets are taken
twice: the first pass finds the running ring's current onto vfix, and the second takes
vfix where the held slow path settles with it (section 9). vctrl stays clamped
through the ring's start and is let go 0.3 ns before the first reference edge. Lock is
judged over the last 32 reference cycles: every count 25 or 26 with every five in a row
summing to 128, and \|fb − ref\| at the PFD within 2 ps. The table gives the figures of the
clean-clone CI run of commit d5771c8.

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
     - whole transistor loop, 0.43 us
     - settling run on the fitted oscillator and divider, 0.43 us
     - as ss
   * - phase error at 0.1, 0.2, 0.3, 0.4 us (ps)
     - −6.34, −1.47, −0.80, 1.45
     - −6.27, −2.33, −2.60, −0.70
     - −7.47, 1.90, 0.85, 0.07
   * - largest and mean error, last 32 cycles (ps)
     - 1.94, 0.76
     - 2.53, −0.85
     - 2.59, 1.39
   * - count misses, last 32 cycles; logic's lock flag
     - 0; 1
     - 0; 1
     - 0; 1
   * - transistor run started in lock: misses in 10 cycles, change of the filter's zero node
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
     - 26.5 min (2.95 s a simulated ns in the settling run)
     - 11.9 min
     - 15.6 min

At tt the whole transistor loop meets the lock rule (lock_typical), but the phase error is
still rising 7.5 ps/µs over the last 32 cycles and the model's replay settles at +8.3
ps, so the run ends before the loop's static state, and a longer run would likely leave
the band; this stands open in ``signoff/pending`` (lock_settled). At ss and ff
the settling runs on the fitted oscillator end 0.5 and 0.6 ps outside it, so
lock_every_corner stands in ``signoff/pending`` (Design failures, section 8). The model's
replay does not follow the starved ring (model_agreement, Design failures, section 9).
The logic runs in Icarus, so its power is not in the figure above and will come from
its routed netlist once the flow is built. The plot is from a hand run of the bench at
tt (``make loop C=tt``), whose figures differ from the CI run's by a few tenths of a ps.

.. image:: lock_tt.png

The tuning curves at tt come from the vco bench (schematic).

.. image:: tuning_tt.png

7. Loop control logic
---------------------

The logic is ``doura_ctrl`` in ``rtl/doura_ctrl.sv``, one synthesisable SystemVerilog
module with two clocks. ref_clk (312.5 MHz) runs the register block, the ratio commit,
the sequencer with its band search and K_vco count, and the lock detect. div_clk, the
retimed divider output, runs the accumulator, the near-integer pattern, the LMS on the
DTC gain G and the centring of the sampler threshold, all on its falling edge. rst_n is
asserted asynchronously and released through two flops in each domain, so a register
write in the first two ref_clk cycles after its release is lost. Every output comes
from flops, directly or through a multiplexer or decode of them, and none is unknown in
or after reset.

The ports are listed in the table. The outputs drive the analog ports of section 3 with
the same names, except that bbtrim drives t0..t5 and dcc_os drives o0..o4.

.. list-table::
   :header-rows: 1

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
     - 6, 3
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
   * - trim, dcc_os, dcc_az, dcc_clk
     - out
     - 6, 5, 1, 1
     -
     - duty-cycle control, not built, held at 32, 16, 0 and 0

The registers are listed in the next table. Addresses are in hex, unused bits read 0
and a write to a read-only register is ignored. BAND, ICP, G and BBTRIM are written as
presets and read back as the live value on the outputs. NINT, K and M are written to
staging registers and read back as the running ratio after reduction.

.. list-table::
   :header-rows: 1

   * - Addr
     - Name
     - Access
     - Reset
     - Meaning
   * - 0
     - NINT
     - w, r
     - 20
     - staged integer part, reads the running N_int
   * - 1
     - K
     - w, r
     - 0
     - staged numerator, reads the running K
   * - 2
     - M
     - w, r
     - 1
     - staged modulus, reads the running M
   * - 3
     - COMMIT
     - w, r
     - 0
     - a write commits the staged ratio, bit 1 reads busy and bit 0 the error
   * - 4
     - BAND
     - w, r
     - 32
     - preset band, reads the live band
   * - 5
     - ICP
     - w, r
     - 3
     - preset pump code, reads the live code
   * - 6
     - G
     - w, r
     - 19456
     - G0 in 7.8 fixed point (19456 is 76.0 codes), reads the live G
   * - 7
     - BBTRIM
     - w, r
     - 32
     - preset sampler trim, reads the live trim
   * - 8
     - WINDOW
     - rw
     - 256
     - lock window W in ref_clk cycles, 0 stops the lock detect
   * - 9
     - HOLD
     - w, r
     - 2
     - hold word while the sequencer waits, bits 1:0 read the live hold and bit 2
       slow_hold
   * - A
     - MODE
     - w, r
     - 0
     - bit 0 ENTRY and bit 1 START are commands and read 0 (both set is a START),
       bit 2 KEEP_SLOW keeps the slow path held after settling
   * - B
     - STATUS
     - r
     - 0
     - status bits, a read clears lol
   * - C
     - TARGET
     - rw
     - 100
     - loop gain target T of the pump code rule, 12 bits
   * - D
     - KVCO
     - r
     - 0
     - last D, two's complement
   * - E
     - COUNT
     - r
     - 0
     - div_clk edges in the last lock window
   * - F
     - MEASURE
     - r
     - 0
     - last band search or K_vco count

A commit refuses M = 0, M > 1023, K ≥ M and a ratio outside 20.0 to 25.6, sets the
error bit and leaves the running ratio unchanged. An accepted ratio is reduced by the
greatest common divisor of K and M and carried to the div_clk side, where a ratio
other than the running one clears the accumulator, so a ratio should be committed
before START. G goes with it
only while the sequencer waits, so a commit in lock keeps the calibrated G.

The sequencer waits after reset. band, icp and bbtrim then follow their preset
registers, hold follows HOLD (vmid at reset), slow_hold is 1 and G follows the G
register at every commit. A write of START to MODE runs the states of the table in
order. Lengths are in ref_clk cycles as measured in the unit tests, hand-off between
steps included.

.. list-table::
   :header-rows: 1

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

START loads the running ratio and G into the div_clk side. A load clears the
accumulator only when it brings a new ratio, and the accumulator runs at the target ratio through the band search while vctrl is held at vmid.
Each trial sets a band, waits 8 cycles and counts div_clk edges over 128 cycles. A
higher band code is slower, so a count above 128 means the trial band is too fast and
its bit is kept. Six trials set the six bits from the MSB down. The band on the other
side of the target is then counted (one code higher, or band 0 when no bit was kept),
and of the two bands on either side of the target the one whose count lies nearer 128
is kept. A tie keeps the lower code. The search leaves vctrl within about half a band
step of vmid.

For the K_vco count vctrl is held at vml for 16 cycles and div_clk edges are counted
over 512 cycles, and the same is then done at vmh. D = count(vmh) − count(vml) is read
in KVCO. The loop gain goes as D (4 + k), and the pump code k is the one whose D (4 + k)
lies nearest T on a log scale. The logic steps from k to k + 1 when
``T² > D² (4 + k)(5 + k)``, so a tie keeps the lower code and no logarithm is needed.
D is clipped at 1023, which changes no code while T is below 4096. D of zero or less
restarts the search.

Settling releases vctrl with the DTC code running at G0, and releases the slow path
unless KEEP_SLOW is set. The lock windows start at the release, and settling ends at
the first window whose count equals W exactly. When vctrl leaves its window the band
steps by one, to a lower code when vctrl is high (the ring is too slow) and to a higher
code when it is low. vctrl is then held at vmid for 64 cycles and settling starts
again.

From centring on, bbtrim steps by one on every div_clk falling edge, down after
early = 1 and up after early = 0, saturating at 0 and 63. A higher code delays the
sampler's ref. Centring has converged when the direction reverses four times within 64
div_clk cycles, and it keeps tracking in every later state. If it has not converged
within 2048 cycles, cal_fail is set.

Calibration runs a sign-sign LMS on G, with e = +1 when early and −1 otherwise, where a
is the residue that set the code of the edge the decision belongs to:

.. math::

   G \leftarrow G + \mu \, e \, \mathrm{sgn}(2a - (M - 1))

G holds 7 integer and 8 fraction bits and saturates at 0 and 0x7FFF. The step μ is
geared in updates. It is 2^-2 for the first 256 updates, 2^-4 for the next 128 and
2^-6 after that. An edge with 2a = M − 1 makes no update. G has settled when, at the
2^-6 step, the net change over a block of 64 updates has the opposite sign to that of
the block before, or either is zero, so calibration takes at least 512 updates. The
sequencer then moves to LOCKED, where the LMS keeps tracking at 2^-6. With K = 0 the
code is 0, calibration is skipped and the LMS stays off.

A ratio is near an integer when 16 min(K, M − K) < M, that is when the residue's
sawtooth repeats more slowly than every 16 reference cycles (25.001 and 20.001, not
25.6). The LMS then runs on a pattern instead of the residue. From the first falling
edge where the residue is 0 the accumulator is held there, and counts of N_c − 1 and
N_c + 1 alternate, where N_c is N_int, or N_int + 1 when 2K > M. The edge that closes
N_c − 1 arrives one VCO period early and carries the code G, with regressor +1, and
the edge that closes N_c + 1 carries code 0, with regressor −1. The code G is floor(G)
raised by one on the carry of an 8-bit accumulator of G's fraction bits, so the mean
code equals G. Once G has settled the pattern ends after an N_c + 1 count, the
accumulator is released and G stays frozen in LOCKED.

The lock detect counts div_clk falling edges in a 16-bit Gray counter and differences
its synchronised value at the end of every window of W ref_clk cycles. locked rises at
the end of a window whose count equals W once centring has converged, and falls when a
count differs from W by 2 or more. An error of one edge is ignored, because a div_clk
edge close to the sampling ref_clk edge can fall in either window. A count error of 2
or more after locked has been set is a loss of lock. lol is then latched until STATUS
is read, and the sequencer restarts acquisition from the band search.

A write of ENTRY to MODE enters settling from any state with band, icp, G and bbtrim
taken from their presets, and then runs settling and centring and goes to LOCKED
without calibration. G stays at its preset with the LMS off. The entry serves fast
relock and the loop bench of section 6.

The failure rules are listed in the table. cal_fail and search_fail clear at the next
START or entry, and a loss of lock does not clear them. In SEARCH_FAIL vctrl is held at
vmid with the slow path held. In CAL_FAIL the loop stays closed, centring keeps
tracking and the LMS stops with G where it was.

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
     - sequencer state code
   * - 13
     - centring has converged
   * - 14
     - G has settled
   * - 15
     - near-integer pattern running

The clock-domain crossings are listed in the table.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Method
   * - rst_n release
     - pin
     - ref_clk, div_clk (falling)
     - two flops in each domain
   * - transfer request and acknowledge
     - ref_clk, div_clk
     - div_clk, ref_clk
     - toggle handshake, two flops
   * - N_int, K, M, G and its load flag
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
show a mixed code on bbtrim for one div_clk cycle.

The logic bench (``build/venv/bin/python benches/logic.py``) runs the logic in Icarus
under cocotb, closed around the model plant of section 8 with each corner's parameter
file and no noise. Its cases are listed in the table. The run passed all 410 checks and
printed failures = 0, in 68.3 s of CPU.

.. list-table::
   :header-rows: 1

   * - Case
     - Content
     - Result
   * - reset_no_unknown
     - reset before any clock, held and released with the plant running, every
       address read
     - no X or Z on any output, reset values right, 7 of 7 checks
   * - cold_C_R, 15 cases
     - cold start from G0 = 76 at tt, ss and ff and ratios 20.0, 23.5, 25.001, 20.001
       and 25.6 (25.6 written unreduced at ss and ff)
     - every case locked in order within 12 us with the band, D and pump code of the
       rules, no count miss and G within 2 %, 16 to 19 checks a case
   * - pattern_ss_25.001_far
     - near-integer pattern at ss from G0 = 100, 37 codes above target
     - locked in 11.9 us, G 62.5 against 63, 19 of 19 checks
   * - sampler_offset_high, sampler_offset_low
     - tt at 25.6 with the sampler threshold moved 3 ps later or earlier
     - trim settled at 14 and 39, locked in 10.5 us, 17 of 17 checks each
   * - cal_fail_dtc_short
     - tt at 25.6 with the DTC step halved, target G 148
     - CAL_FAIL from CALIBRATE after 9.29 us, G railed at 0x7FFF, 11 of 11 checks
   * - cal_fail_sampler_stuck
     - preset entry with early stuck at 1
     - CAL_FAIL from CENTRE after 2048 cycles, trim at 0, 10 of 10 checks
   * - band_reach_search_fail
     - tt with every band's swing cut to 0.15, target between two bands
     - band stepped in settling, two searches, SEARCH_FAIL held at vmid, 11 of 11
       checks
   * - refused_writes
     - six refused ratios written in lock (K = M, K > M, M = 0, 25.8, 19.5, 26.0)
     - error bit set each time, ratio and counts kept over 398 cycles, 25 + 6/10 then
       accepted as 25 + 3/5, 20 of 20 checks
   * - lol_recovery
     - ring frequency dropped 6 % in lock at tt
     - lol after 0.58 us, relock by a new search in 10.3 us (band 16 to 14), lol
       cleared by the STATUS read, 14 of 14 checks
   * - reset_mid_calibration
     - reset 64 cycles into calibration at 23.5, then a new cold start
     - no X or Z, STATUS 0 after reset, locked in 10.1 us, 23 of 23 checks

The cold starts gave the lock times and G errors below. Lock time here runs from START
to LOCKED, and the G error is taken against one VCO period over the DTC LSB at the end
of the run. At 20.0 K is 0, so the LMS stays off.

.. list-table::
   :header-rows: 1

   * - Ratio
     - tt
     - ss
     - ff
   * - 20.0
     - 7.67 us
     - 8.50 us
     - 8.47 us
   * - 23.5
     - 10.1 us, 0.08 %
     - 10.1 us, 0.08 %
     - 10.1 us, 0.49 %
   * - 25.001
     - 11.5 us, 0.71 %
     - 11.9 us, 0.82 %
     - 11.1 us, 0.75 %
   * - 20.001
     - 11.2 us, 0.54 %
     - 11.8 us, 0.30 %
     - 10.8 us, 0.18 %
   * - 25.6
     - 10.5 us, 0.07 %
     - 10.5 us, 1.13 %
     - 10.5 us, 1.08 %

The logic's power and timing will come from its OpenROAD flow, which is not built yet.
The longest path is the code, a 15 by 10 bit multiply and an eight-step restoring
division within one div_clk period. The sampler decision must also reach its capture
flop before div_clk falls, three VCO periods after its rise.

8. Loop model
-------------

The loop model is an edge-by-edge, event-driven time-domain model in numpy and scipy,
in ``model/``. The reference, divider, DTC, PFD and sampler edges are events, and
between them the filter state and the VCO phase are advanced in closed form. The logic
in Icarus closes the loop around it for the cold starts, and the linear loop built from
the same parameters gives bandwidth, phase margin and noise.

Between events a constant current I flows onto vctrl (v), and the filter is solved
exactly for it. z is the node between R1 and C1, C = C1 + C2 and
τp = R1 C1 C2 / C:

.. math::

   m &= (C_2 v + C_1 z)/C + I\,dt/C \\
   d &= I \tau_p / C_2 + (v - z - I \tau_p / C_2)\, e^{-dt/\tau_p} \\
   v' &= m + (C_1/C)\, d, \qquad z' = m - (C_2/C)\, d

While hold is set, v stays at its hold level and z relaxes to it with R1 C1. The
current is the ring's own current onto vctrl plus the pump currents while up or dn is
high. The pump's plateau currents and their slopes against vctrl are scaled so that
code 3 delivers the measured charge per unit skew Q_eff (pump_effective):

.. math::

   I &= I_\mathrm{ring} + \mathrm{up}\, I_\mathrm{up}(k, v) - \mathrm{dn}\, I_\mathrm{dn}(k, v) \\
   I_\mathrm{up}(k, v) &= g \max(0,\ I_{\mathrm{up},k} + s_{\mathrm{up},k} (v - v_\mathrm{mid})),
   \qquad g = 2 Q_\mathrm{eff} / (I_{\mathrm{up},3} + I_{\mathrm{dn},3})

and likewise for dn. The VCO phase in cycles is the integral of the tuning law,
taken over v(t) of the filter solution by three-point Gauss-Legendre, and an edge time
is found by Newton steps on φ:

.. math::

   \varphi(t + dt) = \varphi(t) + \int_0^{dt} f(\mathrm{band}, v(s))\, ds

f(band, v) is a monotone cubic (PCHIP) through the measured bands' curves. A band between
them is interpolated in period and scaled to the coarse table of frequency by band.
The divider loads ``N = 3P + S`` three VCO periods after a div rising edge, the next
rise comes when φ has advanced by N, and div falls div_high_cycles after the rise. Both
edges reach the logic and the DTC after the retime delay, and the DTC gives
``t_fb = t_div + t_dtc[code]`` from its measured delay by code.

The PFD sets up at ref and dn at fb and clears both t_reset after the later of the
two. The ref input is delayed by ``skew = pfd_offset − b(I_up3, I_dn3)`` (fb by −skew
when it is negative) so that the balance point at code 3 and vmid is the measured
offset, where

.. math::

   b(I_\mathrm{up}, I_\mathrm{dn}) = t_\mathrm{reset} (I_\mathrm{dn} - I_\mathrm{up}) / \min(I_\mathrm{up}, I_\mathrm{dn})

The sampler reads early = 1 when an fb rising edge lies in
``(t_ref + θ[trim] − t_high, t_ref + θ[trim]]``, where θ is the measured threshold by
trim code and t_high is div_high_cycles VCO periods.

The linear loop is the type II third-order loop of the same parts:

.. math::

   Z(s) &= \frac{1 + s R_1 C_1}{s C (1 + s \tau_p)} \\
   G_\mathrm{ol}(s) &= \frac{I_\mathrm{cp}}{2\pi}\, Z(s)\, \frac{2\pi K_\mathrm{vco}}{s}\, \frac{1}{N},
   \qquad H(s) = \frac{N\, G_\mathrm{ol}}{1 + G_\mathrm{ol}}

The phase margin is ``180° + arg G_ol`` where ``|G_ol| = 1``, and the bandwidth is the
highest frequency where ``|H|`` falls through N/√2. I_cp is the mean of the scaled up
and down currents at vmid. The static offset is the skew at which the pump delivers no
net charge in a reference period, with the ring's current drawn back:

.. math::

   \Delta t = \mathrm{skew} + b(I_\mathrm{up}(k, v), I_\mathrm{dn}(k, v))
              - I_\mathrm{ring}\, T_\mathrm{ref} / ((I_\mathrm{up} + I_\mathrm{dn})/2)

Its row is the worst over the vwin range at the codes in use. The bandwidth and margin
rows take every band in use (one whose range between vwin_low and vwin_high overlaps
6.25 to 8.0 GHz), every ratio it serves from 20.0 to 25.6 in steps of 1/64, and every
D that the 512-cycle counts at vml and vmh can give. The pump code is the one whose
D (4 + k) lies nearest T = 100 on a log scale, the lower on a tie, as in the logic. Each
band is judged at the local K_vco, the slope of f against v, over the vctrl range that
acquisition can leave, where the target lies within half a band step of the band's
frequency at vmid. The weakest and strongest K_vco I_cp / N of each band set the least
and greatest bandwidth.

The parameters by corner are listed in the table. Each corner file in
``model/corners`` was written by the model bench, as its generated_by field records
(``build/venv/bin/python benches/model_bench.py --corner C --out build/model/C --write
model/corners/C.json``). The bench measures each figure on transistor benches of the
schematic at the corner, with no layout.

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
   * - bands in use
     - 16 to 28
     - 2 to 8
     - 40 to 62
   * - retime delay
     - 7.58 ps
     - 9.79 ps
     - 6.38 ps
   * - DTC delay at code 0, code 127
     - 86.0, 299.9 ps
     - 124.4, 382.4 ps
     - 63.3, 261.3 ps
   * - DTC LSB
     - 1.684 ps
     - 2.032 ps
     - 1.558 ps
   * - R1, C1, C2
     - 20.0 kOhm, 11.0 pF, 0.757 pF
     - 24.0 kOhm, 13.2 pF, 0.885 pF
     - 16.0 kOhm, 8.80 pF, 0.634 pF
   * - pump up, down at code 3 and vdd/2
     - 10.22, 10.25 uA
     - 8.29, 8.36 uA
     - 13.53, 13.70 uA
   * - pump charge per unit skew (pump_effective)
     - 9.43 uA
     - 7.33 uA
     - 12.75 uA
   * - ring current onto vctrl (vctrl_leak)
     - 5.99 nA
     - 2.23 nA
     - 9.03 nA
   * - PFD reset, offset
     - 37.7, 1.20 ps
     - 52.1, −0.24 ps
     - 30.0, 2.37 ps
   * - sampler threshold at trim 0, 32, 63
     - −8.41, −0.19, 8.42 ps
     - −10.13, −0.44, 9.15 ps
     - −8.02, −0.93, 7.58 ps
   * - vwin low, high
     - 0.150, 0.551 V
     - 0.141, 0.523 V
     - 0.158, 0.579 V
   * - hold vml, vmid, vmh
     - 0.304, 0.353, 0.402 V
     - 0.292, 0.338, 0.383 V
     - 0.319, 0.371, 0.422 V

The noise is estimated on the linear loop from each corner file's noise field, filled
by ngspice noise and transient runs of the schematic in the same bench. The ring follows
Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators"),
``L = Γ² (i_n²/Δf) / (2 q_max² Δω²)`` with Γ_rms for white noise and its mean Γ_0 for
flicker, scaled to the output as f² and shaped by ``|1 / (1 + G_ol)|²``. The reference,
the pump (2π / I_cp per ampere), the DTC (2π f_ref per second of edge jitter) and R1
(4kT R1, through C2 against R1 and C1 into the VCO) are shaped by the closed loop.
The jitter of each source is

.. math::

   \sigma_t = \frac{\sqrt{2 \int_{1\,\mathrm{MHz}}^{156\,\mathrm{MHz}} L(f)\, df}}{2 \pi f_\mathrm{out}}

and the total adds them in quadrature. It is given at the loop setting with the largest
total, searched over each band's weakest and strongest gain and both ends of its ratios.

The kit's model cards carry an empty noise section, so every device's flicker noise
comes from the default coefficients of BSIM-CMG, and the table repeats the figures with
all flicker ten times larger. The reference is not simulated. Its phase noise is an
assumed floor of −150 dBc/Hz with a 1/f rise below 1 MHz, taken for a 312.5 MHz
crystal-derived clock with its input buffer in the model bench's noise runs
(``benches/noise_runs.py``). The table gives the jitter by source from 1 to 156 MHz,
from the model bench at each corner.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - tt, flicker ×10
     - ss
     - ss, flicker ×10
     - ff
     - ff, flicker ×10
   * - loop setting (band, ratio, code)
     - 25, 20.078, 2
     - 25, 20.078, 2
     - 7, 20.203, 3
     - 7, 20.203, 3
     - 40, 25.297, 2
     - 40, 25.297, 2
   * - ring
     - 0.582 ps
     - 0.818 ps
     - 0.821 ps
     - 1.081 ps
     - 0.420 ps
     - 0.602 ps
   * - R1
     - 0.742 ps
     - 0.742 ps
     - 0.777 ps
     - 0.777 ps
     - 0.636 ps
     - 0.636 ps
   * - pump
     - 0.361 ps
     - 0.361 ps
     - 0.387 ps
     - 0.387 ps
     - 0.312 ps
     - 0.312 ps
   * - DTC
     - 0.122 ps
     - 0.136 ps
     - 0.171 ps
     - 0.187 ps
     - 0.104 ps
     - 0.115 ps
   * - reference (assumed)
     - 0.059 ps
     - 0.059 ps
     - 0.053 ps
     - 0.053 ps
     - 0.066 ps
     - 0.066 ps
   * - total
     - 1.019 ps
     - 1.172 ps
     - 1.208 ps
     - 1.400 ps
     - 0.833 ps
     - 0.939 ps

The phase noise by source at tt, at the loop setting of the table, is shown below. It
comes from the model, with parameters from the schematic's block runs, in the model
bench at tt (``build/venv/bin/python benches/model_bench.py --corner tt``).

.. image:: phase_noise_tt.png

The model bench also runs three cold starts at each corner (25.6, 20.2 and 25.001) with
the logic in Icarus and the plant's noise drawn from the corner's noise field, and the
spur at 25.6 once the LMS has settled. Lock time here runs from the release of rst_n to
the point from which locked stays high and G stays within 2 % of its target, and the G
error is taken at that point. The model rows by corner are listed in the table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - bw_min_mhz (band, ratio, vctrl)
     - at least 2.5
     - 2.65 (18, 25.391, 0.400 V)
     - 1.83 (3, 23.703, 0.442 V)
     - 3.50 (44, 25.531, 0.396 V)
   * - bw_max_mhz
     - at most 6.0
     - 5.37
     - 5.01
     - 5.70
   * - pm_min_deg
     - at least 50
     - 58.8
     - 59.0
     - 56.2
   * - jitter_ps
     - at most 5
     - 1.02
     - 1.21
     - 0.83
   * - spur_dbc
     - at most −30
     - −87.5 at 62.5 MHz
     - −88.1 at 62.5 MHz
     - −69.7 at 31.25 MHz
   * - lock_us (worst ratio)
     - at most 12
     - 9.32 (20.2)
     - 10.53 (25.001)
     - 9.59 (25.001)
   * - dtc_gain_err_pct
     - at most 2
     - 0.36
     - 1.99
     - 1.99
   * - static_offset_ps
     - none
     - −4.98
     - −6.52
     - −3.60

bandwidth_low is not met at ss, where the least bandwidth is 1.83 MHz against 2.5 MHz.
The row stands in the pending list, and the reasons and the attempts made are given in
Design failures, section 7. Every other row meets its limit at every corner. Because the
lock point is where G has come within 2 % of its target, dtc_gain_err_pct can lie just
under 2 %, as at ss and ff at 25.001. Each corner's model bench took 94.5 to 99.1 s of CPU.

The cold start at 25.6 at tt is shown below. It comes from the model with the logic in
Icarus, with parameters from the schematic's block runs, run by ``make lock``
(``build/venv/bin/python benches/model_bench.py --params model/corners/tt.json --cases
25.6 --out build/model/lock_tt``). It locked 8.51 us after the release of rst_n, with G
74.25 against a target of 74.24.

.. image:: lock_cold_tt.png

9. Slow path, divider, sampler trim and duty correction
-------------------------------------------------------

The ring's foot has a fixed share on vfix, which the slow path (``circuits/slow.sp``)
drives. While slow_hold is high a diode copy of the foot device presets vfix (about
0.333 V at 0 °C and 0.315 V at 105 °C at every corner). Released, a transconductor with
a 2 to 5 nA tail compares vctrl with vmid and integrates into 100 pF, so vctrl is pulled
back to vmid with a crossover of 0.94 to 2.58 kHz. The control device is slvt, so the ring
tunes from the bottom of the vctrl window. The table gives the slow bench's figures
(schematic, ``benches/slow_bench.py`` in the clean-clone CI run of d5771c8). Reach is the
range in the direction that the die's drift asks over the drift at fixed vfix plus half
a band step, times 4/3.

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
     - 2.08
     - 1465
     - 0.94
     - 43
     - −0.16
     - 10.9 (18.4)
   * - ss, 105 °C
     - 13.2
     - 456
     - 0.96
     - 41
     - −0.41
     - 12.0 (17.1)
   * - tt, 0 °C
     - 2.36
     - 1333
     - 1.44
     - 58
     - −0.20
     - 8.7 (15.7)
   * - tt, 105 °C
     - 13.6
     - 433
     - 1.51
     - 55
     - −0.55
     - 10.0 (15.0)
   * - ff, 0 °C
     - 3.04
     - 993
     - 2.43
     - 80
     - −0.26
     - 7.0 (13.4)
   * - ff, 105 °C
     - 22.9
     - 254
     - 2.58
     - 75
     - −0.74
     - 8.4 (13.2)

The last column is the ring's supply sensitivity at 8.0 GHz with vfix in place, released
and (in parentheses) held, where the preset follows vdd. The leakage column is the slow
path's own current onto vfix with the ring stopped.

The running ring puts a further current into vfix through its fixed device's gate: the
model bench measures it in the heating runs' band at vmid and the preset, at both
temperature ends, and the table gives it (schematic, hand runs of the model bench on
0dbd220).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 °C (nA)
     - 105 °C (nA)
   * - tt
     - 4.2
     - 33.3
   * - ss
     - −2.7
     - 14.8
   * - ff
     - 20.1
     - 68.5

That is up to 14 times the transconductor's 2 to 5 nA tail, which is all that the
released path can carry, so vfix runs away once the path is released and the loop loses
lock: both heating runs slip at every corner in the model, and at ss the cold starts miss
the lock time and DTC gain rows (15.2 µs, 10.5 %). Held, the preset reaches vfix through
a switch of 13.4 kΩ with its replica, so vfix settles 0.35 to 0.46 mV above the preset
cell's own point at tt with a time constant of 1.3 µs on 100 pF, longer than the 0.2 µs
of bias before band search. Both are design faults of the slow path, listed in
``signoff/pending`` (slow_path_ring_current) and in the design failures note, section
15; the slow path needs a redesign before the heating rows can be met.

Supply step. Before the running ring's current was in the model (hand runs of the model
bench on 5512f98), a 10 mV supply step while locked at 25.6 moved the phase by up to
524 ps at tt, 1055 ps at ss and 173 ps at ff; the count never erred, so the logic kept
lock, but the phase left the 2 ps lock window for the length of the transient. With the
current in the model (hand runs on 0dbd220) the released slow path loses lock before the
step at every corner (2 count errors each), so the step itself is not measured on this
design: the 10 mV supply step loses lock. The model moves only the ring's frequency with
the supply and leaves the pump, bias, DTC, retimer and sampler where they are. ``make
supply`` runs the case and plots it.

The whole divider (``benches/divider.sp``, schematic) steps N through every count from
19 to 26 by one and by two, both ways, at 6.25 GHz, 8.0 GHz and the fastest band that
band search visits (from the model's search path on each corner file: 8.75 GHz at ss),
at both temperature ends. Its DTC codes run up to the largest that the logic writes at
the corner: G0 (76 codes) through band search, or 1.1 times a VCO period at ratio 20.0
over the DTC's LSB in lock, whichever is larger (105 at tt, 87 at ss, 113 at ff). Before
the ring was starved, hand runs at every point miscounted no interval and no DTC edge,
and the retimer kept at least 30.9 ps of setup and 30.6 ps of hold beyond the flop's own
18 ps and 6 ps. On the regenerated corner files a hand run at ss and 105 °C, 8.75 GHz,
kept 24.8 ps of setup and 50.9 ps of hold, with 69 ps from the last fed-back edge to the
next code change, so the edge select of the plan is not needed. Section 5 gives the CI
figures at every point.

The sampler's ref delay trim spans about ±15 ps in six bits, at no more than 0.4 of a
DTC LSB a step. Over 24 fixed seeds of threshold mismatch (15 mV/√nfin on every device
of PFD, pump, sampler and bias) the offset between the pump's lock point and the
sampler's threshold has a sigma of 4.48 ps at tt with the pump's long slvt mirrors
(``benches/offset_mc.py``, hand run), so the trim reaches 3.22 sigma and covers every
seed.

The duty-cycle corrector runs from the start of settling: five auto-zero decisions set
the comparator's offset trim, six decisions set the buffer's trim by binary search, and
tracking then steps one code when two decisions agree, one decision every 32 reference
cycles. The logic bench checks the sequence against a duty plant. On transistors the
closed run met the duty row in hand runs (0.18 % at tt and 25 °C and 0.15 % at ff and
0 °C, from 6.3 and 3.6 % before correction), but a point costs 10 to 19 CPU minutes,
so the duty rows are not yet in CI.

10. Corner crossings
--------------------

Beyond its three corners the specification's ranges allow crossings of devices,
temperature, supply and passives. ``make crossings`` ran each block's shortest bench
once at the four crossings of ``benches/crossings.toml``, outside CI, on commit d372c89
(schematic; the model bench before it took the running ring's current onto vfix, section
9). The table gives the crossings. Benches whose rows ask for both temperature ends ran
at both, so the crossing's own temperature applies to the model, duty and check benches.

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
case is listed in ``signoff/pending`` under crossings; none is mended in this release.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at the crossings
     - Missed or stopped
   * - vco
     - bands_low 4.89 GHz at most (ff_hot_low, 0 °C), bands_high 9.62 GHz at least
       (ss_rc_low, 105 °C), bands_overlap 12.2 to 86.9 %
     - bands_overlap 12.2 % at ss_rc_low and 105 °C, against 15 %
   * - prescaler
     - 0 misses at seven of eight points
     - ff_rc_high at 0 °C stopped with "Timestep too small" on the node drive
   * - dtc
     - dtc_range 198.1 ps at least (ff_rc_high, 0 °C); INL at most 0.40 LSB
     - none
   * - model
     - ss_cold: bandwidth 2.86 to 4.36 MHz, margin 61.9°, jitter 1.22 ps, spur −45.9 dBc,
       lock 10.3 µs, DTC gain 1.70 %. ff_rc_high: 8.39 to 10.19 MHz, 51.0°, 1.25 ps,
       −54.7 dBc, 9.94 µs, 1.99 %. ss_rc_low: 1.05 to 2.12 MHz, 26.6°, 1.29 ps, −81.0 dBc,
       10.0 µs, 1.99 %
     - bandwidth_high at ff_rc_high (10.19 MHz against 6); bandwidth_low and phase_margin
       at ss_rc_low (1.05 MHz, 26.6°); at ff_hot_low the tuning run stopped with
       "Transient op failed, timestep too small", so no model figure there
   * - divider
     - not run: the bench takes its fastest rate from the model's corner file, and
       corner files exist for tt, ss and ff only
     - every point
   * - slow
     - slow_reach 1.37 at least (ss_rc_low, 105 °C); crossover 0.85 to 2.58 kHz
     - slow_crossover over 2 kHz at four of eight points (2.58 kHz at ss_rc_low, 0 °C)
   * - dutycheck
     - ss_cold: 0.65 % before and 0.31 % after correction; ff_hot_low: 1.16 % and 0.13 %
     - ff_rc_high and ss_rc_low: the bench's clock measures found no edge
   * - cp, pfd, bbpd
     - pump mismatch at code 3 and vmid −2.2 to +0.9 %; sampler offset −0.52 to −0.72 ps,
       trim span 33.5 to 38.1 ps
     - none

The loop bench was not run at the crossings: it is the longest run, and its rows are
judged at the specification's three corners.

11. Margins with doubled wire loads
-----------------------------------

Nothing analog is drawn, so wire loads stand in for layout: every net of the benches
carries cwire, 0.15 fF in CI, and ``make wireload`` reruns every bench with a row and
the model, whose parameters it measures again from the wire-loaded blocks, with cwire =
0.3 fF at every corner; the loop runs the specification's two runs at every corner
there. The table gives each row's worst figure and its margin to the limit at both
loads: at 0.15 fF from the clean-clone CI run of d5771c8, at 0.3 fF from ``make
wireload`` on the same commit (schematic and model; no extracted layout). It is made by
``make margins NOMINAL=<values.csv of the CI run>`` and included from
``doc/margins.rst``. A row with no value gave none in that run.

.. include:: margins.rst

Doubling the wire loads moves most rows by little. It costs the divider's retimer its
setup margin at ss and 105 °C (24.8 ps to 4.7 ps beyond the flop's own, against 20 ps),
where the plan's edge select would then be needed, and the sampler trim's reach (3.22 to
2.82 sigma). The loop's lock at tt with doubled wire loads is shown by the
specification's two runs: the transistor run started in lock keeps every count right for
10 cycles and corrects with the right sign, and the settling run on the fitted
oscillator ends at 2.54 ps largest and 1.30 ps mean over its last 32 cycles, so the
2 ps band is missed there as at ss and ff with 0.15 fF. power, lock_typical and
logic_bench have no value at 0.3 fF: the loop runs the two runs there, and the logic
bench has no wire loads. These moves are listed under wireload in
``signoff/pending``.

12. Limits of this release
--------------------------

The rows below are not met and stand in ``signoff/pending``, each with its best figure
from the CI run of d5771c8.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Cause
   * - heating, heating_counts, heating_bandwidth_low and _high, heating_phase_margin
     - 1600 ps and 2 count errors at every corner; the loop figures undecided
     - the running ring's current onto vfix, up to 14 times what the released slow path
       carries (Design failures, section 15); a design fault of this release
   * - lock_time, dtc_gain
     - 15.2 µs and 10.5 % at ss
     - as the heating rows: at ss vfix drifts through calibration
   * - lock_every_corner
     - 2.53 ps (ss) and 2.59 ps (ff) against 2 ps; tt met at 1.94 ps
     - static offset of the PFD and pump with the DTC's rounding pattern (Design
       failures, section 8)
   * - model_agreement
     - 116.9 % at tt
     - the model's replay does not follow the starved ring (Design failures, section 9)
   * - bandwidth_low
     - 1.74 MHz at ss
     - K_vco spread over the vctrl range that acquisition can leave at ss (Design
       failures, section 7)
   * - slow_crossover
     - 2.58 kHz at ff and 105 °C against 2
     - the transconductor's tail follows a V/R reference that spreads over corners
   * - duty, duty_mismatch
     - no bench in CI; 0.13 to 0.31 % in hand runs
     - the closed run costs 10 to 19 CPU minutes a point (Design failures, section 12)

The 10 mV supply step loses lock on this design, because the released slow path cannot
hold vfix (section 9). The corner crossings' misses of section 10 are listed under
crossings in ``signoff/pending``. The OpenROAD flow of the logic and its layout fault
are not built yet. No figure here is from an extracted layout.
